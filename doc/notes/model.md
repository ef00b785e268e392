# Phase-domain model

The model bench (`bench/model.tcl`, run by signoff as bench `model`) fits the loop's parameters to short block runs at
the corner it is given, writes them to `model_fits.json` in the run's folder, and hands that file to the model
(`python3 -m model.figures`). The model computes bandwidth, phase margin and relock for every N from 12 to 16, with
the pump code that the control logic's trim would choose. For cold lock the bench then runs the RTL in Icarus against
a plant built from the same fits. Every block run is on the schematics listed in the bench's `cell` key, so every
figure below is a model figure fitted to schematic runs.

The bench exits non-zero when a simulation, a fit, the model or the cocotb run fails, or a file it reads is missing or
garbled. Where the circuit rather than the bench falls short, it prints every figure it can give soundly, says in its
log what it left out and why, and exits 0, so signoff fails only the rows concerned. An N for which the model finds no
lock point leaves out bandwidth, margin and relock, since their worst over every N is then unknown, and a cold-lock
case that fails one of its own checks leaves out `cold_lock_us`.

## Loop equations

The loop gain from reference phase around to itself is the one the loop was sized with (`model/loop.py`):

    G(s) = Icp / (2 pi) * Z(s) * 1 / (1 + s / wp) * 2 pi Kvco / s * exp(-s / (2 f_ref)) / N
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

Kvco is the local slope seen from vf at the locked vf, so it holds the attenuator's DC gain, and wp is the Cp2 pole
normalised to unity gain. The exponential is the half-period sampling delay. Bandwidth is the -3 dB frequency of
G / (1 + G) and phase margin is taken where |G| = 1.

Relock and the trajectory for comparison with the transistor loop come from a time-domain model
(`model/transient.py`). Its states are the voltages on C1 and C2, the Cp2 pole's output and the divided phase, which
moves at Kvco x vp / N against the reference. Between detector events the pump current is constant, so the filter is
solved exactly in its modes and each divided edge is found by a root search on the phase. The detector is a tri-state
pair with memory: an edge sets its flip-flop unless it is set already, and once both are set they clear a reset pulse
later with both pump currents flowing, so up and down mismatch gives its static phase error. The filter zero's slow
tail (R x C1 = 0.64 us at tt) is part of the state, not an approximation.

`model.trajectory.fitted_trajectory(fits, n, phase_error, frequency_error, duration)` gives the divided-edge times and
phase errors of the trimmed loop at one corner after a start with a given phase and frequency error, in the loop
bench's sign (positive where the divider lags). `python3 -m model.trajectory FITS CSV` writes the same as
`time_ns,phase_error_ps`.

## Fits

| Quantity | Deck | Conditions |
|---|---|---|
| Filter window | `window` (`oscillator::window`) | bias and atten, DC sweep of vf |
| Tap step V_hi - V_lo | `taps` | bias, cpamp, calforce forcing vf into lpf, operating points at sel 01 and 10 |
| Frequency at V_mid in every band | `search` (`oscillator::sweep`) | the tuning bench's oscillator path and loads |
| Tuning curves of the chosen bands | `curves` (`oscillator::sweep`) | V_lo, V_mid + step / 6 and V_hi, with the search's point at V_mid |
| Whole-window curve | `window_curves` | only for a band that misses N x 50 MHz between the taps |
| Up and down current at codes 0, 1, 2, 4, 8, 16, 32 and 63 | `pump` | bias, cp held up or down, cpamp holding vdum, vf at V_mid |
| R, C1, C2 | `filter` | lpf impedance at 100 Hz, 250 kHz and 100 MHz |
| Attenuator gain and Cp2 pole | `atten` | AC from vf at V_mid to vc, the ring in standby as load |
| Reset pulse | `pfd` | coincident 50 MHz edges through 50 Ohm, pfd driving the pump's steering gates |
| Standby leakage out of vf | `leakage` | pump and calforce released, cpamp on, atten, lpf, vf held at V_mid |
| Ring start delay, divider restart error | `restart.nN` | ring from standby at N's lock point with the phase buffers, prescaler and swallow, reset released by a kit flip-flop (below) |

