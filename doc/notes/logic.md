# Control logic

## Design

`ankiro_ctrl` (`rtl/ankiro_ctrl.sv`) is one synthesisable block clocked by ref_clk at 50 MHz with an asynchronous
active-low reset. It holds the sequencer, the band search, the Kvco trim, the lock detector and the register block of
the README. The meas_clk counter and the div_clk counter are clock domains of their own. Every pin is a flop loaded
from the next state, so pins that move together (clr, div_rst and pump_en at loop closure) change on one reference
edge and no pin glitches.

## Sequencer

| State | Pins that differ from reset | Length |
|---|---|---|
| idle | none (bias_en, ring_en, pump_en, fix4 low, clr and div_rst high, sel 00) | until start |
| bias | bias_en | 50 cycles (1 us) |
| search settle | bias_en, ring_en, fix4, sel 11 (V_mid) | 25 cycles (0.5 us) |
| search count | as above, band trial | four counts of 32 cycles, about 38 cycles each with the hand-over |
| neighbour count | as above | one count |
| low settle, low count | sel 01 (V_lo) | 25 cycles, then 192 |
| high settle, high count | sel 10 (V_hi) | 25 cycles, then 192 |
| trim | fix4 low, sel 11 (vf parked at V_mid while the division runs) | 25 cycles |
| closed | pump_en, clr and div_rst low, sel 00 | until lost, a new N or standby |
| standby | ring_en, pump_en low, clr and div_rst high | until standby is cleared |
| wake | ring_en | 5 cycles |
| no band | ring_en, loop open | until start or a new N |

ring_en rises only after bias_en has been high for 1 us, because the ring does not start when it is enabled as the
supply comes up (review row L5). Start always runs the whole sequence from the bias. Lost and an accepted write of N
go back to the search settle state, which opens the loop and forces V_mid again, so the search never runs from
wherever vf was left (row F1). A standby request made during calibration is taken at the end of the trim.

Cold lock on the plant takes 17.4 us at N = 12 and at N = 16 (status polled every 0.1 us): 1 us of bias, 0.5 us to
force V_mid, 3.8 us of band search, 8.9 us of Kvco counts, 0.5 us of trim and 2.6 us for the lock detector's
baseline and four windows. The loop acquires within the first window in every case, so the lock time is set by the
sequence.

## Band search

The search is binary over the four band bits with vf held at V_mid. A trial bit stays set while the band counts no
more than 8N over 32 reference cycles. After four trials the bands B and B + 1 bracket 8N, and the last trial counted
one of them. The other is counted next and the band whose count is nearer 8N is kept (review row R2), the last trial
on a tie. When the kept band is 0 or 15 and its count is more than 8N/16 from 8N, no_band is set and the loop stays
open. Each count starts a reference cycle after the band pin moves.

## Kvco trim

meas_clk is counted over 192 reference cycles at V_lo and at V_hi (row F3), and the trim divides, by restoring
division in 13 cycles,

    8 + code = floor((G N + floor(delta / 2)) / delta),   delta = count(V_hi) - count(V_lo)

A quotient under 8 gives code 0 and one over 71 gives code 63, both with cal_fail. A delta of zero or less gives 63
and cal_fail. G is the parameter TRIM_GAIN, 79 by default. It is the one value that the phase-domain model uses, and
it is derived there from the model bench's fits at tt (see the note on the phase-domain model, section "Trim and
G"). The taps are the ones calforce makes: V_hi less V_lo as the model bench measures it (0.1814 V at tt), centred on
V_mid. The plant was first built with taps half a mean band step (0.1965 V) either side of V_mid, which gives 8 %
more counts, and took G = 95 from an assumed code of 26 at N = 16 instead of from the loop's bandwidth. On the tt
plant band 11 at N = 16 now has delta = 41.1 counts between V_lo = 1.1728 V and V_hi = 1.3542 V, and G = 79 gives
code 23 there, which the logic also set.

## Lock detector

A free-running 8-bit counter in the div_clk domain keeps its value in Gray code. The reference side captures it on
the falling ref_clk edge, half a period from the edges that a locked loop aligns div_clk to (row C4), reads it on the
next rising edge and converts it to binary. Windows are 32 reference cycles long and the first starts two edges after
closure, from a sample taken before the first divided edge. Lock is set after four windows of exactly 32 divided
edges. While locked the window errors are summed and lost is set when the sum reaches two counts either way (row
R9). A count captured while it changes reads one off in one window and the next window makes up for it, so a healthy
loop never sums to two.

## Standby

Entry drops ring_en and pump_en and raises clr and div_rst on one edge, with sel released and the codes held. On exit
ring_en rises first, and five cycles later clr and div_rst fall and pump_en rises on one reference edge (row R7). The
first edge that the phase detector sees is then the next reference edge, paired with the first divided edge of the
restarted divider. A new N written in standby is kept, and the band search runs after the wake.

## Clock-domain crossing

- The count gate goes from ref_clk to meas_clk through two flops. The meas_clk side clears the counter when it sees
  the gate open and toggles a done flag when it sees it close. The carry into the upper eight bits is registered to
  keep the 380 MHz path short and lands on the closing edge.
- The done toggle goes back through two ref_clk flops. The 12-bit count is read only after the toggle arrives and is
  held until the next gate, so no multi-bit value crosses unsynchronised. If no toggle arrives within 16 cycles (no
  ring) the count reads 0.
- The div_clk count crosses in Gray code as above.
- Reset is asserted asynchronously in every domain. Its release needs no synchroniser in the meas_clk and div_clk
  domains because reset holds ring_en low and div_rst high, so neither clock runs as it ends.

## Plant

