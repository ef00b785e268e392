# calforce

During calibration calforce forces vf to one of three evenly spaced tap voltages: V_lo for sel = 01, V_mid for
sel = 11 and V_hi for sel = 10. The band search holds vf at V_mid, the Kvco measurement steps it to V_lo and V_hi,
and sel = 00 releases vf.

## Design

The taps sit on a replica of the filter window floor. A 5 uA unit current, mirrored from i_cal, runs from vdd
through a res_high_po_1p41 string into the replica. The replica is a diode-connected nfet_01v8_lvt of W = 10, L = 0.5
with its body on its source (the follower) above a diode-connected nfet_01v8_lvt of W = 5, L = 1 (the offset diode).
The string has four step units (L = 40 um, 9.5 kOhm each) between V_lo and V_hi, and V_mid is the node two units
above V_lo, so the three taps are evenly spaced by construction. Below V_lo sit two full units and one of L = 18 um
(0.45 unit). That offset puts V_mid midway between the two extremes of its error against the window middle (ff at
-40 C and 1.89 V, ff at 125 C and 1.71 V), see the results. The step is I_unit x 2 R_unit, 91 mV at tt.

Three transmission gates of minimum size connect the selected tap to the buffer input (inp). The buffer is a
single-stage OTA with an 80 uA tail (16 units from i_cal) and an nfet_01v8_lvt pair (W = 16, L = 1). The pair drains
are cascoded by nfet_01v8 devices whose gates sit on en, which also turns them off when released. The pfet_01v8_lvt
mirror uses W = 80, L = 2, and a 3.5 kOhm resistor lifts the mirror device's drain to about the mid-tap level, which
removes most of the systematic offset. The inverting input is vf itself, so the switch resistance does not enter
the DC error. The filter capacitance sets the dominant pole.

The output reaches vf through a T-switch (two transmission gates with 2 um NMOS and 4 um PMOS) whose middle node is
held at vdum by a minimum transmission gate while released. en is sel0 OR sel1, so the tail switch and the cascodes
cut all buffer current only for sel = 00. The replica and taps stay on.

The replica runs at 5 uA and stands for an attenuator follower of W = 100, L = 0.5 and a diode of W = 50, L = 1 at
50 uA. The drawn atten has both devices at W = 40, L = 0.5, nf = 4, so the replica does not track its floor (see
below). The follower replica needs its own isolated p-well in a deep n-well, like the atten follower.

Wire-load estimates are 10 fF on vf, 5 fF on the tap bus inp and 5 fF on the buffer output.

## Ports

| port | role |
| --- | --- |
| vdd | 1.8 V supply |
| vss | ground |
| vf | filter node, forced during calibration, gate of one lvt input device always |
| vdum | cpamp output, holds the T-switch middle node when released |
| sel0, sel1 | CMOS select: 01 forces V_lo, 11 forces V_mid, 10 forces V_hi, 00 releases |
| i_cal | 10 uA from the bias cell into two diode-connected nfet_01v8 W = 2, L = 2 |

## Taps against the window

Schematic, deck `bench/blocks/calforce.sp`. The deck holds the bias cell, which feeds i_cal and the attenuator, and
finds the window as the tuning bench does: the floor is the vf at which the attenuator's follower source stands 50 mV
above its offset diode, the ceiling is vdd - 0.25 V. vf is loaded by 33 pF + 0.9 pF and cpamp is an ideal follower
on vdum. sel goes to 11 at 50 ns, 01 at 1.5 us, 10 at 2.5 us and 00 at 3.5 us, and each level is vf at the end of
its slot. tt, ss and ff are the development headers; the two crossings use headers made with
`tclsh bench/lib/models.tcl ss 1.71 -40 high` and `tclsh bench/lib/models.tcl ff 1.71 125 low`, swapped in for the
deck's include line. Every measure is checked, and a failed one ends the run with exit status 1.

