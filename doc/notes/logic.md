# Control logic

## Design

`ankiro_ctrl` (`rtl/ankiro_ctrl.sv`) is one synthesisable block clocked by ref_clk at 50 MHz with an asynchronous
active-low reset. It holds the sequencer, the band search, the Kvco trim, the lock detector and the register block of
the README. The meas_clk counter and the div_clk counter are clock domains of their own. Every pin is a flop loaded
from the next state, so pins that move together (clr, div_rst and pump_en at loop closure) change on one reference
edge and no pin glitches.

The sequence runs from reset by itself, with the reset value N = 16. The release of reset passes through two flops
before the sequencer leaves idle, so a release close to a clock edge cannot split the state register. The
specification's cold lock is timed from that release.

## Sequencer

| State | Pins that differ from reset | Length |
|---|---|---|
| idle | none (bias_en, ring_en, pump_en, fix4 low, clr and div_rst high, sel 00) | two edges after the release of reset |
| bias | bias_en, sel 11 (V_mid) | 50 cycles (1 us) |
| search settle | bias_en, ring_en, fix4, sel 11 | 60 cycles (1.2 us) |
| search count | as above, band trial | four counts of 32 cycles, 38 cycles each with the hand-over |
| neighbour count | as above | one count |
| low settle, low count | sel 01 (V_lo) | 25 cycles, then 192 |
| high settle, high count | sel 10 (V_hi) | 25 cycles, then 192 |
| overdrive | fix4 low, sel at the tap counted first | 28 cycles, only on a release from V_mid |
| trim | fix4 low, sel at the release tap while the division runs | 35 cycles after the overdrive, else the division's 17 |
| closed | pump_en, clr and div_rst low, sel 00 | until lost, a new N or standby |
| standby | ring_en, pump_en low, clr and div_rst high | until standby is cleared |
| wake | ring_en | 5 cycles |
| no band | ring_en, loop open | until start or a new N |

calforce forces V_mid from the first bias edge, so vf and C1 charge from 0 V while the bias settles. The calforce
block deck shows that the buffer drives as soon as the bias cell has started, with the taps overshooting to at most
1.60 V for about 0.1 us at ff (note on calforce, section "Settling from power-up"). ring_en rises only after bias_en
has been high for 1 us, because the ring does not start when it is enabled as the supply comes up (review row L5).

A write of N during the bias wait is taken without a restart, so N can be set before the search begins. Start reruns
the whole sequence from the bias wait with the bias left on. Lost and an accepted write of N go back to the search
settle state, which opens the loop and forces V_mid again, so the search never runs from wherever vf was left (row
F1). A standby request made during calibration is taken at the end of the trim.

## Cold-lock budget

Cold lock runs from the release of reset until the lock flag is set and the phase error at the detector has stayed
under 50 ps from then on. The cold-lock cases watch the plant's phase error for 2 us after the flag. Cycles are of
the 50 MHz reference, and the hand-over of each count is the two flops each way of the count's clock-domain crossing.
The settling criteria were sized against the plant with calforce as measured at ss, 125 C, 1.71 V, its slowest
corner, and are now checked against calforce as the model bench measures it at each corner.

| Step | Cycles | Reason |
|---|---|---|
| release of reset | 2.5 | two flops, then the first bias edge |
| bias wait, V_mid forced | 50 | the bias settles before ring_en (L5) |
| search settle | 60 | from 0 V, vf within half a count of the first trial (band 8 over 32 cycles) when it starts; the ss plant leaves 13.2 mV against 21.7 mV |
| band search, four trials and the neighbour | 190 | 32-cycle windows (R2) and 6 cycles of hand-over each |
| first tap, settle and count | 223 | 25 cycles for vf to follow the tap step, 192 counted (F3), 6 of hand-over |
| second tap, settle and count | 223 | as the first |
| release from the end tap | 17 | the trim division |
| or overdrive and return to V_mid | 63 | C1 within 10 mV of vf at closure at every corner (L3), 5.2 mV at worst on the ff plant |
| lock detector | 130 | two baseline edges and four windows of 32 cycles |
| total, release from the end tap | 896 (17.92 us) | |
| total, release from V_mid | 942 (18.84 us) | against the specification's 20 us |

The cases read status every 0.1 us, so they report 17.94 to 18.00 us and 18.90 us. The loop acquires within the
first window in every cold-lock case run, and its phase error is under 50 ps before the flag rises at every corner
(section "Cold lock at the corners"), so the lock time is set by the sequence.

