# Closing the loop

## Loop bench

The `loop` bench (`bench/loop.tcl`) runs the whole PLL on transistors at N = 16, every cell from its schematic,
from a preset close to lock with a 1 ns phase error, and compares the response with the phase-domain model fitted at
the same corner. Each run does the following.

1. **Band.** The filter window comes from the attenuator (`oscillator::window`). One tuning run at the middle of
   the window counts every band, and the band nearest 800 MHz is kept.
2. **Control voltage.** That band alone is counted at five points across the window, and a cubic through them gives
   the vf for 800 MHz and the local gain there (`measure::curve_point`).
3. **Start run.** The whole loop runs for 160 ns from that vf with the phase detector's clear held, so the pump is
   idle. Phase 0 is counted over its last 60 ns, and vf is corrected by the local gain. The same run gives the
   divider edges from reset and the reference buffer's delay.
4. **Model.** The pump, filter, attenuator and phase detector are fitted by the model bench's own block runs
   (`bench/lib/model.tcl`) at the corrected vf, with the code of the run (icp 17, the trim's code at tt for N = 16
   since the filter was resized, icp 26 before) and the local gain above. Three
   further block runs give what the loop adds to those cells (see "Model against transistors"): the capacitance on
   vf with every cell attached, which replaces the filter cell's C2, the ring's lag from vc to the frequency of
   phase 0, and the divider's delay from phase 0 to the divided clock. The fitted loop of `model/transient.py` gives
   the time that a 1 ns step needs to come within 5 ps of its static error, which the pump's up and down mismatch
   sets.
5. **Main run.** The clear falls just before the first divider edge after 120 ns and lets one reference edge through
   1 ns ahead of it. The run lasts the model's settling time plus the 10 reference cycles of the figures.
6. **Figures.** Over the last 10 reference cycles: the peak-to-peak phase error, the frequency error over ten whole
   reference periods between divider edges, the mean phase error with its sign, the supply power and the mean vf.
7. **Model against transistors.** The model is started from the transistors' first phase error and from the
   frequency of phase 0, counted in the main run from 100 ns to the clear, and every divider edge of the run is
   compared with it. step_error_pct is the largest difference as a percentage of the step.

`make loop-long` runs the same bench for a whole 3 us at every corner, outside CI.

All decks use trap, reltol 3e-3, a 20 ps maximum step and `.option rshunt=1e12` (see "Fast corner" below). The bench
stops with an error, rather than print a figure, when a count is not clean, vf does not start at its initial
condition, a window holds the wrong number of edges, an edge slips a reference period, the ring's step response is
no first-order lag (a residual over 2 % of its departure), vf reads as more than a plain capacitance, or the model
cannot settle.

| Figure | Meaning |
|---|---|
| lock_wander_ps | peak-to-peak phase error of the last 10 divider edges |
| f_error_ppm, f_error_signed_ppm | output against 16 times the reference over ten whole reference periods, positive fast |
| static_phase_error_ps, static_phase_error_signed_ps | mean phase error of the last 10 divider edges, positive where the divider lags |
| power_mw | supply power over the last 10 reference cycles |
| step_error_pct | largest difference between the model's and the transistors' phase errors, in percent of the step |
| preset_offset_mv | preset vf less the mean vf in lock |
| kvco_lock_mhz_per_v, model_settling_ns, run_ns | local gain, the model's settling time and the length of the main run |
| loop_cpu_s, preset_cpu_s, model_cpu_s | CPU of the main run, of the tuning and start runs, and of the model's block runs |

## Clean counts in the tuning runs

After ring_en rises, the replica loop moves vbn for a while, and the ring's period follows. In development runs of
the oscillator path (schematic, band for 800 MHz) the period came within 0.03 % of its final value about 30 ns after
ring_en at tt, 25 ns at ff and 80 ns at ss, and a count from 5 ns read 1.5 to 2 % fast. The tuning runs used to count
from 5 ns, which is why the preset was about 1.5 % fast and the loop first had to pull vf 60 to 70 mV.