`model/plant.py` closes the loops in discrete time, one reference period a call with 16 sub-steps. Each band's curve
is the parabola through the three points of the tuning sweep. sel forces vf and the R-C1 node to V_lo, V_mid or V_hi
with an 80 ns time constant. With the pump on, the tri-state detector's pulses drive (8 + code) uA into R, C1 and C2,
and the ring sees vf through the attenuator's gain of 2 and its 26.7 MHz pole, so Kvco is the curve's local slope.
The filter and the pole are solved exactly between edges, and the pump holds vf inside the window (0.977 to
1.550 V). A constant leakage of 0.1 nA drains the filter when nothing drives it. The divider gives div_clk edges
every N ring cycles from its release, and meas_clk is the ring over 4 while fix4 is high. `make plant` writes
`tests/cases/plant_tt.json` from `tests/cases/tuning_tt.csv`, the tt sweep of the tuning bench on the schematic,
and takes the calforce taps and G from `tests/cases/model_fits_tt.json`, the model bench's tt fits. Cases that need
another process scale the curves about V_mid, in frequency or in gain.

The model bench builds a plant of the same format from its own fits at each corner (`python3 -m model.fit_plant
--fits`) and runs the two cold-lock cases against it. There the curves, taps, window, pump, filter, attenuator,
leakage and ring start are the corner's. A band that the bench did not sweep takes the shape of the nearest swept
band, scaled to its own frequency at V_mid. The pump is taken as its mean unit and fixed leg, with up and down equal.
The calforce time constant stays at 80 ns because no fit measures it.

## Results

Run: `signoff sim signoff/ankiro.toml logic --corner tt --out build/dev/coldlock_logic` on the working tree based on
commit 6b39706, with G = 79. Every figure is from the RTL in Icarus 13 around the plant, a model fitted to the
schematic's tuning sweep at tt. No corner, netlist or layout is involved.

| Case | What it checks | Result |
|---|---|---|
| cold_lock_n12 | lock, band within two counts of the best at V_mid, code within two of the plant's, 600 MHz within 100 ppm, vf within half a band step of V_mid, ring_en 1 us after bias_en, closure on one edge | pass, 17.4 us, band 5, code 23 (plant 24) |
| cold_lock_n16 | the same at N = 16 | pass, 17.4 us, band 11, code 23 (plant 23) |
| nearer_neighbour | curves scaled so band 11 counts 8N + 1 at V_mid and the binary search ends on band 10 | pass, band 11 kept, vf 27 mV from V_mid |
| no_band | curves at 0.6, band 15 at V_mid 18 % short of 800 MHz | pass, no_band, band 15, loop open |
| calibration_fails | gain at 0.15 (delta 6 counts) and at 6 (delta 246 counts) | pass, cal_fail with code 63 and with code 0 |
| lost_after_n_write | band 9 held by the override, topping out at 797 MHz; N from 15 to 16 | pass, lock shown 13.3 us and lost 20.9 us after the write, search rerun from vf at the ceiling, relock in band 11 |
| standby_and_relock | 20 us of standby with 8 nA of leakage | pass, 4.85 mV droop, release 100 ns after ring_en, first comparison on the next edge with 27 ps error, lock flag again 2.74 us after exit |
| reset_during_search | reset while the search counts, then a new cold lock at N = 14 | pass, reset pins at once, N back to 16, lock in band 8 |
| n_out_of_range | N = 17, 11, 0, 31 and 255 on a locked loop, then 15 | pass, all refused with bad_n and no pin moved, 15 accepted and searched |
| div_delay_sweep | div_clk from 3 ns before to 3 ns after the rising reference edge and onto the falling edge, 30 ps rms jitter, six windows each | pass, lock held and lost clear at all 14 points |
| reset test (`tests/logic/reset_tb.sv`) | every output bit at every reference edge after a reset from unknown contents, through a whole sequence, a reset in the search and standby | 17 of 29 bits unknown before reset, none after, ring_en never early |

The bench printed `failures = 0` and `unknown_outputs = 0`. With the planted farther-neighbour search
(`tests/faults/band_search_farther.patch`, applied to a scratch copy of the same tree and run there with `tclsh
bench/logic.tcl`) it printed `failures = 7`: both N = 16 cases, nearer_neighbour, no_band, standby_and_relock,
reset_during_search and the sweep failed. The same seven cases failed in the first fault run, on the tree based on
1b6a836 with G = 95, on the band or on vf away from V_mid (no_band with band 14 kept).

Not covered here: metastability (Icarus resolves a capture to the old or the new value), corners other than tt (only
the model bench runs the two cold-lock cases at each corner), a loop that never locks (it stays closed with lock low
and nothing restarts it), and the OpenROAD flow.

## Failures met

- Every count came out one low, because the meas_clk edge that saw the gate open cleared the counter without
  counting. At N = 14 that moved the search from band 8 (2.4 counts from 8N) to band 9 (3.8 counts). The counter now
  starts at one.
- The first delay sweep moved div_clk from 0.3 ns to 17 ns after its edge in one step. That carried an edge across the
  falling-edge capture, a real slip of one count, and a second such step set lost. The sweep now lags the pin by a
  whole reference period plus the offset, so no edge crosses a capture instant.
- Icarus 13 rejects `inside` and an enum assigned from a conditional expression, so the RTL uses plain comparisons
  and if statements.
- The lock check of the cold-lock cases first bounded vf to half the plant's mean band step from V_mid. With a
  binary bank the upper steps are larger than the mean, so at ss, 125 C the check failed on a correct lock at N = 16
  (vf 189 mV from V_mid against 151 mV). The bound is now half the kept band's own step to its neighbour at V_mid,
  through that band's local gain.
