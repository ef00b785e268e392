# lpf

The loop filter is the passive network on vf: R in series with C1 from vf to vss, and C2 from vf to vss.
R is four res_high_po_1p41 segments of L = 19.42 um (4.75 kOhm each, 19 kOhm in all). C1 is one cap_mim_m3_1 of
25.7 um x 25.7 um with MF = 24 (1.34 pF per unit, 32 pF), so C1 is trimmed in steps of about 4 % by changing MF.
C2 is a single 7 um x 7 um MIM capacitor (0.107 pF). The other cells on vf (pump, cpamp, calforce and atten) add about
0.4 pF, so the node holds about 0.5 pF beside C1's branch.

## Ports

| port | role |
| --- | --- |
| vf | filter node, charge-pump output and atten input |
| vss | ground, also the substrate pin of the resistors |

## Sizing

The filter is sized on the loop that the model bench measures, not on the filter cell alone. The loop bench showed
that the rest of the vf node, the ring's lag from vc and the dividers' delay are part of the loop, and with the first
filter (20 kOhm, 32 pF, 0.9 pF) the least phase margin after trim was 54.7 degrees at tt and 47.9 degrees at ss (note
on the phase-domain model, "Loop dynamics"). At ss the lag alone costs about 7 degrees at the crossover, and the pump
and buffer cells put 0.43 pF on vf that the filter cell cannot remove.

`model/size_loop.py` carries each corner's capacitance on vf beyond the cell's C2, ring lag, divider delay and Cp2
pole from the model bench's fits, with the R and C factors of this cell's bench. Given fit files it also resizes the
filter inside them, derives G with the trim rule of `model/trim.py` and reports the trimmed loops over every N and
count reading, with the count quantisation and DAC step of the logic (`python3 -m model.size_loop --kvco 287 --fits
FILES --drawn R C1 C2`). The phase margin that counts is the one at ss, N = 15, the widest loop of that corner,
where the ring's curve gives 1.43 times the gain of N = 14.

We aimed at 57 degrees at every corner. The ratio of C1 to the whole node sets the most lead the filter can give,
and R places that lead on the crossover. On the fits of the G = 79 runs, with the filter resized:

| R, C1, C2 (kOhm, pF, pF) | G | ss bandwidth (MHz) | Least margin tt / ss / ff (deg) |
|---|---|---|---|
| 20, 32, 0.9 (first filter) | 79 | 2.02 to 2.97 | 54.7 / 47.9 / 56.0 |
| 20, 32, 0.3 | 79 | 1.97 to 3.15 | 59.8 / 54.7 / 60.1 |
| 20, 32, 0.1 | 79 | 1.91 to 3.13 | 61.7 / 57.3 / 61.6 |
| 19, 32, 0.1 (drawn) | 83 | 1.89 to 3.08 | 61.6 / 57.4 / 61.2 |
| 19, 36, 0.1 | 83 | 1.87 to 3.07 | 62.7 / 58.2 / 62.6 |
| 20, 48, 0.1 | 79 | 1.86 to 3.11 | 64.9 / 59.4 / 65.8 |
| 25, 32, 0.1 | 62 | 1.87 to 3.15 | 62.9 / 56.9 / 63.3 |

Cutting C2 gives most of the margin and costs no area. The model bench was first run with C1 = 36 pF (27 units, 2000
um2 more), and it gave the figures of its row to within 0.1 degree and 0.01 MHz at tt, ss and ff, with relock 2.64,
3.26 and 2.02 us. The larger R C1 slows the relock tail, so the relock at ff, which met its row with the first filter
(1.88 us), missed it. On the fits of those runs, with the filter resized again:

| R, C1 (kOhm, pF), C2 = 0.1 pF | G | Least margin tt / ss / ff (deg) | Relock tt / ss / ff (us) |
|---|---|---|---|
| 19, 36 | 83 | 62.65 / 58.13 / 62.64 | 2.64 / 3.26 / 2.02 |
| 19, 34.8 (26 units) | 83 | 62.34 / 57.92 / 62.24 | 2.56 / 3.18 / 1.96 |
| 19, 32 (drawn) | 83 | 61.52 / 57.37 / 61.20 | 2.38 / 2.98 / 1.80 |
| 18, 32 | 86 | 61.33 / 57.59 / 60.72 | 2.28 / 2.86 / 1.70 |
| 19, 30.8 (23 units) | 83 | 61.13 / 57.10 / 60.70 | 2.30 / 2.88 / 1.74 |

We kept C1 at 24 units (about 16000 um2). That holds the area and relocks faster than the first filter at every
corner, and the margin stays over 57 degrees. R = 19 kOhm leaves the widest bandwidth margin at ss (1.89 and 3.09
MHz), where 18 kOhm gives 0.2 degrees more but only 1.86 MHz at the narrow end, because G moves in whole steps. A
larger R moves the zero down, but it lowers the pump code, so the DAC's and G's steps grow, and it raises the
filter's noise without more margin at ss. At ss the loop's spread over N, which comes from the ring's curves, leaves
only 1.85 to 1.9 MHz at its narrow end for every filter tried, so G cannot be lowered to buy margin there.

