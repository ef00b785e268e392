# Swallow counter

The divide ratio is N = 4M + S. The swallow cell counts prescaler output cycles with a two-bit counter (c1 c0)
that runs from 0 to M - 1, and holds mc high during the first S of those cycles, so the prescaler divides by 5 S
times and by 4 the other M - S times. Because S is never larger than M - 1, a single counter serves as both the M
and the S counter: mc is simply c < S. `out` is c1 through a buf_2, so it rises once per counter cycle, on entering
c = 2, and comes straight from a flip-flop without glitches. The cell is static CMOS from sky130_fd_sc_hd cells:
two dfxtp_1 flip-flops and ten gates.

| nsel | N | M | S | Prescaler cycles (ring cycles each) | out high |
|------|---|---|---|-------------------------------------|----------|
| 0 | 12 | 3 | 0 | 4, 4, 4 | one cycle of 3 |
| 1 | 13 | 3 | 1 | 5, 4, 4 | one cycle of 3 |
| 2 | 14 | 3 | 2 | 5, 5, 4 | one cycle of 3 |
| 3 | 15 | 3 | 3 | 5, 5, 5 | one cycle of 3 |
| 4 | 16 | 4 | 0 | 4, 4, 4, 4 | two cycles of 4 |

The counter next state is c0 = not(c0 or (c1 and not nsel2) or rst) and c1 = not rst and (c0 xor (c1 and nsel2)),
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
| rst | input | synchronous, active high |
| mc | output | to prescaler mc |
| out | output | divided clock to the pfd, rising edge used |

## Reset

rst is sampled by the rising edge of `clk` and holds the counter at c = 0 while high, with out low. During reset mc
is high for S > 0, so the prescaler keeps running (by 5) and the swallow keeps receiving clock edges. The first
clk edge that samples rst low moves the counter to 1, and the second raises out. The time from that first edge to
the first rising edge of out is the length of the counter cycle c = 1:

| N | Ring cycles from first clk edge after release to out rising |
|---|------------------------------------------------------------|
| 12 | 4 |
| 13 | 4 |
| 14 | 5 |
| 15 | 5 |
| 16 | 4 |

out rises a further swallow delay after the ring edge (365 ps at tt, 499 ps at ss, 283 ps at ff, at 1.1 GHz). These counts come
from the schematic in `bench/blocks/divider.sp` at every corner and clock we ran, and `bench/blocks/divider_reset.sp`
(tt, 800 MHz, N = 15) gives 5 after a reset pulse inside a count, with out held low during the pulse and the next
periods exactly 15 cycles. The prescaler is not reset, so the wait from the falling edge of rst to the first clk
edge after it is anywhere up to one prescaler cycle plus the setup time of the flip-flops. rst should come from a
flip-flop in a slow domain; a release close to a clk edge only moves the restart by one prescaler cycle.

## Divider results

The divider benches connect the prescaler and this cell as on chip (prescaler out to clk, mc back to the prescaler,
fix4 low), drive phase 0 from a kit inv_1 fed by a 60 ps pulse through 50 Ohm with a 4 fF wire load, and load
out with 10 fF. Every figure is from the schematic. `bench/blocks/divider.sp` checks four consecutive out periods
for every N from 12 to 16; the corner rows used run folder copies with the corner header and clock list changed.

| Corner | Clocks checked, every N | Result |
|--------|-------------------------|--------|
| tt, 1.8 V, 27 C | 800 MHz, 1.1 GHz | all periods N clk cycles |
| ss, 1.71 V, 125 C | 600, 900 MHz, 1.1 GHz | all periods N clk cycles |
| ff, 1.89 V, -40 C | 600 MHz, 1.1 GHz | all periods N clk cycles |
| ss, 1.71 V, -40 C | 800 MHz, 1.1 GHz | all periods N clk cycles |
| ff, 1.71 V, 125 C | 800 MHz, 1.1 GHz | all periods N clk cycles |

`bench/blocks/divider_fmax.sp` repeats the check for N = 13, 15 and 16 at clocks above 1.1 GHz. The run folder
copies for the slow corners used 2.0 and 2.5 GHz.

| Corner | Highest clock that divides correctly | First failure |
|--------|--------------------------------------|---------------|
| ss, 1.71 V, 125 C | 2.5 GHz, the highest tried | none |
| ss, 1.71 V, -40 C | 2.0 GHz | 2.5 GHz, N = 13 gives 16 and N = 15 gives 18 |

tt and ff were not pushed past 1.1 GHz, since both corners are faster than ss.

Power at 800 MHz, N = 16 (schematic, `bench/blocks/divider.sp`) is 101 uW in the prescaler and 27 uW in this cell at
tt, 128 uW in all against the 0.8 mW budget. At 1.1 GHz, ff, 1.89 V, -40 C the two take 148 uW and 41 uW.

## Problems met

None in this cell. Every N divided correctly at every corner and clock on the first schematic.
