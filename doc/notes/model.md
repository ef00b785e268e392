# Phase-domain model

The model bench (`bench/model.tcl`, run by signoff as bench `model`) fits the loop's parameters to short block runs at
the corner it is given, writes them to `model_fits.json` in the run's folder, and hands that file to the model
(`python3 -m model.figures`). The model computes bandwidth, phase margin and relock for every N from 12 to 16, with
the pump code that the control logic's trim would choose. For cold lock the bench then runs the RTL in Icarus against
a plant built from the same fits. Every block run is on the schematics listed in the bench's `cell` key, so every
figure below is a model figure fitted to schematic runs.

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
| Ring start delay | `start` | from ring_en to the first phase 0 edge, ring from standby at each N's lock point |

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

G = 79, derived in `model/trim.py` from the tt fits of the run below (`tests/cases/model_fits_tt.json`): N = 16 locks
in band 10 at 1.3231 V with 252.8 MHz/V, the taps count 733.29 and 775.59, and the loop sits at 2.437 MHz (the
geometric centre of 1.8 to 3.3 MHz) with 29.96 DAC units, so G = 29.96 x 42.30 / 16 = 79.2.

The rule is applied once, to the committed tt fits, and the rounded value is used everywhere. It is the RTL's
TRIM_GAIN default, the model's `TRIM_GAIN` and the `trim_gain` of the logic bench's plant, which `make plant`
regenerates with the same taps as the model. A test fails when the three differ or when the rule no longer gives
them from the committed fits. G stays fixed at every corner, as it is on the chip.

## Relock

After 100 us of standby vf has moved by leakage x 100 us / (C1 + C2), and C1 and C2 hold the same voltage. The ring
restarts that far from its lock point, which gives a frequency error of that voltage times the local Kvco. The
restart phase error is the ring's measured start delay, from ring_en to the first phase 0 edge at the lock point, as
a divider that lags. The detector starts cleared, as it leaves standby. The model runs the trimmed loop from that
state, the droop taken either way, and relock is the time of the first divided edge after which every phase error
stays under 50 ps. The figure is the worst over N, readings and droop sign.

The start delay is taken uncompensated. The control logic holds the divider for five reference cycles after ring_en
rises, so on the chip the restart error is instead set by where the ring stands when the divider is released, plus
the prescaler's state, which has no reset (case-prescaler-reset). Neither is in the model.

## Cold lock

