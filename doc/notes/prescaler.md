# Prescaler

The prescaler divides phase 0 of the ring by 4 or 5. It is built from three true single-phase clock (TSPC)
flip-flops in kit transistors, all clocked on the rising edge of a buffered copy of `clk`. Each flip-flop is the
nine-transistor TSPC cell: a first stage that follows its inputs while the clock is low and carries the logic, a
precharged second stage, and a clocked third stage. The third-stage output is the first-stage function of the
inputs, registered at the rising edge.

| Flip-flop | First stage | Output |
|-----------|-------------|--------|
| FF1 | nand(q2b, q3b) | q1b |
| FF2 | inverter of q1b | q2 (a copy of q1 one cycle later) |
| FF3 | nand(q2, mc, fix4b) | q3b |

A static inverter makes q2b from q2, and another makes fix4b from `fix4`. With mc low, q3 stays low and the state
(q1 q2 q3) runs 100, 110, 010, 000 for divide by 4. With mc high, FF3 copies q2, so the states are 100, 110, 011,
001, 000, and the extra state 001 adds one cycle. `out` is q1, taken from q1b through an inverter, so it is high
for two input cycles out of four or five.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| clk | input | phase 0 of the ring, CMOS |
| mc | input | 1 divides by 5, 0 divides by 4 |
| fix4 | input | 1 forces divide by 4 whatever mc |
| out | output | CMOS, rises once per 4 or 5 clk cycles |

## Modulus control timing

FF3 only takes mc into account while q2 is high, and the sample that decides the modulus is the one taken at the
third rising edge of `clk` after the edge that raises `out`. The swallow counter, clocked by `out`, therefore has
three clk periods less the prescaler clock-to-output delay to settle mc. The sample at the second edge also sees q2
high, but its result is masked by q2 in FF1 and does not matter. mc may change at any time after that third edge, so
there is no hold constraint in practice.

At 1.1 GHz, ss, 1.71 V, 125 C (schematic, run folder copy of `bench/blocks/divider.sp` at N = 14, waveform check of
every mc change) the clock-to-out delay is 283 ps and the swallow takes 539 to 652 ps from its clock to mc, which
leaves 1.79 ns before the sampling edge.

## Clock input

The flip-flops are clocked through two inverters (M1 to M4). Phase 0 sees a single fixed inverter gate rather
than the TSPC clock gates, whose charge changes with the divider state, so phases 1 to 7 can carry a matching dummy.
We suggest a copy of the M1/M2 inverter (nfet 0.84 um, pfet 1.26 um, both L = 0.15 um) as that dummy, which matches
the Miller charge as well as the gate area. The buffer delay is part of the clock-to-out figure below and is only a
fixed delay in the feedback path.

| Corner | Clock input load | Clock to out | Prescaler power at 1.1 GHz |
|--------|------------------|--------------|----------------------------|
| tt, 1.8 V, 27 C | 3.4 fF | 211 ps | 137 uW |
| ss, 1.71 V, 125 C | 3.1 fF | 283 ps | 129 uW |
| ff, 1.89 V, -40 C | 3.2 fF | 165 ps | 146 uW |
| ss, 1.71 V, -40 C | 2.9 fF | 283 ps | 119 uW |
| ff, 1.71 V, 125 C | 3.2 fF | 196 ps | 131 uW |

All figures are from the schematic in `bench/blocks/prescaler.sp` (the non-tt rows with the corner header swapped
in a run folder copy). The load is the charge drawn from phase 0 on ten rising edges divided by vdd. Power is with
mc low, driving two sky130_fd_sc_hd dfxtp_1 clock pins.

## Sizes

| Devices | Size (um) | Reason |
|---------|-----------|--------|
| M1, M2 clock input inverter | n 0.84, p 1.26 | sets the clock input load |
| M3, M4 clock driver | n 1.26, p 2.52 | drives twelve clock gates |
| first-stage clock pfets, next to the output node | 0.84 | isolate x while clk is high |
| first-stage logic | n 0.42, p 0.84 | half a cycle to settle |
| second-stage precharge pfets | 0.42 | half a cycle to precharge |
| second-stage evaluate nfets | 1.68 | fast evaluation, small output dip |
| third-stage nfets | 0.42 | weak, small output dip |
| third-stage pfets | 0.84 | drive the next first stage |
| out inverter | n 0.84, p 1.68 | drives the swallow clock pins |

All lengths are 0.15 um.

## Checks

The modulus checks in `bench/blocks/prescaler.sp` (schematic, 1.1 GHz) give periods of exactly 4 clk cycles with mc
low, 5 with mc high, and 4 with fix4 high whether mc is high or low, at tt, ss, ff and both crossings. The divider
figures (every N at each corner, highest clock, power) are in the swallow notes, since they come from the two
cells together.

The flip-flops are dynamic, so there is a lowest clock as well. Copies of `bench/blocks/prescaler.sp` at 100 MHz
(schematic, tt and ff, 1.71 V, 125 C) and at 300 MHz (ff, 1.71 V, 125 C) give the same 4, 5, 4, 4 pattern, so ring
counting during calibration is safe down to 100 MHz.

## Problems met

- The first sizing used 0.84 um second-stage evaluate devices and a 0.84 um precharge pfet. When a flip-flop output
  stays high across a clock edge, its third stage starts to discharge through the clocked nfet before the
  precharged second-stage node has fallen, and the output dipped visibly at each such edge, most at ff, 125 C. The
  dip does not propagate, but it eats into the noise margin of the next first stage and of the out inverter. We
  widened the evaluate pair to 1.68 um, shrank the precharge pfet to 0.42 um and kept the third-stage nfets at the
  minimum. In the final schematic the worst dip is 0.31 V, on q3b at ff, 1.71 V, 125 C (run folder copy of
  `bench/blocks/prescaler.sp`), and it falls while the first-stage pull-up it drives is cut off by the clock.
- The first schematic had the first-stage clock pfet at vdd and the logic pfets next to the output node x. A
  slow-clock run at ff, 1.71 V, 125 C (run folder copy of `bench/blocks/prescaler.sp` at 300 MHz) divided by 4
  with mc high, and at 100 MHz it divided by 3. When an input of the stage fell just after the rising clock edge,
  the node between the clock pfet and the logic pfets, left at vdd from the low phase, shared its charge into x
  and leakage through the off clock pfet kept raising it. x reached about 0.5 V during the long high phase, the
  evaluate nfet half turned on and the precharged node drained. We swapped the stack so that the clock pfet sits
  next to x, which isolates x whenever the clock is high. The same runs then gave 4 and 5 at 300 MHz and at
  100 MHz. The divider results in these notes and in the swallow notes are from the reordered schematic.
- The first clock-to-out measure picked a clk edge one period after the one that launched out at ss, -40 C and
  reported 1.19 ns. The bench now removes whole clk periods from the span.
