# lpf

The loop filter is the passive network on vf: R in series with C1 from vf to vss, and C2 from vf to vss.
R is four res_high_po_1p41 segments of L = 20.47 um (5 kOhm each). C1 is one cap_mim_m3_1 of 25.7 um x 25.7 um
with MF = 24 (1.34 pF per unit), so C1 is trimmed in steps of about 4 % by changing MF. C2 is a single
21.06 um x 21.06 um MIM capacitor (0.90 pF).

## Ports

| port | role |
| --- | --- |
| vf | filter node, charge-pump output and atten input |
| vss | ground, also the substrate pin of the resistors |

## Results

Schematic, bench `bench/blocks/lpf.sp`. ss uses the ss transistor corner with the kit's high resistor and capacitor
parameters at 125 C, ff the low ones at -40 C (headers in /tmp/ankiro-filter/models).

| corner | R | C1 | C2 |
| --- | --- | --- | --- |
| tt | 19.97 kOhm | 32.08 pF | 0.904 pF |
| ss | 23.87 kOhm | 36.04 pF | 1.018 pF |
| ff | 16.70 kOhm | 28.34 pF | 0.797 pF |

At tt the impedance of vf against the ideal 20 kOhm, 32 pF, 0.9 pF network:

| frequency | abs(Z) cell | abs(Z) ideal | ratio | phase difference |
| --- | --- | --- | --- | --- |
| 10 kHz | 482.9 kOhm | 484.1 kOhm | 0.997 | 0.00 deg |
| 250 kHz | 27.37 kOhm | 27.43 kOhm | 0.998 | 0.02 deg |
| 1.5 MHz | 19.42 kOhm | 19.46 kOhm | 0.998 | -0.02 deg |
| 25 MHz | 6.62 kOhm | 6.65 kOhm | 0.996 | -0.06 deg |

The poly heads and the resistor's substrate capacitance account for the small differences.

## Spread seen in the kit models

- res_high_po sheet resistance is 325 Ohm/sq with corner values of +45 and -48 Ohm/sq (+14 %, -15 %) and a process
  sigma of 3.5 %. The temperature coefficient adds about +5 % at 125 C, which is why R reaches 23.9 kOhm at ss.
- res_high_po mismatch is 2.06 % um / sqrt(W L), about 0.4 % per segment here and 0.2 % for the whole R.
- cap_mim_m3_1 is 2 fF/um2 with corner values of +-11.5 % and a process sigma of 2.7 %. Its edge bias
  (0.15 um +- 0.095 um) is negligible at these sizes.
- cap_mim_m3_1 mismatch is 0.47 % um / sqrt(area), below 0.02 % per unit.

R and C1 move together, so the zero 1/(R C1) spans about -22 % (ss) to +21 % (ff) around 249 kHz, and the loop
calculation should carry this range.
