# Swallow counter

The divide ratio is N = 4M + S. The swallow cell counts prescaler output cycles with a two-bit counter (c1 c0)
that runs from 0 to M - 1, and holds mc high during the first S of those cycles, so the prescaler divides by 5 S
times and by 4 the other M - S times. Because S is never larger than M - 1, a single counter serves as both the M
and the S counter: mc is simply c < S. `out` is c1, so it rises once per counter cycle, on entering c = 2, and
comes straight from a flip-flop without glitches. The cell is static CMOS from sky130_fd_sc_hd cells: two dfrtp_1
flip-flops and ten gates. The second flip-flop stores c1 inverted (c1b), and an inv_2 drives out from it.

| nsel | N | M | S | Prescaler cycles (ring cycles each) | out high |
|------|---|---|---|-------------------------------------|----------|
| 0 | 12 | 3 | 0 | 4, 4, 4 | one cycle of 3 |
| 1 | 13 | 3 | 1 | 5, 4, 4 | one cycle of 3 |
| 2 | 14 | 3 | 2 | 5, 5, 4 | one cycle of 3 |
| 3 | 15 | 3 | 3 | 5, 5, 5 | one cycle of 3 |
| 4 | 16 | 4 | 0 | 4, 4, 4, 4 | two cycles of 4 |

The counter next state is c0 = not(c0 or (c1 and not nsel2)) and c1b = c0 xnor (c1 and nsel2),
so the count wraps after 2 when nsel2 is low and after 3 when it is high. The unused state 3 with nsel2 low goes to
2 and then 0. The decode is mc = not nsel2 and ((nsel1 and (nsel0 or not c1)) or (nsel0 and c = 0)). nsel is
static, and mc follows the counter after one flip-flop and at most four gates.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| clk | input | prescaler out, 120 to 275 MHz |
| nsel0, nsel1, nsel2 | input | N - 12, static |
| rstn | input | from the prescaler's rstn, asynchronous, active low, holds c = 2 |
| mc | output | to prescaler mc |
| out | output | divided clock to the pfd, rising edge used |

## Reset

rstn comes from the prescaler's synchronizer in the ring's domain. While it is low, c0 and c1b are cleared, so the
counter holds c = 2 with out high, the state just after a divided edge. The prescaler holds the state two clk edges
into that counter cycle, and both leave reset on the ring edge that raises rstn (see the prescaler notes). The
prescaler's first out edge after the release comes P2 - 2 clk edges later (P2 is the modulus of c = 2), at least two
ring periods after rstn rises, so the flip-flops' recovery time is met at every corner. The first rising edge of out
comes N clk edges after the last ring edge before the release is sampled, plus the divider's delay in lock, and every
later period is N clk cycles.

out is high during reset and rises when rst is set, if it was low. The phase detector is cleared from the same
reference edge, so that edge is never compared.

The restart error is the first divided edge after a release of rst, less the release time and N ring periods. It falls
one for one with the release's delay within a ring period and steps up by one ring period where the release comes too
close to the next ring edge for the release flip-flop and the synchronizer's setup time, so it spans one ring period
at every N.

| Corner, phase 0 period (run) | Latency at N = 12 | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 |
|---|---|---|---|---|---|---|
| tt, 1.25 ns (`div_restart_tt`) | 0.558 | -0.380 to 0.744 | -0.380 to 0.744 | -0.379 to 0.743 | -0.383 to 0.741 | -0.380 to 0.744 |
| ss, 1.71 V, 125 C, 1.667 ns (`div_restart_ss`) | 0.770 | -0.490 to 1.010 | -0.490 to 1.008 | -0.491 to 1.009 | -0.494 to 1.006 | -0.490 to 1.010 |
| ff, 1.89 V, -40 C, 1.25 ns (`div_restart_ff`) | 0.432 | -0.637 to 0.488 | -0.637 to 0.487 | -0.636 to 0.487 | -0.640 to 0.486 | -0.637 to 0.488 |

The table gives the least and greatest error over the releases in ns, and the latency from the last ring edge before
the release to out less N ring periods, also in ns (schematic, `bench/blocks/divider_restart.tcl`,
rst from a dfxtp_1 on a 100 ps reference edge through 50 Ohm). Nine releases step by 0.1 ring period through the
ring's cycle, and the error steps up by one ring period between phases 0.75 and 0.86 at tt and ss and between 0.86 and
0.96 at ff. The first release of each run is left out, since it follows no whole hold. The runs are
`tclsh bench/blocks/divider_restart.tcl C PERIOD build/dev/div_restart_C`. The script fails unless every release gives the same latency, or that latency and one ring period after
the step, in order of phase.