`oscillator::sweep` now starts the ring once for each control voltage, counts from 100 ns, counts the first band
twice in a row (the two counts must agree within 0.1 %) and then steps through the other bands, 24 ns each after a
10 ns guard. Each count must hold at least five edges, none missing at either end, with a period spread under 1 %, so
a dropped edge or an unstable ring stops the run. The counts are 24 ns long because band 0 at the slow corner's
window floor runs at 286 MHz, where a 16 ns count held four edges. The guard is 10 ns because the period takes that
long to settle when all four bank bits change (band 7 to 8) at -40 C and 1.71 V. With a 4 ns guard the first count
in band 8 spread by 1.3 % at tt (run tuning (a) below), and in a development run of the tuning bench at ss, -40 C,
1.71 V the period was still 0.4 % short 8 ns after the change and within 0.05 % after 10 ns. A band entered during a run reads up to 0.1 % apart from the same
band set at time zero, because the floating node of each open bank switch keeps the charge of the moment it opened
(0.08 % at tt in band 11). The loop's band is set at time zero, so every count that the preset uses comes from a run
that starts in its band.

The two counts of the first band tell a count taken while the bias still moves (1.5 to 2 % fast) from the slow
tail of the ring's own swing. That tail was found at ff, -40 C, 1.89 V in band 0 at the window floor (vf 1.039 V),
where a bound of 0.02 % stopped the tuning bench with two counts 0.027 % apart. A development run of the oscillator
path there (schematic, 1 us, vbp, vbn, vref, vc, the bias and the phase buffer nodes saved) showed the following.

- vbp, vbn, vref, vc and the bias cell's outputs are flat within 10 uV from 24 ns on, so the bias has settled.
- The ring's differential swing (p0 less n0) sinks from 94 mV peak to peak at 8 ns to 42 mV at 56 ns, 25 mV at
  200 ns and 14 mV at 920 ns, roughly as one over the square root of time. That is how the swing of a ring whose
  loop gain at the balance point is close to one decays. Its frequency rises meanwhile toward its small-signal
  value: 578.8 MHz counted from 40 ns, 579.7 MHz from 104 ns, 580.4 MHz from 980 ns.
- At vf 1.340 V in the same band the swing settles at 66 mV within 50 ns and the frequency is flat within 0.01 %
  from 40 ns.

So the tail belongs to the ring, not to its bias, and a count from 100 ns stands within 0.16 % (under 1 MHz) of the
ring's frequency after a microsecond. The bound is 0.1 %, three times the tail between two counts and a fifteenth of
the error of a count taken before the bias settles. The same margin is missing at the crossing ff, -40 C, 1.71 V.
There phase 0 in band 0 at the window floor (vf 1.041 V) runs at about 550 MHz until 100 ns and then stops, bands 1
to 12 at that voltage give no edge either and phase 0 runs again from band 13, so the tuning bench stops with "2
rising edges between 100 and 116 ns" (run tuning (a) at ff, -40 C, 1.71 V below). A development run of the
oscillator path there (schematic, 200 ns) shows that the ring itself stops: its differential swing falls by a third
every 12 ns, from 56 mV at 8 ns to 2 mV at 95 ns and 0.1 mV at 190 ns, with the bias flat, so its loop gain at the
balance point is below one. Both runs used the ring before its band plan for the fast corner, which raised the stage
gain at ff and makes the ring run in every band at that crossing (ring notes, "Band plan at the fast corner").

The preset now agrees with the locked loop within 0.11 mV at tt and ff and 1.5 mV at ss (table below), where the
ring keeps drifting while the loop runs (see "Model against transistors"). The tuning bench takes its
kvco_800_mhz_per_v the same way, from a cubic through five points in the band, at the point that gives 800 MHz.

## Results

Schematic, every cell on transistors, N = 16, `signoff sim signoff/ankiro.toml loop --corner C`. The ring and the
phase buffer were being reworked between these runs, so the band and the gain differ from run to run. Every run below used
the first filter (20 kOhm, 32 pF, 0.9 pF) at icp 26. The bench has not been run on the resized filter at icp 17.

