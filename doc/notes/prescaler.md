# Prescaler

The prescaler divides phase 0 of the ring by 4 or 5. It is built from three true single-phase clock (TSPC)
flip-flops in kit transistors, all clocked on the rising edge of a buffered copy of `clk`. Each flip-flop is the
nine-transistor TSPC cell: a first stage that follows its inputs while the clock is low and carries the logic, a
precharged second stage, and a clocked third stage. The third-stage output is the first-stage function of the
inputs, registered at the rising edge.

| Flip-flop | First stage | Output |
|-----------|-------------|--------|
| FF1 | nand(q2b, q3b) | q1b |
| FF2 | inverter of q1b, forced high in reset | q2 (a copy of q1 one cycle later) |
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
| rst | input | div_rst from the control logic, reference domain, active high |
| rstn | output | rst taken into the ring's domain, active low, to the swallow counter |

## Reset

rst comes from a flip-flop on the reference clock, so its release falls anywhere in the ring's cycle. Two
sky130_fd_sc_hd dfxtp_1 flip-flops take its inverse to rstn on the rising edges of `sck`, so the prescaler and the
swallow counter leave reset on one ring edge. The first flip-flop may go metastable, and the second gives it a ring
period less its clock-to-output delay to resolve. A late resolution only moves the release by one ring period.

`sck` has its own two inverters from `clk` (M48 to M51). The flip-flop clock pins would otherwise load `ck`, and in a
first version that did they added 9 ps to the clock-to-out delay (tt, 1.1 GHz, `bench/blocks/prescaler.sp`). The
copy of M48 and M49 beside the copy of M1 and M2 on phases 1 to 7 keeps every phase loaded alike.

While rstn and fix4 are low, M44 and M45 hold FF2's first-stage output x2 high and M46 and M47 cut its pull-down, so
q2 is forced high. Within three clk edges the state settles to 0 1 mc and stays there, with out low. That is the
state two clk edges after out rises at the start of the swallow counter's cycle c = 2, and the swallow counter is
held at c = 2 by the same rstn (see the swallow notes). The two synchronizer edges make up for those two states.
The first divided edge therefore comes N clk edges after the last ring edge before the synchronizer's first flip-flop
samples the release, plus the divider's delay in lock, as if the divider had never stopped.

The hold pulls x2 up directly, so x2 is static while held. An earlier version pulled up the node between M17 and the
clock pfet instead, which left x2 floating and sharing its charge with the cut-off source node of M18 while `ck` was
high (1.18 V at tt, in a copy of the model bench's restart deck at N = 16).

fix4 keeps the prescaler free while rst is high in the calibration counts, which need meas_clk. In lock rstn is high,
M44 is off and M46 is on, and the added devices sit only in FF2, whose output does not reach out within the cycle.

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
That dummy (clock_load in the top level) is a copy of the M1/M2 inverter (nfet 0.84 um, pfet 1.26 um, both
L = 0.15 um) and of the synchronizer's input inverter M48/M49, which matches the Miller charge as well as the gate
area. The buffer delay is part of the clock-to-out figure below and is only a
fixed delay in the feedback path.

| Corner | Clock input load | Clock to out | Prescaler power at 1.1 GHz |
|--------|------------------|--------------|----------------------------|
| tt, 1.8 V, 27 C | 4.6 fF | 225 ps | 199 uW |
| ss, 1.71 V, 125 C | 4.2 fF | 302 ps | 185 uW |
| ff, 1.89 V, -40 C | 4.8 fF | 178 ps | 216 uW |

All figures are from the schematic with its reset, in `bench/blocks/prescaler.sp` (the ss and ff rows with the corner
header swapped in copies in `build/dev/div_blocks`). The load is the charge drawn from phase 0 on ten rising edges
divided by vdd. Power is with mc low and rst low, driving two sky130_fd_sc_hd dfxtp_1 clock pins, and includes the
synchronizer. The same deck on a copy of the schematic before the reset gives 3.4 fF, 222 ps and 139 uW at tt, so the
synchronizer's clock inverters add 1.1 fF to phase 0, and through the bench's weak drive (a kit inv_1 through 50 Ohm)
they delay out by 3.7 ps. On the chip phase 0 also carries 50 fF, and every phase carries the same added load. The
crossings (ss at -40 C and ff at 125 C, both 1.71 V) were not run again with the reset.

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
| M44, M45 hold pull-up on x2 (rstn, fix4) | 0.84 | act only in reset, speed does not matter |
| M46, M47 pull-down cut under M18 (rstn, fix4) | 0.84 | twice M18, so its pull-down keeps its speed |
| M48, M49 synchronizer clock input | 0.42 | smallest load added to clk |
| M50, M51 synchronizer clock driver | p 0.84, n 0.42 | drives two flip-flop clock pins |
| synchronizer flip-flops, rst inverter | dfxtp_1, inv_1 | unit kit cells |

All lengths are 0.15 um.

## Checks

`bench/blocks/prescaler.sp` (schematic, 1.1 GHz, rst tied low) checks periods of exactly 4 clk cycles with mc low, 5
with mc high, and 4 with fix4 high whether mc is high or low, that rstn stays high, and that every measure ran, and
it ends with PASS or with FAIL and a non-zero exit. The load, delay and power are held only to loose sanity bounds
there, since the table above records them. The reset itself is checked with the swallow counter in the divider
benches (see the swallow notes). The divider
figures (every N at each corner, highest clock, power) are in the swallow notes, since they come from the two
cells together.

The flip-flops are dynamic, so there is a lowest clock as well. Copies of `bench/blocks/prescaler.sp` at 100 MHz
(schematic, tt and ff, 1.71 V, 125 C) and at 300 MHz (ff, 1.71 V, 125 C) give the same 4, 5, 4, 4 pattern, so ring
counting during calibration is safe down to 100 MHz. M44 adds a second off pfet on x2, so the copy at 100 MHz, ff, 1.71 V, 125 C
was run again with the reset and gives 4, 5, 4, 4. Its load figure is taken over a window meant for 1.1 GHz and
falls outside the deck's sanity bound there, so that copy ends in FAIL on the load alone. The other slow-clock copies
were not run again.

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