| condition | floor | middle | ceiling | V_lo | V_mid | V_hi | V_mid - middle | V_lo - floor | ceiling - V_hi |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.80 V | 0.977 | 1.263 | 1.550 | 1.153 | 1.244 | 1.335 | -19 mV | 177 mV | 215 mV |
| ss, 125 C, 1.71 V | 0.875 | 1.167 | 1.460 | 1.122 | 1.235 | 1.347 | +68 mV | 248 mV | 113 mV |
| ff, -40 C, 1.89 V | 1.039 | 1.340 | 1.640 | 1.175 | 1.251 | 1.328 | -88 mV | 136 mV | 312 mV |
| ss, -40 C, 1.71 V | 1.114 | 1.287 | 1.460 | 1.215 | 1.281 | 1.346 | -6 mV | 102 mV | 114 mV |
| ff, 125 C, 1.71 V | 0.812 | 1.136 | 1.460 | 1.105 | 1.233 | 1.359 | +96 mV | 292 mV | 101 mV |

Voltages are in V unless marked. Every tap lies at least 0.1 V inside the window, but V_mid sits 88 mV below the
middle to 96 mV above it. At ff, -40 C, 1.89 V the middle lies 12 mV above V_hi, so there the taps do not bracket
it. The present replica cannot do better, and three terms add:

