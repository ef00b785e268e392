# calforce

During calibration calforce forces vf to one of two tap voltages, V_lo for sel = 01 and V_hi for sel = 10.
sel = 00 and the unused 11 release vf.

## Design

The taps sit on a replica of the filter window floor. A 5 uA unit current, mirrored from i_cal, runs from vdd
through seven res_high_po_1p41 units (L = 40 um, 9.5 kOhm each) into the replica. The replica is a diode-connected
nfet_01v8_lvt of W = 10, L = 0.5 with its body on its source (the follower) above a diode-connected nfet_01v8_lvt of
W = 5, L = 1 (the offset diode). Three units set V_lo about 0.14 V above the replica, that is 50 mV of floor margin
plus 0.09 V, and four more units set V_hi. The step is I_unit x 4 R_unit, 0.19 V nominal.

The replica runs at 5 uA, one tenth of the atten current, and so stands for an atten follower of W = 100, L = 0.5
and a diode of W = 50, L = 1 at 50 uA. These sizes were chosen because they give a floor of 1.09 V at tt, inside
the 1.0 V to 1.1 V the chip's window assumes. The smaller atten sizes that were suggested before atten existed
(W = 10 and W = 5 at 50 uA) give 1.38 V plus the margin at tt in the kit models, which leaves V_hi above the window
ceiling. schematic/atten.sch appeared late in this work with both its follower and its offset device at W = 40, L = 0.5,
nf = 4. The offset replica MD (now L = 1) must move to L = 0.5, and both replica widths must be rescaled to that cell's
currents at the floor, before the taps are final. The
follower replica needs its own isolated p-well in a deep n-well, like the atten follower.

A buffer copies the selected tap onto vf. It is a single-stage OTA with a 80 uA tail (16 units from i_cal) and an
nfet_01v8_lvt pair (W = 16, L = 1). The pair drains are cascoded by nfet_01v8 devices whose gates sit on en, which also
turns them off when released. The pfet_01v8_lvt mirror uses W = 80, L = 2. A 3.5 kOhm resistor between the mirror
device's drain and the mirror gate lifts that drain to about the mid-tap level, which matches it to the output device
and removes most of the systematic offset. The inverting input is vf itself, so the switch resistance does not enter
the DC error. The 34 pF load sets the dominant pole.

The output reaches vf through a T-switch (two transmission gates with 2 um NMOS and 4 um PMOS) whose middle node is
held at vdum by a minimum transmission gate while released. The tail switch and the cascodes cut all buffer current
when sel is 00 or 11. The replica and taps stay on.

## Ports

| port | role |
| --- | --- |
| vdd | 1.8 V supply |
| vss | ground |
| vf | filter node, forced during calibration, gate of one lvt input device always |
| vdum | cpamp output, holds the T-switch middle node when released |
| sel0, sel1 | CMOS select, 01 forces V_lo, 10 forces V_hi, 00 and 11 release |
| i_cal | 10 uA from the bias cell into two diode-connected nfet_01v8 W = 2, L = 2 |

## Results

Schematic, bench `bench/blocks/calforce.sp` (vf loaded by 33 pF + 0.9 pF, sel 00 then 01 at 50 ns then 10 at
1.5 us, through 50 Ohm with 80 ps edges). Corners as in /tmp/ankiro-filter/models. Settling is the time from
the sel edge until vf stays within 2 mV of the tap.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| replica top (floor minus 50 mV) | 1.040 V | 0.976 V | 1.080 V |
| V_lo | 1.178 V | 1.139 V | 1.195 V |
| V_hi | 1.361 V | 1.356 V | 1.349 V |
| V_hi - V_lo | 0.183 V | 0.217 V | 0.154 V |
| vf - V_lo 0.5 us after 01, from 1.0 V / from 1.55 V | 0.51 / 0.65 mV | 0.85 / 1.90 mV | 0.52 / 0.59 mV |
| settling to V_lo, from 1.0 V / from 1.55 V | 0.30 / 0.38 us | 0.32 / 0.50 us | 0.26 / 0.32 us |
| vf - V_hi 0.5 us after 10 | -0.87 mV | -1.51 mV | -0.28 mV |
| settling from V_lo to V_hi | 0.32 us | 0.45 us | 0.24 us |
| supply current forcing, i_cal included | 98.2 uA | 98.0 uA | 98.1 uA |
| supply current released, i_cal included | 19.8 uA | 19.7 uA | 19.8 uA |

Power at tt is 177 uW while forcing and 36 uW released, of which 18 uW is the i_cal current.
The step follows I_unit x R. In this bench i_cal is an ideal 10 uA, so the step shows the full resistor corner
(+19 % at ss, -16 % at ff). With the bias cell's current the product should move far less.

Leakage out of vf when released (bench `bench/blocks/calforce_leak.sp`, vf held at 1.0 V to 1.55 V, vdum at vf and
5 mV either side, schematic):

| condition | worst leakage |
| --- | --- |
| ff, 1.89 V, -40 C | 1.2 pA |
| ss, 1.71 V, 125 C | 9.5 pA |
| ff, 1.71 V, 125 C | 14.5 pA |

This is well inside the 8 nA the filter may lose.

## Forcing into the real filter

Bench `bench/blocks/calforce_lpf.sp` loads vf with the lpf cell instead of lumped capacitors (schematic, tt). The
20 kOhm resistor isolates C1, so vf itself moves quickly but the buffer must keep feeding C1 through R for several
R C1 time constants (0.64 us). Its error is that current divided by the buffer transconductance (about 1 mS):

| start | vf - V_lo at 0.5 us | vf - V_hi 0.5 us after 10 |
| --- | --- | --- |
| 1.0 V | -7.5 mV | -9.6 mV |
| 1.55 V | +16.3 mV | -6.6 mV |

From 1.0 V, vf reaches 2 mV of V_lo 1.32 us after the sel edge. If the count window starts 0.5 us after the
edge, the 2 mV target holds only for the lumped load. The real filter needs either a longer wait or an OTA with
several times the transconductance.

## Failures met

- With the replica at the suggested density (W = 1 and W = 0.5 at 5 uA), the draft gave V_lo = 1.48 V and
  V_hi = 1.63 V at tt. The unit current source ran out of headroom and the step fell to 0.15 V (0.13 V at ss). Cause:
  those atten sizes give a floor of 1.43 V, not 1.0 V to 1.1 V. The narrow replica devices also read 30 mV to
  70 mV above the full-size pair. The fix was the replica density of an atten sized for the chip's floor, as
  described above.
- A plain 5-transistor buffer with L = 0.5 left vf 11 mV to 18 mV below the tap in the draft DC runs, and
  L = 1 or 2 did not help enough. Cause: the drain voltages of the pair and of the mirror differ by up to 0.3 V
  between V_lo and V_hi. Cascoding the pair and lifting the mirror device's drain with the 3.5 kOhm resistor cut
  the static error to about 1.2 mV at ss.
- The unit mirror was first a W = 1 copy of a W = 2 diode and gave 4.46 uA instead of 5 uA (draft, tt), from the narrow device. The fix was
  to make every current mirror from identical W = 2, L = 2 units.
- At ss the first schematic version settled to V_hi in 0.73 us and left -1.96 mV of static error. The mirror-drain
  resistor was lengthened from 10 um to 14 um, and the cascodes widened from 16 um to 48 um, which brought
  settling to 0.45 us.
