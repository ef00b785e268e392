# atten

## Design

The cell sits between the loop filter node vf and the ring control vc. An nfet_01v8_lvt
source follower (Mf, W=40 L=0.5, four fingers) drives a res_high_po_1p41 divider. Mf is
drawn in deep n-well with its body tied to its own source vs, so it has no body effect and
its Vgs stays close to threshold. The divider Rd1 (vs to vc) and Rd2 (vc to voff) are equal
(L=18 each, about 4.4 kOhm), so the attenuation is A_t = 2 and

    vc = voff + (vs - voff) / 2.

The offset node voff is a diode-connected nfet_01v8_lvt (Mo, W=40 L=0.5) of the same kind
and length as the ring V-to-I input device (W=10 L=0.5), so voff follows that threshold
over process and temperature. Noise on vf reaches vc halved, and the V-to-I sees only the
part of vf above the threshold it needs.

The bias input is a diode (Mb, W=2 L=1) mirrored 1:1 by Ms into vs. The extra 10 uA keeps
the follower biased when the divider current falls near the floor (about 5 uA there).

Cp2 (cap_mim_m3_1, 31 x 31 um, 1.9 pF) on vc gives a pole of 37 MHz with Rd1 parallel Rd2
(2.2 kOhm). The follower and diode resistances add to the divider, so the pole measured
from vf to vc is lower (see the results).

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| vf | input | loop filter node, high impedance (gate of Mf) |
| vc | output | ring control voltage, 2.2 kOhm source with 1.9 pF |
| ibias | input | 10 uA from the bias cell into an NMOS diode |

## Window

The filter window runs from the floor, Vgs(Mf) + voff + 50 mV (found in the bench as the
vf at which vs - voff = 50 mV), to the ceiling vdd - 0.25 V.

## Results

All figures come from the schematic with bench/blocks/atten.sp (DC sweep of vf, then AC
from vf to vc at vf = 1.25 V). The ss and ff rows use the kit corner with the resistor and
capacitor corners of the sign-off definition (ss: res and cap high, ff: low), set in a copy
of the model header.

| Corner | Floor (V) | Ceiling (V) | Window (V) | Pole vf to vc (MHz) | Power at ceiling (mW) |
|--------|-----------|-------------|------------|---------------------|-----------------------|
| tt, 27 C, 1.80 V | 0.977 | 1.550 | 0.573 | 26.7 | 0.128 |
| ss, 125 C, 1.71 V, R and C high | 0.873 | 1.460 | 0.587 | 20.0 | 0.105 |
| ff, -40 C, 1.89 V, R and C low | 1.039 | 1.640 | 0.601 | 35.6 | 0.163 |
| ss, -40 C, 1.71 V, R and C high | 1.123 | 1.460 | 0.337 | 20.2 | 0.083 |
| ff, 125 C, 1.71 V, R and C low | 0.795 | 1.460 | 0.665 | 33.9 | 0.138 |
| kit ss, 125 C, 1.71 V | 0.882 | 1.460 | 0.578 | 25.1 | 0.112 |
| kit ff, -40 C, 1.89 V | 1.031 | 1.640 | 0.609 | 27.5 | 0.147 |

The narrowest window is 0.337 V at ss, -40 C, 1.71 V, where the lvt thresholds are
highest. The pole is measured with vf at 1.25 V, which lies inside the window at every
corner.

The supply current is 71 uA at the tt ceiling: 10 uA bias, 10 uA extra follower current
and 51 uA in the divider.

## Notes for the ring and the loop

- vc spans about 0.47 V to 0.77 V at tt. The vf to vc gain is 0.51 across the window.
- The ring V-to-I must keep the same device type and length as Mo (nfet_01v8_lvt, L=0.5).
- vf sees only a gate, so the loop filter is not loaded.

## Failures met

- The first divider (res_high_po_0p35, L=5, development netlist) carried 40 uA at the tt
  ceiling. We moved to res_high_po_1p41 (L=18) for matching and set the current to 51 uA.
- With Cp2 at 2.2 pF (32 MHz on Rd1 parallel Rd2) the pole measured in
  bench/blocks/atten.sp was 23.6 MHz at tt, because the follower and the diode add about
  1/gm each to the divider arms. Cp2 is now
  1.9 pF (37 MHz on Rd1 parallel Rd2, 26.7 MHz measured).
- Open point: with resistors and capacitors high (ss, 125 C and -40 C) the measured pole
  is 20 MHz, below 25 MHz, while the Rd1 parallel Rd2 value stays near 29 MHz. A smaller
  Cp2 would push the tt value on Rd1 parallel Rd2 above 40 MHz. The loop design should
  take the measured 20 to 36 MHz range.

## Window at the narrowest crossing

The sign-off tuning bench was run once outside CI at ss, -40 C, 1.71 V with resistors and capacitors high
(`make crossings`, schematic, with the reworked ring and all its real loads). It found the window from 1.114 V to
1.460 V, 0.346 V wide against the 0.28 V that the band plan needs. Over it the sixteen bands span 306 to 950 MHz
with at least 35.8 % overlap between neighbours (bands 14 and 15 are the narrowest), and 800 MHz falls in band 14
at vf = 1.301 V. The local Kvco there is 392 MHz/V, about 1.8 times that at tt, which the trim has to absorb. At tt
the same bench gives a window of 0.977 V to 1.550 V (0.573 V).