## Divider results

The divider benches connect the prescaler and this cell as on chip (prescaler out to clk, mc back to the prescaler,
fix4 low), drive phase 0 from a kit inv_1 fed by a 60 ps pulse through 50 Ohm with a 4 fF wire load, and load
out with 10 fF. Every figure is from the schematic. `bench/blocks/divider.sp` releases rst half a clk period after a
clk edge and checks, for every N from 12 to 16, that out stays high in reset, that the first out edge comes exactly N
clk cycles and the lock latency after the last clk edge before the release, and that the next four periods are N clk
cycles. `bench/blocks/divider_reset.sp` (tt, 800 MHz, N = 15) sets rst for 10 ns inside a count and checks the held
state (out high, prescaler out low), a restart after exactly 15 clk cycles and two periods of 15. Each deck ends with
PASS or with FAIL and a non-zero exit. The corner rows used copies in `build/dev/div_blocks` with the corner header
and clock list changed.

| Corner (run) | Clocks checked, every N | Lock latency | Result |
|---|---|---|---|
| tt, 1.8 V, 27 C (`bench/blocks/divider.sp`) | 800 MHz, 1.1 GHz | 553 to 558 ps | PASS |
| ss, 1.71 V, 125 C (`divider_ss.sp`) | 600, 900 MHz, 1.1 GHz | 758 to 770 ps | PASS |
| ff, 1.89 V, -40 C (`divider_ff.sp`) | 600 MHz, 1.1 GHz | 427 to 443 ps | PASS |

PASS means every check of the deck held: out high in reset, the first out edge exactly N clk cycles after the last
clk edge before the release (after the lock latency), and four periods of N clk cycles. The crossings (ss at -40 C and
ff at 125 C, both 1.71 V) were not run again with the reset. `bench/blocks/divider_reset.sp` passes at tt.

The lock latency from a clk edge to out at tt and 800 MHz is 555 to 558 ps, against 616 ps for the two cells before
the reset (the same measure on a copy of that schematic). The flip-flop that clears c1b and
the inv_2 after it are quicker than the plain flip-flop and buf_2 that drove out before, so the reset adds no delay to
the divided path. The duty of out is unchanged (high for one counter cycle of three, or two of four at N = 16).

`bench/blocks/divider_fmax.sp` repeats the division check for N = 13, 15 and 16 at 1.25, 1.5, 1.75, 2.0 and
2.5 GHz. The ss rows are from the schematic before the reset (run folder copies at 2.0 and 2.5 GHz) and were not run
again.

| Corner | Highest clock that divides correctly | First failure |
|--------|--------------------------------------|---------------|
| tt, 1.8 V, 27 C (`bench/blocks/divider_fmax.sp`, with the reset) | 2.5 GHz, the highest tried (PASS) | none |
| ss, 1.71 V, 125 C (before the reset) | 2.5 GHz, the highest tried | none |
| ss, 1.71 V, -40 C (before the reset) | 2.0 GHz | 2.5 GHz, N = 13 gives 16 and N = 15 gives 18 |

Power at 800 MHz, N = 16 (schematic, `bench/blocks/divider.sp`) is 145 uW in the prescaler and 24 uW in this cell at
tt, 170 uW in all against the 0.8 mW budget. Before the reset the two took 103 and 28 uW in the same deck. Most of the
rise is the synchronizer, whose two flip-flops and clock buffer run at the ring's rate in lock. At 1.1 GHz, ff, 1.89 V,
-40 C the two take 218 uW and 38 uW (`divider_ff.sp`).

## Problems met

- The first reset held c = 0 with out low and left the prescaler free, so after standby the first divided edge came
  after two prescaler cycles, 4 to 15 ns early (model bench restart decks). The reset into c = 2 with the prescaler
  held replaced it.
- A first version of that reset set c1 with a dfstp_1 and kept the buf_2 on out. It made the lock latency 718 ps at
  tt and 800 MHz, 103 ps more than before, so c1 is now stored inverted in a dfrtp_1 and driven out through an inv_2.
- At ss, -40 C, 1.71 V out reaches the phase detector with a 198 ps edge (10 to 90 %, 10 fF and the detector's clock
  pin), against 142 ps at tt, and the detector's dn follows div_clk 46 ps later than its up follows ref_clk (14 ps at
  tt). The loop's static error there is near +110 ps, but the slow edge lowers it: with an inv_4 on out the edge took
  113 ps and the balance of the detector and pump rose from +112 to +135 ps (`bench/blocks/pfd_balance.sp`,
  schematic, development copy at that corner). The inv_2 stays. The cause is in the pump's output switch (loop
  notes, "Slow-cold crossing").