calforce has no drive of its own for C1 yet (review row L3), so the filter settles through R, and the search settle,
the tap settle and the return above are the logic's side of that finding. With C1 forced as well, the search settle
and the return could shrink towards the lumped figures of the calforce note.

## Band search

The search is binary over the four band bits with vf held at V_mid. A trial bit stays set while the band counts no
more than 8N over 32 reference cycles. After four trials the bands B and B + 1 bracket 8N, and the last trial counted
one of them. The other is counted next and the band whose count is nearer 8N is kept (review row R2), the last trial
on a tie. When the kept band is 0 or 15 and its count is more than 8N/16 from 8N, no_band is set and the loop stays
open. Each count starts a reference cycle after the band pin moves.

The first trial decides the top band bit, so it must not count while vf is still rising from 0 V at power-up, or
falling from the window top after a restart of a railed loop (review rows P3 and F1). The search settle is sized so
that vf is within half a count of band 8's count at V_mid when that trial starts, both from 0 V after the bias wait
and from the ceiling after a restart.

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
plant band 11 at N = 16 now has delta = 50.9 counts between V_lo = 1.1726 V and V_hi = 1.3544 V over the 192-cycle
window, and G = 83 gives code 18 there, where the logic sets 19 from its whole counts (run `dev/lpf_logic`).

The two taps are counted in either order. When the kept band counts more than 8N at V_mid the loop will lock below
V_mid, so V_hi is counted first and V_lo last, otherwise V_lo first. The delta is the same either way.

calforce moves vf to a new tap within tens of ns, but C1 follows through R, and while it does the buffer's output
resistance leaves vf short of the tap by about a tenth of C1's remaining error. Both counts therefore read towards
where vf came from, and delta reads low. In a scratch run of the plant alone with the logic's tap timing (band 11,
not kept as a test) the mean error over a count was 1.0 and 2.0 mV at tt and 1.6 and 3.2 mV at ss, so delta read
1.6 % low at tt, 2.1 % at ss and 1.2 % at ff, and the trim sets Icp that much high. This term is not in the trim
budget of the architecture yet. That run had the earlier plant, whose calforce drive was fitted at ss and used at
every corner, on the 20 kOhm, 0.9 pF filter. The plant now takes the drive measured at its own corner, and settles
vf from 0 V 9 to 16 % later than calforce's run (note on calforce, section "Settling from power-up").

## Release tap

The loop is released from the tap nearest its lock point, so C1 starts close to where the loop will settle. After the
second count the lock point's count over 192 cycles (48N) is compared with the point halfway between V_mid and the
tap just counted, taken as (first + 3 second) / 4 from the two counts:

- lock point beyond the halfway point: the loop is released at once from the tap just counted, where C1 has had
  the whole count to settle, and the trim state only waits for the division;
- otherwise: the tap counted first is forced for 28 cycles, which pulls C1 past most of the half step, then V_mid for
  35 cycles while the division runs, and the loop is released from V_mid.

The overdrive and return were sized on the plant's forced time constant C1 (R + R_out), 0.55 us at ff to 0.96 us at
ss, so the overshoot at ff and the shortfall at ss are alike (5.2 and 5.0 mV). The release tap matters at ss, where
adjacent bands are 10 to 12 % apart and the lock point can sit 190 mV from V_mid. With every release from V_mid,
cold_lock_n16 on the ss plant kept band 13, whose lock point is 175 mV above V_mid, and the loop was still 127 ppm off
800 MHz when the lock flag rose 2.6 us after closure. In a scratch run of the plant alone (band 13, code 18, not kept
as a test) the same loop came within 100 ppm 0.72 us after closure from V_hi and 2.92 us after closure from V_mid.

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
- Reset is asserted asynchronously in every domain. In the ref_clk domain its release reaches the sequencer through
  two flops, and every other flop holds its reset value until the sequencer leaves idle. Its release needs no
  synchroniser in the meas_clk and div_clk domains because reset holds ring_en low and div_rst high, so neither clock
  runs as it ends.

## Plant

`model/plant.py` closes the loops in discrete time, one reference period a call with 16 sub-steps. Every value in it
comes from a fit file of the model bench and, for the logic bench, from the tuning sweep, so no filter, pump or
calforce value is typed into the generator (`model/fit_plant.py`).