- The replica's top reads above its design point (50 mV under the floor) by 72 to 177 mV, and by about 85 mV more
  hot than cold: replica top less floor is +22 mV at ss -40 C, +40 mV at ff, +63 mV at tt, +107 mV at ss and +127 mV
  at ff 125 C. Its devices are at other densities and lengths than the drawn atten (the offset diode at L = 1 and
  eight times the density of the atten's), so its temperature coefficient differs.
- The offset above the replica is I_unit x R, which rises with temperature through the constant-gm current (two
  units are 65 mV at ss -40 C and 128 mV at ff 125 C).
- The middle follows half the supply through the ceiling, which a floor replica does not see (45 mV between 1.71 V
  and 1.89 V).

Any fixed offset on this replica leaves V_mid about 90 mV from the middle at one extreme. Centring it needs the fix of
the design review (Review of the calforce buffer, F2): V_mid as the midpoint of the floor replica and a vdd - 0.25 V
reference, and the replica rescaled to the drawn atten.

## Forcing figures

Same runs as above. Settling is from the sel edge until vf stays within the stated band of the level it reaches at
the end of the slot. The static error is vf less the tap node at the end of the slot. Power is the cell's own supply,
with i_cal from the bias cell excluded.

| figure | tt | ss | ff | ss -40 C 1.71 V | ff 125 C 1.71 V |
| --- | --- | --- | --- | --- | --- |
| V_mid - V_lo, V_hi - V_mid (mV) | 90.9, 90.8 | 112.6, 111.9 | 76.5, 76.5 | 65.5, 65.5 | 128.0, 126.0 |
| static error at V_lo, V_mid, V_hi (mV) | 0.6, 0.2, -0.5 | 1.2, 0.4, -1.1 | 0.8, 0.4, 0.0 | -1.3, -1.7, -2.1 | 6.6, 5.5, 2.4 |
| V_mid from 0 V, to 10 mV and 2 mV (us) | 0.64, 0.74 | 0.64, 0.76 | 0.61, 0.69 | 0.94, 1.05 | 0.40, 0.48 |
| V_mid from 1.55 V, to 2 mV (us) | 0.33 | 0.40 | 0.29 | 0.38 | 0.29 |
| V_mid to V_lo, to 2 mV (us) | 0.24 | 0.30 | 0.19 | 0.25 | 0.22 |
| V_lo to V_hi, to 2 mV (us) | 0.29 | 0.37 | 0.23 | 0.30 | 0.29 |
| power forcing, released (uW) | 159, 17.5 | 158, 17.4 | 167, 18.5 | 101, 11.0 | 241, 26.2 |

The step follows I_unit x R from the bias cell, from 65 mV at ss -40 C to 128 mV at ff 125 C. At ff 125 C the buffer
input pair's offset grows to 6.6 mV at V_lo, which lowers the forced step by 4.2 mV (1.7 %).

Leakage out of vf when released (deck `bench/blocks/calforce_leak.sp`, ff header, vf held at 1.0 V to 1.55 V, vdum at
vf and 5 mV either side, schematic) is 0.9 pA at ff, -40 C, 1.89 V and 14.5 pA at 125 C, 1.71 V, well inside the
8 nA the filter may lose. The V_mid gate sits on the tap side and adds no path to vf.

## Forcing into the real filter

Deck `bench/blocks/calforce_lpf.sp` loads vf with the lpf cell instead of lumped capacitors (schematic, tt and the
ss header at 125 C and at -40 C), with the same bias, window and checks and slots of 3 us, 2 us and 2 us. The
20 kOhm resistor isolates C1, so vf moves quickly but the buffer keeps feeding C1 through R for several R C1 time
constants.

| figure | tt | ss, 125 C, 1.71 V | ss, -40 C, 1.71 V |
| --- | --- | --- | --- |
| V_mid from 0 V, to 10 mV of the tap (us) | 1.68 | 2.20 | 2.32 |
| V_mid from 0 V, to 2 mV of its final level (us) | 2.37 | 2.58 | 2.57 |
| V_mid from 1.55 V, to 10 mV of the tap (us) | 0.70 | 1.00 | 0.64 |
| V_mid to V_lo, to 10 mV of the tap (us) | 0.01 | 0.01 | 0.01 |
| V_lo to V_hi, to 10 mV of the tap (us) | 0.34 | 0.73 | 0.33 |
| vf - tap at the end of the V_mid slot, 2.9 us from 0 V (mV) | -1.6 | -4.5 | -5.9 |

The control logic's search settle is 25 reference cycles (0.5 us), so from reset vf is still far from V_mid when
the first search count starts. Forcing the node between R and C1 as well (design review, Review of the first
transistor loop, L3) is not built yet.

## Settling from power-up

The model bench measures calforce's drive at its own corner (`calforce::drive` in `bench/lib/calforce.tcl`), and the
plants of its cold-lock step and of the logic bench take it from the fit file (`calforce_output_ohm`,
`calforce_current_a` and `calforce_start_s`). There are two runs on the schematic, with cpamp taken as ideal:

- `calforce_cold` enables the bias cell and sets sel = 11 on one edge at 50 ns, as the control logic does after
  reset, with vf and C1 at 0 V and the lpf cell as load. It then steps to V_lo, V_hi and V_mid again, 4 us each. C1
  is read at the cell's node behind R.
- `calforce_held` holds vf at 0 V and at the window top (vdd - 0.25 V) with sel = 11 and the bias running. The
  lesser of the current sourced into 0 V and the current sunk from the top is the plant's current limit.

`python3 -m model.fit_plant --calforce` fits the plant's calforce to the waveform: R, C1 and C2 from the waveform
itself, the output resistance from the three tap steps and the start delay on C1. With C2 at 0.1 pF the filter never
draws the buffer's limit in a step from the window top (the largest current in that step at tt is 22 uA, C2
discharging), so the limit is now held rather than read off such a step. The two runs take 3 to 4 CPU s a corner.

| Corner (run) | Output resistance | Current limit | Start delay | vf within 10 mV of V_mid, run | the same, plant | C1 short of V_mid after 4 us, run |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.80 V (`model_tt`) | 2.03 kOhm | 79.0 uA | 70 ns | 1.60 us | 1.75 us | 3.1 mV |
| ss, 125 C, 1.71 V (`model_ss`) | 2.40 kOhm | 73.0 uA | 145 ns | 2.15 us | 2.38 us | 15.1 mV |
| ff, -40 C, 1.89 V (`model_ff`) | 1.67 kOhm | 80.1 uA | 20 ns | 1.08 us | 1.25 us | 0.3 mV |