| Run | Corner | Band, vf | Kvco (MHz/V) | Length (ns) | Wander (ps) | Frequency error (ppm) | Static phase error (ps) | Power (mW) | Step error (%) | Preset offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| loop (1) | tt | 10, 1.3155 V | 252.1 | 2331 | 1.56 | -8.8 | -6.9 | 6.34 | 16.2 | 0.11 |
| loop | tt | 11, 1.2221 V | 296.9 | 2346 | 1.59 | -8.9 | +6.4 | 6.32 | 19.0 | 0.05 |
| loop | ss | 14, 0.9709 V | 194.5 | 2966 | 1.43 | -8.0 | +16.2 | 5.73 | 23.0 (missed) | 1.54 |
| loop (1) | ff | 4, 1.3709 V | 280.5 | 1907 | 1.42 | -7.9 | -13.4 | 7.30 | 12.5 | -0.04 |
| loop | ff | 5, 1.3275 V | 342.6 | 1929 | 2.96 | -16.6 | -6.2 | 7.55 | 14.9 | 0.03 |
| loop-long | tt | 11, 1.2221 V | 296.9 | 3000 | 0.56 | -3.1 | +10.1 | 6.32 | 19.0 | 0.05 |
| loop-long | ss | 14, 0.9709 V | 194.5 | 3000 | 1.40 | -7.9 | +16.3 | 5.73 | 23.1 (missed) | 1.55 |
| loop (2) | tt | 11, 1.2221 V | 296.8 | 2346 | 1.63 | -9.1 | +6.2 | 6.32 | 7.5 | 0.05 |
| loop (2) | ss | 14, 0.9709 V | 194.5 | 2966 | 1.44 | -8.0 | +16.1 | 5.73 | 9.0 | 1.54 |
| loop (2) | ff | 5, 1.3275 V | 342.8 | 1949 | 2.96 | -16.6 | -6.2 | 7.55 | 6.4 | 0.03 |
| loop (3) | ss | 13, 1.1277 V | 234.8 | 2826 | 1.30 | -7.4 | +2.8 | 5.89 | 8.0 | 0.39 |