| Part | Plant | Source in the fits |
|---|---|---|
| ring | one parabola a band through its curve, frequency from vf through the attenuator's gain and pole | curves and search, `atten_gain`, `pole_hz` |
| filter | R and C1 in series, with the whole vf node beside them | `r_ohm`, `c1_f`, `c_vf_f` |
| pump | (fixed + code) units of the mean unit, up and down equal, held inside the window | `pump` |
| calforce | drives vf alone from its tap through its output resistance, current held to its limit, from its start delay after bias_en | `calforce_output_ohm`, `calforce_current_a`, `calforce_start_s` |
| standby | constant leakage out of the filter | `leakage_a` |
| ring start | from ring_en to the first edge, the longest over N | `ring_start_s` |
| divider restart | the first divided edge after a release comes N ring periods plus the restart error after it; the error falls from the greatest to the least measured as the release comes later in the ring's cycle | `restart_error_s` |
| divided clock | every divided edge reaches the detector and the div_clk pin its delay after the ring's edge | `divider_delay_s` |

The tri-state detector compares each reference edge with the divided edge as it reaches the detector, and the pump
drives its pulses into the filter. The filter and the pole are solved exactly between edges. meas_clk is the ring over
4 while fix4 is high. Every comparison is kept, so the cases can read the phase error at the detector.

`make plant` writes `tests/cases/plant_tt.json` from `tests/cases/tuning_tt.csv`, the tt sweep of the tuning bench on
the schematic over the whole window, and takes every other part from `tests/cases/model_fits_tt.json`, the model
bench's fits at tt. The file names both sources in its first lines. Cases that need another process scale the curves
about V_mid, in frequency or in gain. The model bench builds a plant of the same format from its own fits at each
corner (`python3 -m model.fit_plant --fits`) and runs the two cold-lock cases against it. There a band that the
bench did not sweep takes the shape of the nearest swept band, scaled to its own frequency at V_mid.

## Results

Run: `signoff sim signoff/ankiro.toml logic --out build/dev/logic` on the working tree of this note, with G = 83.
Every figure is from the RTL in Icarus 13 around the plant of `tests/cases/plant_tt.json`, a model with the
schematic's tuning sweep at tt and every other part from the model bench's tt fits (run `dev/model_tt` below). No
netlist or layout is involved. Cold-lock times run from the release of reset. The bench took 12.7 CPU s.

| Case | What it checks | Result |
|---|---|---|
| cold_lock_n12 | lock with no start write and N written in the bias wait, band within two counts of the best at V_mid, code within two of the plant's, 600 MHz within 100 ppm, vf within half a band step of V_mid, V_mid forced from the first bias edge, ring_en 1 us after bias_en, vf within half a count at the first trial, C1 within 10 mV of vf at closure, closure on one edge, phase error under 50 ps from the lock time on for 2 us after the flag | pass, 17.94 us (flag 17.94 us, phase error under 50 ps from 16.69 us, 0.3 ps at most in the last 1 us), band 7, code 18 (plant 18), vf 5.0 mV short at the first trial (half a count 13.2 mV), C1 0.1 mV from vf |
| cold_lock_n16 | the same at N = 16 with no register write | pass, 18.00 us (flag 18.00 us, phase error under 50 ps from 15.57 us), band 11, code 18 (plant 18), C1 0.1 mV from vf |
| nearer_neighbour | curves scaled so band 11 counts 8N + 1 at V_mid and the binary search ends on band 10 | pass, band 11 kept, 18.90 us |
| no_band | curves at 0.6, band 15 at V_mid 18 % short of 800 MHz | pass, no_band, band 15, loop open |
| count_difference_15 | N = 12, the kept band's gain scaled to a count difference of 15.0 with each count at a fraction of 0.95; the code must follow the counts read, with cal_fail clear and lock at 600 MHz | pass, 14 read (vf short of each tap while it counts), quotient 71 and code 63, the top of the range without cal_fail, lock flag 18.84 us |
| calibration_fails | gain at 0.15 (delta 8 counts) and at 6 (delta 302 counts) | pass, cal_fail with code 63 and with code 0 |
| lost_after_n_write | band 9 held by the override, topping out at 797 MHz; N from 15 to 16 | pass, lock shown 13.8 us and lost 21.4 us after the write, search rerun from vf at the ceiling, relock in band 10 |
| standby_and_relock | 20 us of standby with 8 nA of leakage | pass, 4.91 mV droop, first comparison on the edge after the release with 0.78 ns error (the restart error), lock flag again 2.74 us after exit |
| reset_during_search | reset while the search counts: reset pins at once and for two edges after the release, then the sequence again by itself | pass, N back to 16, lock at N = 14 in band 9 |
| start_write_restarts | a start write on a locked loop | pass, bias kept on, ring_en off for the bias wait, lock again |
| search_after_restart | vf and C1 set to the ceiling on a locked loop, then N = 15 written | pass, first trial 1.21 us after the write with vf 4.5 mV from V_mid (half a count 13.2 mV), lock in band 10 |
| release_from_nearest_tap | lock point of band 11 at +0.8, +0.3, -0.3 and -0.8 of a tap step from V_mid | pass, sel after the search 01 10 00, 01 10 01 11 00, 10 01 10 11 00 and 10 01 00, C1 within 3.8 mV of vf at closure, 18.00 and 18.90 us |
| n_out_of_range | N = 17, 11, 0, 31 and 255 on a locked loop, then 15 | pass, all refused with bad_n and no pin moved, 15 accepted and searched |
| div_delay_sweep | div_clk from 3 ns before to 3 ns after the rising reference edge and onto the falling edge, 30 ps rms jitter, six windows each | pass, lock held and lost clear at all 14 points |
| reset test (`tests/logic/reset_tb.sv`) | every output bit at every reference edge after a reset from unknown contents, through a sequence started by the reset alone, a reset in the search and standby | 15 of 29 bits unknown before reset, none after, ring_en never early |

