# cpamp

cpamp holds the pump's dummy node vdum at vf so that the UP and DN currents see the same voltage when they are steered
away from the filter. It is a two-stage follower. The first stage is an nfet_01v8_lvt pair (W = 4, L = 1) with a
pfet_01v8_lvt mirror, the second a pfet_01v8_lvt common source (W = 96, L = 0.5, nf = 8) with a 60 uA nfet_01v8 sink.
A 1.5 pF Miller capacitor with a 2 kOhm res_high_po zero resistor compensates it, and a local 5.35 pF MIM
capacitor (3 x 29.7 um x 29.7 um) on vdum absorbs the pump steps. It has no enable and stays on in standby.

The output stage is sized at 12 times the mirror current density, which keeps the systematic offset under 1.2 mV.
The pair sits on the mirror side at high input, so the PMOS loads are wide (W = 8, L = 0.5) to lower their Vsg
and leave the pair in saturation up to vf = 1.6 V.

## Ports

| port | role |
| --- | --- |
| vdd | 1.8 V supply |
| vss | ground |
| vf | follower input, gate of one lvt device (a few fF) |
| vdum | follower output, pump dummy node |
| ibias | 10 uA from the bias cell into a diode-connected nfet_01v8 W = 2, L = 2 |

## Results

Schematic, bench `bench/blocks/cpamp.sp`, corners from /tmp/ankiro-filter/models (ss 1.71 V 125 C, ff 1.89 V -40 C).
The range is 0.95 V to 1.6 V at tt and ff and 0.95 V to 1.5 V at ss. Loop gain comes from the closed-loop response as
T = H / (1 - H), since the feedback is a wire inside the cell.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| offset over the range | +0.66 to -1.14 mV | +0.71 to -0.93 mV | +0.70 to -0.81 mV |
| change for 10 uA sourced at 1.2 V | -0.63 mV | -0.77 mV | -0.53 mV |
| change for 10 uA sunk at 1.2 V | +0.72 mV | +0.89 mV | +0.60 mV |
| worst vdum - vf with +-10 uA anywhere in the range | 1.79 mV | 1.73 mV | 1.33 mV |
| low-frequency loop gain (1 kHz) | 52.6 dB | 51.9 dB | 53.3 dB |
| unity-gain frequency | 7.4 MHz | 5.5 MHz | 9.8 MHz |
| phase margin | 73.5 deg | 74.6 deg | 72.9 deg |
| step for a 71 uA, 1 ns dump (either sign) | 13.5 mV | 12.3 mV | 14.9 mV |
| back within 1 mV after the dump starts | 11 to 12 ns | 14 to 15 ns | 9 to 10 ns |
| supply current, ibias excluded | 80.7 uA | 80.6 uA | 80.9 uA |

At the crossings (same bench, schematic) ss at -40 C and 1.71 V gives offsets of +0.03 to -1.40 mV, at most
1.93 mV with +-10 uA, and 77 deg of phase margin. ff at 125 C and 1.71 V is the tightest case. The tail node drops to
about 0.3 V at vf = 0.95 V, the offset there reaches 2.7 mV, and sinking 10 uA gives 4.9 mV, just inside the 5 mV
limit. The phase margin is 72 deg.

Power at tt is 145 uW, or 163 uW with the 10 uA taken from the bias cell.

## Notes for other blocks

- The dump step is charge over capacitance (71 fC on about 5.4 pF). A longer mismatch interval scales it linearly,
  and more MF on CD is the remedy if the pump needs less.
- The sink is fixed at 60 uA, so vdum can sink up to about 60 uA DC and source far more.

## Failures met

- The first draft had W = 2, L = 1 PMOS loads. Their Vsg of about 0.8 V put the input device on the mirror side
  into triode at high input, and the offset reached 17 mV at vf = 1.6 V (tt) and 22 mV at 1.5 V (ss) in the draft
  DC sweep. Widening the loads to W = 8, L = 0.5 (and the output device with them) lifted the mirror node to about
  1.3 V and brought the offset under 1.2 mV.