The local Kvco is the slope of a least-squares parabola through the four curve points nearest the voltage, never a
chord. A point more than 0.5 % off its parabola fails the fit, as does a curve that does not rise. The pump's bit
weights are the currents at each bit alone less the current at code 0, so any code is built from them. The filter
deck fails where C1 + C2 from 250 kHz differs from the 100 Hz capacitance by over 1 %, and the attenuator deck where
the phase at the -3 dB point is more than 10 degrees from a single pole's. At the fast corner the leakage deck also
runs at 125 C and 1.71 V (`leakage_hot_na`, `droop_hot_mv`).

## Trim and G

The trim follows the control logic. The taps are centred on V_mid, the middle of the window, and their step is the
one calforce makes at the corner (its V_hi less its V_lo, the bias unit current through res_high_po, about half a band
step each way). meas_clk, the ring over 4, is counted over 192 reference cycles at each tap, and

    (8 + code) x delta = G x N,    code = floor((G N + floor(delta / 2)) / delta) - 8, saturated to 0..63

which is the logic's rounded division. Each count can read the true count rounded down or up, so the model takes the
least, the nominal and the greatest count difference. For each N the band is the one whose frequency at V_mid is
nearest N x 50 MHz, the loop locks where that band's curve reaches N x 50 MHz, and the loop gain uses the local Kvco
there while the trim saw the secant between the taps. The figures are the worst over N and the three readings.

G = 86, from `centre_trim_gain` in `model/trim.py` on the fits of the model bench at tt, ss and ff
(`tests/cases/model_fits_*.json`, made by `make cases`). G is first scaled until the geometric middle of the least and
greatest trimmed bandwidth over the three corners, every N and the three count readings sits at 2.437 MHz (the
geometric centre of 1.8 to 3.3 MHz), and then the whole value that leaves the most margin to both limits is kept.
With those fits (schematic block runs of the ring as it now stands) G = 86 gives 1.96 to 3.09 MHz: the least at ss,
N = 14, which locks 167 mV under V_mid where the local Kvco is 0.76 of the secant, and the greatest at ss, N = 15.
The earlier G = 79 centred the tt loop at N = 16 alone and left ss N = 14 at 1.77 MHz.

The rule is applied once, to the committed fits, and the value is used everywhere. It is the RTL's TRIM_GAIN
default, the model's `TRIM_GAIN` and the `trim_gain` of the logic bench's plant, which `make plant` regenerates with
the same taps as the model. A test fails when the three differ or when the rule no longer gives them from the
committed fits. G stays fixed at every corner, as it is on the chip.

## Divider restart

On leaving standby the logic raises ring_en on entry to WAKE, holds clr and div_rst for RING_START_CYCLES (5)
reference cycles while the ring starts, and releases both on one reference edge. The detector's clear is still high
on that edge, so it first compares on the next one, 20 ns later. In lock the first divided edge would come N ring
periods after the released edge, so the restart error is the time from the released edge to the first divided edge,
less N ring periods. It is negative where the divider leads.

While div_rst is high the prescaler holds the state two clk edges into the swallow counter's cycle c = 2, and the
swallow counter holds c = 2 with div_clk high (see the prescaler and swallow notes). Two flip-flops in the prescaler
take the release into the ring's domain, and their two edges make up for the two held states, so the divider restarts
as if it had never stopped. The first divided edge comes N ring periods after the last ring edge before the release
is sampled, plus the divider's delay in lock:

    e = L - u,  or  e = L - u + T  where the release comes within d of the next ring edge

where u is the time from the last ring edge to the release, L the delay from a ring edge to div_clk in lock, T the
ring period and d the release flip-flop's clock-to-output delay with the synchronizer's setup time. The error spans
one ring period, from L + d - T to L + d, at every N. The design before this reset (swallow held at c = 0, prescaler
free) led by 4 to 15 ns (runs `model_restart3_tt`, `_ss` and `_ff`).