The bench printed `failures = 0` and `unknown_outputs = 0`. With the plant of the earlier generator (20 kOhm,
0.9 pF, calforce of ss, no restart error and 0.3 ns of divider delay) and G = 79 it had given 17.94 and 18.00 us for
the two cold-lock cases on the working tree based on commit 1486fa2. With the planted farther-neighbour search
(`tests/faults/band_search_farther.patch`, applied to a scratch copy of that tree and run there with `tclsh
bench/logic.tcl`) it printed `failures = 9`: cold_lock_n16, nearer_neighbour, no_band, standby_and_relock,
start_write_restarts, search_after_restart, release_from_nearest_tap, n_out_of_range and the sweep failed. On the tree
of this note, applied the same way, it printed `failures = 6`: nearer_neighbour, no_band, count_difference_15,
reset_during_search, search_after_restart and release_from_nearest_tap failed. The cold-lock cases pass with it,
because the bands it keeps (7 at N = 12 and 10 at N = 16) lie within two counts of the best at V_mid, which those
cases accept.

## Cold lock at the corners

The model bench makes a plant from its own fits at each corner, calforce's drive included, and runs cold_lock_n12
and cold_lock_n16 against it (runs `signoff sim signoff/ankiro.toml model --corner C --out build/dev/model_C`, on the
working tree of this note). Figures are from the RTL in Icarus 13 around the model fitted to schematic block runs.

| Corner | N | Cold lock | Lock flag | Phase error under 50 ps from | Phase error at the end | Band, code (plant) | C1 at closure |
|---|---|---|---|---|---|---|---|
| tt | 12 | 17.94 us | 17.94 us | 16.83 us | 0.4 ps | 7, 18 (18) | 0.1 mV |
| tt | 16 | 18.00 us | 18.00 us | 15.61 us | 0.0 ps | 11, 18 (18) | 0.1 mV |
| ss | 12 | 18.84 us | 18.84 us | 17.79 us | 2.5 ps | 10, 17 (17) | 3.3 mV |
| ss | 16 | 18.90 us | 18.90 us | 18.45 us | 5.6 ps | 13, 18 (17) | -3.3 mV |
| ff | 12 | 18.84 us | 18.84 us | 17.53 us | 0.0 ps | 0, 19 (18) | -6.0 mV |
| ff | 16 | 18.90 us | 18.90 us | 17.59 us | 0.0 ps | 6, 19 (19) | -6.0 mV |

At every corner the phase error settles before the lock flag, so cold lock is set by the sequence, 18.00 us at tt
and 18.90 us at ss and ff against the specification's 20 us. The largest error over the last microsecond is the
static error of the plant, set by the standby leakage that it also draws in lock. The ss and ff fits of
`tests/cases` predate the divider's reset, with restart errors of -15 to -3.5 ns. With them and calforce's drive of
this tree (scratch plants, `build/dev/logic_cold_C`), both cold-lock cases passed at ss and ff but the lock flag came
one window later, at 19.54 and 19.50 us. Those fits put the first comparison after closure 3.5 to 15 ns from lock.

Not covered here: metastability (Icarus resolves a capture to the old or the new value), a loop that never locks (it
stays closed with lock low and nothing restarts it), the crossings of the specification's ranges, and the OpenROAD
flow.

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