Limits (the specification's): wander at most 20 ps, frequency error at most 100 ppm, power at most 14 mW (tt),
step error at most 20 %, static phase error at most 100 ps (stretch). The frequency error and the static phase error
carry their sign here, and the bench prints their size for the rows.

(1) An earlier version of the bench, which took the correction of step 3 from a run of the oscillator path alone
at the estimate and judged settling against zero. Between these runs and the later ones the ring netlist changed,
which moved the band for 800 MHz.

(2) The bench as described above. The rows marked loop and loop-long come from the version before it, whose model
had the filter cell's C2, no ring lag and no divider delay, started from the preset's vf against the locked vf,
and whose tuning counts were 16 ns long after a 4 ns guard. loop-long has no figures at ff: that run ended before
its main run finished and was not repeated.

(3) The bench as described above, on the ring after its band plan for the fast corner (ring notes, "Band plan at
the fast corner"). Its model had 1.450 pF on vf, a ring lag of 13.54 ns and a divider delay of 0.89 ns. Every other
loop run here used the ring before that change.

CPU seconds of each run, with the CPU time of the main run for each simulated ns. Other jobs shared the machine's
eight cores with every run, which moves these figures by up to about a third.

| Run | Corner | Main run | Tuning and start runs | Model block runs | Whole bench | Main run a ns |
|---|---|---|---|---|---|---|
| loop (1) | tt | 1248 | 470 | 20 | 1738 | 0.54 |
| loop | tt | 1720 | 394 | 16 | 2131 | 0.73 |
| loop | ss | 1675 | 324 | 16 | 2015 | 0.56 |
| loop (1) | ff | 1108 | 529 | 20 | 1657 | 0.58 |
| loop | ff | 1450 | 437 | 16 | 1903 | 0.75 |
| loop-long | tt | 1745 | 342 | 14 | 2101 | 0.58 |
| loop-long | ss | 2081 | 373 | 15 | 2469 | 0.69 |
| loop (2) | tt | 1543 | 442 | 85 | 2070 | 0.66 |
| loop (2) | ss | 1715 | 342 | 74 | 2130 | 0.58 |
| loop (2) | ff | 1651 | 570 | 123 | 2344 | 0.85 |
| loop (3) | ss | 2085 | 525 | 94 | 2705 | 0.74 |

Every main run is under the 30 CPU minutes a corner beyond which the specification asks for the two-run form, so
the bench has one form at every corner. The whole bench is not: the tuning and start runs add five to ten minutes
and the model's block runs one to two, which leaves the longest whole bench, 2705 s at ss (loop (3)), at 60 % of
the 75 minutes of its entry in `signoff/ankiro.toml`. The first whole-loop runs of 3 us with a 25 ps step took 1150 s at tt and 1247 s at ss, and more than 3240 s at ff
without finishing (below).

The tuning bench, `signoff sim signoff/ankiro.toml tuning --corner C`, runs the corner and its two crossings at
1.71 V (-40 and 125 C), one after the other here. Schematic, the bench as described under "Clean counts in the tuning
runs". Limits (the specification's): f_min at most 600 MHz, f_max at least 800 MHz, overlap at least 20 %.

| Run | Corner | f_min (MHz) | f_max (MHz) | Overlap (%) | 800 MHz | Kvco at 800 MHz (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tuning (b) | tt, 27 C, 1.80 V | 384.3 | 1332.2 | 46.58 | band 10, 1.3799 V | 303.8 | 767 |
| tuning (b) | tt, -40 C, 1.71 V | 384.9 | 1287.2 | 37.88 | band 11, 1.2546 V | 380.5 | 733 |
| tuning (b) | tt, 125 C, 1.71 V | 363.3 | 1212.1 | 36.62 | band 11, 1.2504 V | 229.3 | 675 |
| tuning (b) | ss, -40 C, 1.71 V | 306.7 | 1135.0 | 28.12 | band 13, 1.2212 V | 382.1 | 751 |
| tuning | ss, 125 C, 1.71 V | 285.9 | 1022.2 | 29.24 | band 13, 1.3519 V | 253.0 | 524 |
| tuning | ss, -40 C, 1.71 V | 308.0 | 1084.1 | 29.25 | band 13, 1.3113 V | 422.2 | 567 |
| tuning | ff, -40 C, 1.89 V | 579.3 | 1670.0 | 64.54 | band 5, 1.3283 V | 342.8 | 773 |
| tuning | ff, -40 C, 1.71 V | stops: band 0 at 1.0409 V gives 2 edges | | | | | |
| tuning | ff, 125 C, 1.71 V | 512.2 | 1345.0 | 43.28 | band 8, 1.1910 V | 194.9 | 648 |
| tuning (a) | ff, -40 C, 1.89 V | 579.2 | 1670.0 | 64.51 | band 5, 1.3283 V | 342.6 | 569 |
| tuning (a) | ff, -40 C, 1.71 V | stops: band 0 at 1.0409 V gives 2 edges | | | | | |
| tuning (a) | ff, 125 C, 1.71 V | 512.2 | 1344.6 | 43.26 | band 8, 1.1911 V | 194.8 | 469 |
| tuning (a) | tt, 27 C, 1.80 V | 396.5 | 1286.2 | 47.80 | band 11, 1.2227 V | 296.9 | 466 |
| tuning (a) | tt, -40 C, 1.71 V | stops: band 8 at 1.2679 V spreads by 1.3 % | | | | | |
| tuning (a) | tt, 125 C, 1.71 V | 371.2 | 1153.7 | 36.98 | band 12, 1.0823 V | 212.1 | 414 |

(a) The same bench with 16 ns counts after a 4 ns guard. The 10 ns guard and 24 ns counts cost about 35 % more CPU
(773 s against 569 s at ff), which leaves the slowest corner at under half of the bench's 30 minutes. The ss crossing
at 125 C repeats the corner itself.

(b) On the ring after its band plan for the fast corner (ring notes, "Band plan at the fast corner"), whose sweep
at ss and tt, -40 C, 1.71 V had stopped on the short guard. Every other run in this note used the ring before that
change. The ss crossing alone was run at ss (`--corner ss --at temp=-40`).

## Model against transistors

With the model as the model bench fits it (pump, filter cell, attenuator and detector, each alone) the runs marked
loop in the table above stayed within 12.5 to 19 % of the step at tt and ff and missed the specification's 20 % at
ss with 23 %. At every corner the largest difference fell in the first five reference cycles. The transistors' first
correction was about a third of the model's (43 ps against 138 ps at tt, 15 ps against 79 ps at ss), and from there
they followed the model about one reference cycle late. The waveforms of that ss run (vf, vc and phase 0) showed
three causes.

- In the first pump pulse vf rose by 19.4 mV, where the pump's charge into the filter cell's C2 alone gives 35 mV.
  The other cells on vf add about 0.4 pF to the filter cell's 1.02 pF.
- vc followed vf through the attenuator's pole as the model has it, but phase 0 lagged vc by some 10 ns more. 8 ns
  after the pulse vc had moved by 5.4 mV and phase 0 by 0.4 MHz, a fifth of what the ring's gain from vc gives.
- The model was started 375 ppm fast, from the preset's vf against the locked vf, while phase 0 ran within 1 ppm of
  800 MHz before the step. At ss the loop settles 1.54 mV below the preset because the ring's frequency at a given
  vf still drifts over the microseconds of the run, as the tail in "Clean counts in the tuning runs" does at ff,
  and the loop follows it with vf.

Block runs at the corner now measure what the model lacked, and the loop bench gives it to the model with the
frequency of phase 0 counted before the step as the start. The runs are in `bench/lib/model.tcl`.

| Property | Block run | tt | ss | ff |
|---|---|---|---|---|
| Capacitance on vf at 100 MHz (`model::vf_load`) | AC of vf with the filter, the idle pump at its code, cpamp, calforce released and the attenuator with the ring in standby on vc, checked against 20 MHz | 1.318 pF (filter cell 0.905 pF) | 1.449 pF (filter cell 1.018 pF) | 1.194 pF (filter cell 0.798 pF) |
| Lag from vc to the frequency of phase 0 (`model::ring_lag`, `measure::lag_fit`) | the oscillator path in the loop's band at the loop's vf, vf stepped up 20 mV at 130 ns, every edge of phase 0 in the next 100 ns fitted by vc through a first-order lag | 8.83 ns, 587 MHz/V from vc | 13.12 ns, 364 MHz/V from vc | 5.89 ns, 676 MHz/V from vc |
| Delay from phase 0 to the divided clock (`measure::clocked_delay`) | the same run, through the prescaler and the swallow counter at N = 16 | 0.66 ns | 0.89 ns | 0.52 ns |

Figures from the loop bench runs loop (2) above (schematic). The lag is set by the V-to-I, the mirror and its 1.9 pF
on vbp, the replica loop and the phase buffer together, and the fit left 1.0 ps rms against a departure of about
500 ps in a development block run at ss. `model/transient.py` carries the lag as a fourth state after the Cp2 pole and the divider's
delay as a delay of each divided edge. The model bench's fit file can hold the three as `c_vf_f`, `ring_lag_s` and
`divider_delay_s` (`model/fits.py`), and `model/trajectory.py` uses them where they are given. The model bench now
measures the three at the corner and carries them into its bandwidth, margin and relock (model notes, "Loop
dynamics").

The model alone, run with these values on the transistors' phase errors of the ss run marked loop (development
reading, no fit to that run), gave 20.5 % with the start counted before the step, 14.8 % with the capacitance on vf,
9.1 % with the lag as well and 9.0 % with the divider's delay, and on the tt run marked loop 7.6 % with all of them
against 18.9 %. The loop bench with them gives 7.5 % at tt, 9.0 % at ss and 6.4 % at ff (loop (2), schematic), and 8.0 % at ss
on the later ring (loop (3), schematic), the largest difference now 80 to 160 ns after the step.

One more block run was tried and left out. It measured the charge that the detector and pump put into vf, held by a
source, in cycles with the reference and divider edges together and 1 ns apart (development run at ss). With the
edges together it gave -1.42 fC a cycle, almost all of it a slow current out of vf in the 16 ns after each pulse,
which would set a static phase error of +41 ps, where the transistor loop settles at +16 ps. Over 1 ns pulses up and
down gave 34.3 and 32.8 uA against 35.98 and 35.72 uA held steady. The held node and the ideal edges of that run do
not reproduce the loop's static error, so the model keeps the pump's steady currents. The model's static error
(-4.3 ps at ss) and the transistors' (+16 ps) therefore still differ by about 20 ps, 2 % of the step, over the tail.

## Fast corner

The first loop run at ff, -40 C, 1.89 V (3 us, 25 ps step) had used 54 CPU minutes and was still running. The run's
slowness had two causes, both in the bench.

- **vf did not start at its preset.** While the ring is in standby, phase 0 is high and the prescaler's dynamic
  nodes have no DC path. At -40 C their leakage is too small for the operating point to converge: gmin and source
  stepping fail, and ngspice falls back on its transient operating point, which takes tens of seconds and drops
  every `.ic`. The loop run therefore started with vf at 0.826 V instead of 1.292 V, far below the window, and spent
  the run acquiring frequency. `.option rshunt=1e12` gives those nodes a DC path (under 2 pA), the operating point
  converges by gmin stepping, and the bench now checks that vf starts at its initial condition.
- **The 25 ps step was too coarse for the fast corner's edges.** With vf fixed, 300 ns of the loop still took
  1.07 CPU s a simulated ns at ff against 0.48 at tt. Over the first 40 ns of the loop deck with the clear held, the
  truncation error control at ff rejected 245 of 2265 steps and Newton took 12.4 iterations a step, against 1
  rejected step and 4.9 iterations at tt. A 20 ps limit gave 2 rejected steps, 5.8 iterations a step and half the
  CPU (33 s against 70 s), while it costs tt about 19 % (30 s against 25 s). Every loop deck now uses 20 ps.

The ff bench's main run then took 0.58 to 0.75 CPU s a simulated ns, against 0.54 to 0.73 at tt.

## Failures met

- **Stand-in ring did not start.** The phase integrator had no DC path, so the operating point was singular. The
  integrator current is now switched on just after time zero and a resistor only gives the node a DC path.
- **Initial condition on a source-driven node.** An `.ic` on a ring node that a behavioural source drove directly
  stalled the first time step. The stand-in ring nodes sit behind 1 kOhm and 20 fF, as the transistor ring's do.
- **Window run did not converge.** With the phase buffers in it, the window's DC sweep did not converge. The window
  deck holds the bias and the attenuator alone, which is all the floor depends on.
- **Swapped cells not used.** ngspice keeps the first definition of a subcircuit, so a stand-in ahead of a
  transistor netlist ran in its place. `bench/dev/swap.tcl` cuts the stand-in of every swapped cell out of the file.
- **Operating point at ff.** The benches start the ring from standby (ring_en low at time zero, the ring's kick
  device holding p0 high), so the operating point is well defined. At -40 C the prescaler still needed rshunt (above).
- **Replica loop oscillation.** Before the ring's replica loop was compensated, the ring period swung from 1.14 to
  1.44 ns and the loop at tt wandered by 272 ps (`doc/notes/ring.md`).
- **Reference counted from time zero.** The first reference buffer edges move while its AC coupling settles, so a
  reference frequency taken over the whole run read 49.99935 MHz for an exact 50 MHz source. The frequency error is
  now taken over whole reference periods between divider edges in the last 10 cycles.
- **Preset 1.5 % fast.** Tuning counts from 5 ns after ring_en read the ring before its bias settled (above).
- **Band history in the sweep.** The first stepped sweep counted its first band again at the end as a settling
  check, and that failed by 0.08 %, because of the bank switch charge above. The check now counts the first band
  twice before any band change.
- **Runs stopped from outside.** Four runs (the loop bench at tt twice, the tuning bench at tt and loop-long at
  ss once each) ended when their ngspice was terminated by a signal from outside the bench, with no error of their
  own, and were run again. The bench reports such a run as a failed ngspice run.
- **Model settling against zero.** The model's static error at ss is -4.3 ps (pump up 35.98 uA against down
  35.72 uA over a 594 ps reset pulse), so "under 5 ps" took 4.1 us and the run 4.4 us. Settling is now taken against
  the model's own static error, which gives 2.6 us.
- **Sweep stopped by the ring's own tail.** A bound of 0.02 % on the first band's two counts stopped the tuning
  bench at ff, where the ring's swing still sinks at the window floor. The bound is now 0.1 % (above).
- **Short counts and guards.** With 16 ns counts after a 4 ns guard the sweep stopped at ss in band 0 at the window
  floor (four edges) and at -40 C, 1.71 V in band 8 (period spread). Counts are now 24 ns after a 10 ns guard.
- **Model started fast.** The model took its start from the preset's vf against the locked vf, 375 ppm fast at ss,
  while phase 0 ran at 800 MHz within 1 ppm. It now starts from phase 0 counted before the step.

## Development method

The loop was first closed with behavioural stand-ins of every cell (`bench/dev/stand_ins.spice`), each with the
cell's own ports. `bench/dev/swap.tcl CORNER N CELL ...` runs the loop bench with the named cells on transistors and
the rest behavioural, so cells were swapped in a few at a time. The stand-ins serve N = 16 only, and no sign-off bench
uses them.