Cold lock is taken from the control logic itself, not from the loop equations. After the fits the bench converts
`model_fits.json` into the logic bench's plant format (`python3 -m model.fit_plant --fits`, written to `plant.json`
in the run's folder). The plant takes the corner's curves, window, taps, pump, filter, attenuator, leakage and ring
start. The bench then runs the logic bench's cases cold_lock_n12 and cold_lock_n16 against it (`tests/logic/run.py
--plant`), so `ankiro_ctrl` goes through reset, start, band search, Kvco trim, loop closure and lock. The case's own
checks apply (band, code within two of the plant's, frequency within 100 ppm, vf within half a band step of V_mid).
The time runs from the write of start to the first status read that shows lock, and status is read every 0.1 us.
The bench prints `cold_lock_n12_us`, `cold_lock_n16_us` and `cold_lock_us`, the larger of the two. A failed case, a
crashed run or a missing lock time makes the bench fail with no cold-lock figure. The two cases take about 4 s.

Runs: `signoff sim signoff/ankiro.toml model --corner C --out build/dev/coldlock_tt` at tt, `--out build/dev/coldlock`
at ss and `--out build/dev/coldlock_ff` at ff, on the working tree based on commit 6b39706 with G = 79. The calforce
schematic and the oscillator benches were being changed in the same tree, so these runs used them as they stood then.
An earlier tt run of the same bench gave the same times, with code 16 at N = 16. Every figure is from the model, with
the RTL in Icarus 13.

| Corner | N = 12 | N = 16 | cold_lock_us | Limit |
|---|---|---|---|---|
| tt | 17.40 us, band 7, code 15 | 17.40 us, band 11, code 15 | 17.40 | at most 20 |
| ss | 17.40 us, band 11, code 16 | lock flag at 17.40 us, case failed (1) | not given | at most 20 |
| ff | not run (2) | not run (2) | not given | at most 20 |

(1) At ss the search for N = 16 kept band 14 (836.9 MHz at V_mid) and the loop locked at vf = 0.978 V, 189 mV below
V_mid against the 151 mV that the case allows. The model puts the same lock point at 0.976 V, because adjacent
bands are 10 to 12 % apart at ss. The bench failed, as it must.

(2) At ff the bench stopped before the cold-lock step, in the whole-window sweep of band 0, where two counts in a row
differed by 0.027 %.

At tt the search for N = 12 kept band 7, where the model's nearest band is 6. At V_mid band 6 counts 93.5 and band 7
counts 99.0 against 8N = 96, so they are half a count apart in distance and the logic's whole counts put band 7
nearer. Band 7 was not swept, so its plant curve is band 6's scaled to band 7's frequency at V_mid, and its code comes
from that curve. Both lock times equal the logic bench's on its own plant, so the sequence sets the time and not the
band.

The tt run also gave 2.137 to 2.690 MHz, at least 62.1 degrees and a relock of 1.98 us, with codes 15 to 18.
The table below still holds the figures of the earlier runs.

## Figures

All figures are from the model, fitted to schematic block runs. The runs are `signoff sim signoff/ankiro.toml model
--corner C` on the working tree of this note, with the phase buffer and the tuning sweep as they stood then. They
were not made by `make check` on a clean clone.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth over N = 12 to 16 (MHz) | at least 1.8 | 2.212 | not run (1) | not given (2) |
| Greatest bandwidth (MHz) | at most 3.3 | 2.561 | not run (1) | not given (2) |
| Least phase margin (deg) | at least 55 | 62.5 | not run (1) | not given (2) |
| Relock after 100 us of standby (us) | at most 2 | 1.98 | not run (1) | not given (2) |
| Kvco at 800 MHz, local / secant (MHz/V) | | 252.8 / 242.9 | | 279.4 / 276.3 |
| vf locked at 800 MHz (V) | | 1.3231 | | 1.3714 |
| Pump unit, fixed leg (uA) | | 0.999, 8.03 | | 1.001, 8.04 |
| R, C1, C2 | | 19.97 kOhm, 32.08 pF, 0.905 pF | | 16.70 kOhm, 28.34 pF, 0.798 pF |
| Attenuator gain, Cp2 pole | | 0.511, 26.8 MHz | | 0.506, 37.7 MHz |
| Reset pulse (ps) | | 414 | | 311 |
| Standby leakage out of vf (nA), droop in 100 us (mV) | | 0.0015, 0.004 | | 0.0016, 0.005 |
| Same at 125 C and 1.71 V (nA, mV) | | | | -0.091, -0.31 |
| Ring start delay at 800 MHz (ns) | | 6.52 | | 5.27 |
| Tap step (V) | | 0.181 | | 0.153 |
| Bands for N = 12 to 16 | | 5 7 8 9 10 | | 0 0 1 3 4 |
| Pump codes for N = 12 to 16, nominal count | | 22 21 21 22 21 | | N = 12 unlocked |
| CPU of the block runs (s) | | 343 | | 474 |

(1) At ss the bench stops in its band search: the tuning sweep of `bench/lib/oscillator.tcl` finds the periods of
band 4 at V_mid spreading by more than 1 % over its 16 ns count (2.227 to 2.249 ns), and fails the run. The same
bench in a scratch copy with the sweep of the previous commit, which counts from 5 ns and so reads up to about 2 %
fast, gave 2.012 to 2.906 MHz, at least 59.5 degrees and a relock of 2.64 us, which misses the 2 us of the
specification. Those ss figures are indicative only.

(2) At ff N = 12 cannot lock: band 0 runs at 617 MHz at the window floor, so the search would end at band 0 outside
tolerance and set no_band. The bench fails, as it must, and prints what the other N give: N = 13 to 16 from 2.081 to
2.353 MHz with at least 62.8 degrees. The fitted values in this column come from that run's fit file.

The relock figure at tt is almost all restart phase error: 6.0 to 6.9 ns of ring start delay against a droop of a
few microvolts. The slowest case is N = 15 with the most count difference.

With the planted fault of `tests/faults/cp_dac_weight.patch` (bits 4 and 5 of the pump DAC swapped) the tt run of a
patched scratch copy, netlisted with `make netlist`, gave 3.827 to 4.290 MHz and 56.9 degrees. The codes the
trim sets (21 to 23) all use bit 4, so every loop gets 16 units more than its code asks for, and bandwidth_max fails.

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
- The ring start delay at tt grew from about 1.7 ns to 6.5 ns when the phase buffer gained its AC-coupled input
  stage, and relock went from 1.30 us (an earlier run, with G = 89) to 1.98 us. The restart error the model takes is
  uncompensated, so relock now sits at the limit at tt and misses it at ss.