The model bench on the drawn cell gave 61.5, 57.4 and 61.2 degrees at tt, ss and ff, the figures of its row above
(runs `dev/lpf_model_C`, model on schematic fits, note on the phase-domain model, "Figures"). The trim's nominal code
at tt, N = 16, is 17 (25 uA). The hand sizing of `nominal()` at 287 MHz/V, centred on 2.44 MHz at tt alone, gives 18
(26 uA). The hand check with the architecture's gain spread (0.78 to 1.25 of nominal at every corner) gives 1.76 to
3.43 MHz and 55.9 degrees at its worst (`python3 -m model.size_loop --kvco 287`), so that budget no longer fits the
limits with the lag. The trimmed loops spread less than the budget at tt and ff and about as much at ss.

### Ripple and noise

A smaller C2 leaves the node more ripple. The estimate takes the charge that a 2 % pump mismatch leaves on vf through
the reset pulse (0.21, 0.32 and 0.17 fC at tt, ss and ff), which comes back out through R within the period:

| Estimate, worst N (model, fits of the G = 79 runs) | First filter | Drawn filter |
|---|---|---|
| Ripple at 50 MHz on vf (uV) | 48 / 68 / 41 | 120 / 180 / 101 |
| Ripple at 50 MHz at the atten output, vc (uV) | 12 / 12 / 12 | 29 / 33 / 31 |
| Reference spur from that ripple (dBc) | -93.5 / -97.4 / -88.6 | -85.1 / -89.0 / -80.7 |
| rms jitter of R alone, 10 kHz to 25 MHz (ps) | 1.82 / 1.99 / 1.70 | 1.76 / 1.90 / 1.65 |

Values are tt / ss / ff. The smaller node raises the ripple by about 8 dB for the same charge, and 1 fC a period
gives a spur of about -71, -79 and -65 dBc. The spur row's -33 dBc then allows about 40 fC a period at ff, and the
design target of -45 dBc about 10 fC. The steering charge of a 10 mV offset between vdum and vf (about 3.5 fC, from
the review of the first transistor loop) would give about -54 dBc at ff. These are hand estimates. The loop bench
now measures the ripple on transistors from its own lock (pump notes, "Reference spur"), -70.7, -73.2 and -69.8 dBc at tt,
ss and ff at the trimmed code.

The jitter of R is the thermal noise of R through the node's divider and the loop at the corner's temperature.
It falls slightly with R from 20 to 19 kOhm. At 25 kOhm it would be 2.06 / 2.21 / 1.89 ps, about 17 % more, which
eats the whole 2 ps that the jitter budget gives atten and filter together.

With the node at 0.5 pF, a long pump pulse moves vf by up to Icp x R (about 0.5 V) within R times the node's
capacitance (about 10 ns). In lock the pulses are short, but during acquisition after the trim the pump and cpamp
see larger excursions than before. The loop bench has not been run on this filter.

## Results

Schematic, bench `bench/blocks/lpf.sp` (run with ngspice at each corner's header), with the development model headers
of `make models` (`build/models/C.spice`: ss with the kit's high resistor and capacitor parameters at 125 C, ff the
low ones at -40 C).

| corner | R | C1 | C2 |
| --- | --- | --- | --- |
| tt | 19.00 kOhm | 32.08 pF | 0.107 pF |
| ss | 22.71 kOhm | 36.04 pF | 0.122 pF |
| ff | 15.90 kOhm | 28.34 pF | 0.092 pF |

At tt the impedance of vf against the ideal 19 kOhm, 32 pF, 0.1 pF network:

| frequency | abs(Z) cell | abs(Z) ideal | ratio | phase difference |
| --- | --- | --- | --- | --- |
| 10 kHz | 494.8 kOhm | 496.2 kOhm | 0.997 | 0.01 deg |
| 250 kHz | 27.38 kOhm | 27.43 kOhm | 0.998 | 0.06 deg |
| 1.5 MHz | 19.22 kOhm | 19.22 kOhm | 1.000 | -0.04 deg |
| 25 MHz | 18.05 kOhm | 18.16 kOhm | 0.994 | -1.03 deg |

The poly heads, the resistor's substrate capacitance and C2's edge account for the differences. The 25 MHz point
now reads the node's C2 against R, where the 7 fF above the ideal 0.1 pF shows.

## Spread seen in the kit models

- res_high_po sheet resistance is 325 Ohm/sq with corner values of +45 and -48 Ohm/sq (+14 %, -15 %) and a process
  sigma of 3.5 %. The temperature coefficient adds about +5 % at 125 C, which is why R reaches 22.7 kOhm at ss.
- res_high_po mismatch is 2.06 % um / sqrt(W L), about 0.4 % per segment here and 0.2 % for the whole R.
- cap_mim_m3_1 is 2 fF/um2 with corner values of +-11.5 % and a process sigma of 2.7 %. Its edge bias
  (0.15 um +- 0.095 um) is negligible for C1 and about 4 % of the small C2.
- cap_mim_m3_1 mismatch is 0.47 % um / sqrt(area), below 0.02 % per unit.

R and C1 move together, so the zero 1/(R C1) spans about -26 % (ss) to +35 % (ff) around 261 kHz, and
`model/size_loop.py` carries this range.