Settling times run from the bias enable. Every figure is from the schematic through the model bench, `signoff sim
signoff/ankiro.toml model --corner C --out build/dev/model_C` on the working tree of this note. The fitted plant
settles vf 9 to 16 % later than the run from 0 V, so it errs on the slow side. The crossings were not run.

The first fits, on the 20 kOhm, 0.9 pF filter, came from deck `bench/blocks/calforce_start.sp` (the same schedule,
and a second run forcing V_mid from the window top whose largest current was taken as the limit), on the working
tree based on commit 1486fa2, with the development headers and the crossing headers swapped in for the deck's
include line. ss, 125 C, 1.71 V was the slowest there, and every plant took its values until the model bench measured
them at each corner.

| Condition | Output resistance | Current limit | Start delay | vf within 10 mV of V_mid | within 2 mV | C1 short of V_mid after 4 us |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.80 V | 2.23 kOhm | 78.5 uA | 65 ns | 1.65 us | 2.71 us | 4.0 mV |
| ss, 125 C, 1.71 V | 2.62 kOhm | 63.6 uA | 140 ns | 2.19 us | 3.28 us | 18.5 mV |
| ff, -40 C, 1.89 V | 1.89 kOhm | 78.3 uA | 15 ns | 1.14 us | 2.03 us | 0.5 mV |
| ss, -40 C, 1.71 V | 2.49 kOhm | 49.3 uA | 75 ns | 2.09 us | 3.17 us | 12.8 mV |
| ff, 125 C, 1.71 V | 2.08 kOhm | 136 uA | 125 ns | 1.38 us | 2.29 us | 1.1 mV |

The buffer drives as soon as the bias cell starts. The taps overshoot while the bias settles (V_mid peaks at 1.36 to
1.60 V, 110 to 210 ns after the enable) and vf follows to at most 1.52 V at ff, which is harmless because the ring
and the pump are off then.

## Failures met

- With the replica at the suggested density (W = 1 and W = 0.5 at 5 uA), the draft gave V_lo = 1.48 V and
  V_hi = 1.63 V at tt. The unit current source ran out of headroom and the step fell. Those atten sizes give a floor
  of 1.43 V. The replica density of an atten sized for the chip's floor fixed it.
- A plain 5-transistor buffer with L = 0.5 left vf 11 mV to 18 mV below the tap, because the drain voltages of the
  pair and of the mirror differ by up to 0.3 V between the taps. Cascoding the pair and lifting the mirror device's
  drain with the 3.5 kOhm resistor cut the static error to about 1 mV at ss.
- The unit mirror was first a W = 1 copy of a W = 2 diode and gave 4.46 uA instead of 5 uA. Every current mirror is
  now made of identical W = 2, L = 2 units.
- At ss the first version settled to V_hi in 0.73 us. The mirror-drain resistor was lengthened from 10 um to 14 um
  and the cascodes widened from 16 um to 48 um.
- With three full offset units, V_mid was 124 mV above the window middle at ff 125 C 1.71 V and 68 mV below it at ff
  -40 C 1.89 V (calforce.sp, schematic). Shortening the third unit to L = 18 um balanced the two at +96 and -88 mV,
  at the cost of moving V_mid at tt from +5 mV to -19 mV.
- A settling measure against the tap node cannot run where the buffer's static error exceeds its band (ss -40 C and
  ff 125 C at 2 mV). The lumped deck therefore measures settling against the level reached at the end of each slot
  and prints the static error on its own.
- On the 0.1 pF filter the step from the window top gave a current limit of 32 uA at tt, because C2's discharge and
  not the buffer set the largest current, and the fitted start delay fell to 0 to make up for it. The limit is now
  the buffer's current with vf held away from the tap.
- The first run of the corner's deck started with vf at 0.90 V, because the released node has no DC path and floats
  at the operating point. vf is now held at 0 V for the first 40 ns, as in the block deck.