The bench measures e at every N in deck `restart.nN` (`model::restart`). The tuning bench's oscillator path (bias,
atten, ring, eight phase buffers, prescaler, the prescaler's input copies on phases 1 to 7) runs in the band and at the
vf where the model locks N, with mc from the swallow counter, fix4 low and nsel for N. A kit flip-flop
(sky130_fd_sc_hd__dfrtp_1) with its inverted output on D drives div_rst and toggles on each rising edge of a release
clock, a sine squared by two kit inverters. div_clk and div_rst carry the detector's input cells and the logic's 10 fF
pin. The ring starts from standby at 1 ns. The first release comes at 41 ns, when the ring's period is within about
0.1 % of its final value, and four more follow. The releases are 2N + 10 + 1/5 ring periods apart, and the reset is
set again halfway between them, so the divider runs for N + 5 ring periods after each release, which covers the first
divided edge, and is held as long before the next. Each release falls a fifth of the ring's cycle on from the last. Each release gives one error
(`measure::restart_errors`), with T the ring's mean period up to its divided edge. The bench fails if the releases
leave over 40 % of the ring's cycle unvisited (`measure::release_phases`, `measure::phase_gap`).

The release clock has no corners because a first deck with piecewise-linear release and hold waveforms stopped at
N = 16 on "timestep too small". At 800 MHz every corner of those waveforms lay on the 10 ps grid of the 20 ps time
step, a time point landed within rounding short of a corner (90.75 ns at tt, and 143.5 ns with that corner moved by
50 ps), and ngspice then cut its step to that distance (2.5e-23 s).

The error falls one for one with the release's delay, up to the point where the release comes too late for the edge
that would take it, and then jumps up by T. The least error over the whole cycle therefore lies no more than the
phase to the next release below the least measured, and the greatest no more than the phase back to the release
before above the greatest measured (`measure::restart_extremes`). The fit file holds those two bounds for each N
(`restart_error_s`), with the wake time (`wake_s`, RING_START_CYCLES + 1 reference periods, read from the RTL). The
same runs give the start delay from ring_en to the first phase 0 edge (`ring_start_s`), which the logic bench's plant
takes.

| Corner (run) | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 |
|---|---|---|---|---|---|
| tt (`div_model_tt`) | -1.01 to 0.99 | -0.75 to 1.14 | -0.71 to 1.07 | -0.66 to 1.02 | -0.64 to 0.95 |
| ss (`div_model_ss`) | -0.86 to 1.33 | -0.68 to 1.33 | -0.24 to 1.43 | -0.15 to 1.48 | -0.14 to 1.36 |
| ff (`div_model_ff`) | -1.03 to 0.97 | -0.93 to 0.93 | -0.80 to 0.92 | -0.79 to 0.84 | -0.73 to 0.80 |

The table gives the restart error in ns over the release phase, from the schematic restart decks. The five runs take
a larger share of the bench than before, because the releases are twice as far apart.

With these errors the relock after 100 us of standby takes 1.18 us at tt (N = 13, from +1.14 ns), 1.66 us at ss
(N = 14, from +1.43 ns) and 1.04 us at ff (N = 12, from -1.03 ns), against the specification's 2 us. The runs are
`signoff sim signoff/ankiro.toml model --corner C --out build/dev/div_model_C` on the working tree of this note, and
each figure is from the model fitted to schematic block runs. Bandwidth, margin and cold lock in the same runs are
2.28 to 2.61 MHz, 62.4 degrees and 18.0 us at tt, 1.96 to 3.09 MHz, 58.7 degrees and 18.9 us at ss, and 2.36 to
2.59 MHz, 62.5 degrees and 18.9 us at ff. The block decks took 1242, 1417 and 1564 CPU seconds on a shared machine.

## Relock

After 100 us of standby vf has moved by leakage x 100 us / (C1 + C2), and C1 and C2 hold the same voltage. The ring
restarts that far from its lock point, which gives a frequency error of that voltage times the local Kvco. The phase
error at the first comparison is the restart error, taken at its least and at its greatest for that N. The detector
starts cleared, as it leaves standby. The model runs the trimmed loop from that state, and the loop relocks at the
first divided edge after which every phase error stays under 50 ps. The relock figure is the wake time (0.12 us, from
ring_en to the first comparison) plus that time, and is the worst over N, count readings, droop sign and the two
restart errors.

## Cold lock

Cold lock is taken from the control logic itself, not from the loop equations. After the fits the bench converts
`model_fits.json` into the logic bench's plant format (`python3 -m model.fit_plant --fits`, written to `plant.json`
in the run's folder). The plant takes the corner's curves, window, taps, pump, filter, attenuator, leakage and ring
start. The bench then runs the logic bench's cases cold_lock_n12 and cold_lock_n16 against it (`tests/logic/run.py
--plant`), so `ankiro_ctrl` goes through reset, start, band search, Kvco trim, loop closure and lock. The case's own
checks apply (band, code within two of the plant's, frequency within 100 ppm, vf within half a band step of V_mid).
The time runs from the release of reset to the first status read that shows lock, and status is read every 0.1 us.
The bench prints `cold_lock_n12_us` and `cold_lock_n16_us` for the cases that pass, and `cold_lock_us`, the larger of
the two, only where both pass. A case that fails one of its own checks (an AssertionError in `results.xml`) is
reported with its message and leaves `cold_lock_us` out. A crashed run, a case stopped by any other error, a skipped
case and a missing or garbled result or lock time make the bench fail. The two cases take about 4 s.

## Figures

The runs are `signoff sim signoff/ankiro.toml model --corner C --out build/dev/model_restart3_C`, one for each
corner, on the working tree of this note. The tuning sweep of `bench/lib/oscillator.tcl`, the calforce schematic and
the control logic were being changed in the same tree, so the runs took them as they stood then. Every figure is from
the model, fitted to schematic block runs, with the RTL in Icarus 13 for cold lock.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth over N = 12 to 16 (MHz) | at least 1.8 | 2.137 | 0.391 (1) | 1.830 |
| Greatest bandwidth (MHz) | at most 3.3 | 2.690 | 2.812 | 2.338 |
| Least phase margin (deg) | at least 55 | 62.1 | 50.9 (1) | 62.6 |
| Relock after 100 us of standby (us) | at most 2 | 2.50 | 8.52 (1) | 1.90 |
| Cold lock (us) | at most 20 | 18.90 | 18.00 | not given (2) |
| Slowest relock | | N = 16, from -14.5 ns | N = 12 (1) | N = 16, from -14.8 ns |
| Bands for N = 12 to 16 | | 6 8 9 10 11 | 11 12 12 13 14 | 0 0 2 3 5 |
| Locked vf for N = 12 to 16 (V) | | 1.330 1.226 1.253 1.252 1.230 | 1.040 0.986 1.241 1.164 0.976 | 1.134 1.328 1.315 1.381 1.324 |
| Local Kvco for N = 12 to 16 (MHz/V) | | 236.2 243.0 261.8 280.0 295.3 | 28.8 (1) 158.8 220.2 228.3 191.1 | 231.9 277.8 298.1 318.3 339.1 |
| Pump codes | | 15 to 18 | 15 to 18 | 15 to 18 |
| R, C1, C2 | | 19.97 kOhm, 32.08 pF, 0.905 pF | 23.87 kOhm, 36.04 pF, 1.018 pF | 16.70 kOhm, 28.34 pF, 0.798 pF |
| Droop in 100 us (mV) | | 0.004 | -0.25 | 0.005 |
| Ring start delay at N = 16 (ns) | | 6.57 | 6.72 | 6.61 |
| Block CPU (s) | | 709 | 838 | 786 |

(1) At ss N = 12 locks in band 11 at 1.040 V, below the four points of the curve that the local fit takes there
(1.055, 1.070, 1.167 and 1.205 V). The window floor at 0.875 V is 0.1 mV farther away than 1.205 V, so it is left out.
The parabola's slope outside those points is 28.8 MHz/V, where the chords on either side give about 150 MHz/V. The
loop at N = 12 is therefore not the chip's, and its 0.39 MHz, 50.9 degrees and 8.5 us come from the fit, which is left
as it is here. Without N = 12 the ss run gives 1.72 to 2.81 MHz, at least 59.9 degrees and a relock of 3.22 us
(N = 16). N = 16 and N = 13 lock near the window floor (0.976 and 0.986 V), where the local Kvco is 191 and
159 MHz/V against a secant of 245 and 204 MHz/V, so they fall under the 1.8 MHz of the specification as well.

(2) At ff the case for N = 12 finds no lock within 40 us. Band 0 runs at 653 MHz at V_mid, 8.9 % above 600 MHz and
beyond the logic's end-band tolerance of 8N / 16 counts, so the search sets no_band and leaves the loop open. The
model's lock point for N = 12 is inside the window, in band 0 at 1.134 V. The bench gives every other figure and exits
0, so only cold_lock fails at ff, as it must. The case for N = 16 locks in 18.90 us.

At tt the run fitted every band it swept. The search gives 436 to 1161 MHz at V_mid over bands 0 to 15, and the
curves of bands 6, 8, 9, 10 and 11 rise smoothly across the taps (565.7 to 605.7, 637.4 to 682.8, 679.5 to 727.4,
728.7 to 780.0 and 783.6 to 838.6 MHz from 1.1725 to 1.3542 V).

## Relock tail

With the divider's first reset (swallow at c = 0, prescaler free) the relock missed the specification's 2 us at tt
and ss in the runs named under Figures. Its slow part is the filter
zero (L12 of the review). After the loop's first fast swing the phase error decays with a time constant near
0.8 R C1 (0.53 us at tt and 0.66 us at ss, where R C1 is 0.64 and 0.86 us), so each doubling of the restart error
costs about 0.35 us at tt and 0.45 us at ss. The droop adds under 15 ppm and changes little.

Each attempt below is the fit file of the run named above with one change, through `model.figures.evaluate`. They are
model estimates of designs that were not built.

| Change | tt relock (us) | ss relock, N = 13 to 16 (us) | ff relock (us) | Least margin tt / ss / ff (deg) |
|---|---|---|---|---|
| none | 2.50 | 2.92 to 3.22 | 1.90 | 62.1 / 59.9 / 62.6 |
| swallow reset into state 2 | 2.08 | 2.28 to 2.56 | 1.70 | unchanged |
| and a prescaler reset, e within half a ring period | 1.04 | 0.94 to 1.30 | 1.12 | unchanged |
| no restart error at all | 0.12 | 0.12 | 0.12 | unchanged |
| C1 x 0.7, zero from 0.25 to 0.36 MHz at tt | 1.78 | 2.22 to 2.34 | 1.66 | 58.5 / 43.1 (1) / 56.7 |
| C1 x 0.5 | 1.24 | 1.60 to 1.66 | 1.56 | 53.8 / 36.1 (1), 53.7 without N = 12 / 49.8 |

(1) At N = 12, with the faulty local Kvco of the ss run.

Only the divider's restart removes enough. The swallow's reset state alone leaves tt and ss over 2 us, while with a
prescaler reset as well every corner relocks in 1.3 us or less. Moving the zero up by C1 alone does not do: at 0.7 of
C1 the margin holds but ss stays over 2 us, and at half of C1 ss relocks in time but the margin falls under 55
degrees at every corner.

The reset of both dividers is now in the schematic, and its measured restart errors give a relock of 1.18, 1.66 and
1.04 us at tt, ss and ff (runs `div_model_C`, see Divider restart), close to the estimate in the table.

## Failures met

- The tuning sweep as first reused counted from 5 ns after ring_en, and at tt it read 1.9 % fast against a count
  from 40 ns (band 11, 794.1 against 778.7 MHz at 1.1727 V). That put the 800 MHz lock point 62 mV low. The sweep
  in `bench/lib/oscillator.tcl` now counts after the replica loop has settled, and the bench takes it as it stands.
- The first time-domain model called a matrix exponential for every root-search step and took 38 s for 1000
  reference cycles. Solving the filter in its modes took that to 0.5 s with the same trajectory.
- A phase step of twice the size does not give exactly twice the trajectory, because vf jumps by Icp x R inside
  each pump pulse and moves that cycle's divided edge. The linearity test allows for it.
- At ff the band chosen for N = 12 misses 600 MHz between the taps. The bench sweeps such a band over the whole
  window before it gives up, so a lock point far from V_mid is still found where one exists.
- Relock was first taken from the ring's start delay as a lagging phase error (1.98 us at tt). The divider's own
  restart leads by about twice as much and sets the error, so the restart deck replaced it.
- The first restart decks stepped at a fiftieth of the ring period. At N = 14 (28.6 ps) ngspice stopped with
  "timestep too small" at a corner of the hold source near 149 ns, also with that corner moved by 0.37 or 1.36 ps.
  With corner-free sources it stopped at the end of the run instead. At 20 ps, the step of every other oscillator
  deck, every run passed.
- The whole detector as the load on div_clk and div_rst took a quarter of the restart runs' CPU time, so its two
  input cells stand in for it. Six releases from 50 ns took 480 CPU seconds at ff, and five from 40 ns take 390 s.
