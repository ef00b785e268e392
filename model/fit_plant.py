import argparse
import csv
import json
import math
import pathlib

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from model.fits import BANDS, DIVIDE_RATIOS, FitError, load
from model.trim import TRIM_GAIN

F_REFERENCE = 50e6
PRESCALER = 4                    # meas_clk is the ring over 4 while fix4 is high
KVCO_WINDOW = 192                # reference cycles counted at each calforce tap
NOMINAL_N = 16

# FILTER AND ATTENUATOR
R_OHM = 20e3
C1_F = 32e-12
C2_F = 0.9e-12
ATTENUATION = 2.0
POLE_HZ = 26.7e6                 # Cp2 pole, attenuator bench at tt

# FILTER WINDOW AND CALFORCE
WINDOW_FLOOR_V = 0.977
WINDOW_CEILING_V = 1.550
LEAKAGE_A = 0.1e-9               # pump leakage onto vf in standby, rounded up from its block bench

# calforce drives vf alone, so C1 follows through R. Fitted by fit_calforce() to bench/blocks/calforce_start.sp
# on the schematic at ss, 125 C, 1.71 V, the corner at which vf and C1 settle slowest from 0 V. The model bench
# does not measure these, so every corner's plant takes them.
CALFORCE_OUTPUT_OHM = 2623.0     # buffer output resistance seen from vf
CALFORCE_CURRENT_A = 63.6e-6     # buffer tail, the most it sinks or sources
CALFORCE_START_S = 140e-9        # from bias_en to the first drive, the bias cell's start-up

# Schedule of bench/blocks/calforce_start.sp: bias and V_mid from 0 V on one edge, then V_lo, V_hi and V_mid
DECK_START_S = 50e-9
DECK_SLOT_S = 4e-6
DECK_TOP_START_S = 1.05e-6       # the second run forces V_mid from the window top with the bias running
DECK_COLUMNS = ["time", "vf", "v1", "ifilter", "v(x1.vmid)", "v(x1.vlo)", "v(x1.vhi)"]

# RING AND DIVIDER
RING_START_S = 20e-9
DIVIDER_RELEASE_S = 0.0


def read_curves(path):
    """Band to (vf, frequency in Hz) arrays, checked for the shape that the tuning bench writes."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["band", "vf_v", "frequency_mhz"]:
            raise ValueError(f"{path}: expected the columns band, vf_v, frequency_mhz, got {reader.fieldnames}")
        points = {}
        for line, row in enumerate(reader, start=2):
            try:
                band = int(row["band"])
                vf = float(row["vf_v"])
                hertz = float(row["frequency_mhz"]) * 1e6
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{line}: unreadable row {row}") from error
            if not (math.isfinite(vf) and math.isfinite(hertz)) or hertz <= 0:
                raise ValueError(f"{path}:{line}: vf or frequency out of range in {row}")
            points.setdefault(band, []).append((vf, hertz))
    if sorted(points) != list(range(16)):
        raise ValueError(f"{path}: expected bands 0 to 15, got {sorted(points)}")
    curves = {}
    grid = None
    for band, pairs in sorted(points.items()):
        pairs.sort()
        vf = np.array([p[0] for p in pairs])
        hertz = np.array([p[1] for p in pairs])
        if len(vf) != 3:
            raise ValueError(f"{path}: band {band} has {len(vf)} points, the plant takes three (floor, middle, ceiling)")
        if grid is None:
            grid = vf
        elif not np.allclose(vf, grid, atol=1e-6):
            raise ValueError(f"{path}: band {band} is swept at other voltages than band 0")
        if np.any(np.diff(hertz) <= 0):
            raise ValueError(f"{path}: band {band} does not rise with vf")
        curves[band] = (vf, hertz)
    for band in range(15):
        if np.any(curves[band + 1][1] <= curves[band][1]):
            raise ValueError(f"{path}: band {band + 1} is not faster than band {band} at every vf")
    if abs(grid[0] - WINDOW_FLOOR_V) > 1e-3 or abs(grid[-1] - WINDOW_CEILING_V) > 1e-3:
        raise ValueError(f"{path}: swept from {grid[0]} to {grid[-1]} V, not over the window "
                         f"{WINDOW_FLOOR_V} to {WINDOW_CEILING_V} V")
    return curves


def parabola(curve):
    vf, hertz = curve
    return np.polyfit(vf, hertz, 2)


def band_step_v(curves, v_mid):
    """Mean control step between adjacent bands at V_mid, each taken on the lower band's local slope."""
    steps = []
    for band in range(15):
        lower = parabola(curves[band])
        upper = parabola(curves[band + 1])
        gap = np.polyval(upper, v_mid) - np.polyval(lower, v_mid)
        steps.append(gap / np.polyval(np.polyder(lower), v_mid))
    return float(np.mean(steps))


def nearest_band(curves, v_mid, target):
    return min(range(16), key=lambda band: abs(np.polyval(parabola(curves[band]), v_mid) - target))


def kvco_count_difference(curve, v_lo, v_hi):
    fit = parabola(curve)
    window = KVCO_WINDOW / F_REFERENCE
    return (np.polyval(fit, v_hi) - np.polyval(fit, v_lo)) / PRESCALER * window


def fit(curves, fits):
    """Plant of the logic bench: the tuning sweep's curves, with the taps and G of the model bench's fits.

    The taps are the step that calforce makes, centred on V_mid, exactly as the model takes them.
    """
    v_mid = (WINDOW_FLOOR_V + WINDOW_CEILING_V) / 2
    tap_step = fits.v_hi - fits.v_lo
    v_lo = v_mid - tap_step / 2
    v_hi = v_mid + tap_step / 2
    band = nearest_band(curves, v_mid, NOMINAL_N * F_REFERENCE)
    delta = kvco_count_difference(curves[band], v_lo, v_hi)

    return {
        "f_reference_hz": F_REFERENCE,
        "prescaler": PRESCALER,
        "window_floor_v": WINDOW_FLOOR_V,
        "window_ceiling_v": WINDOW_CEILING_V,
        "v_mid_v": round(v_mid, 4),
        "v_lo_v": round(v_lo, 4),
        "v_hi_v": round(v_hi, 4),
        "band_step_v": round(band_step_v(curves, v_mid), 4),
        "r_ohm": R_OHM,
        "c1_f": C1_F,
        "c2_f": C2_F,
        "attenuation": ATTENUATION,
        "pole_hz": POLE_HZ,
        "calforce_output_ohm": CALFORCE_OUTPUT_OHM,
        "calforce_current_a": CALFORCE_CURRENT_A,
        "calforce_start_s": CALFORCE_START_S,
        "leakage_a": LEAKAGE_A,
        "icp_unit_a": 1e-6,
        "icp_fixed_units": 8,
        "ring_start_s": RING_START_S,
        "divider_release_s": DIVIDER_RELEASE_S,
        "kvco_window_cycles": KVCO_WINDOW,
        "trim_gain": TRIM_GAIN,
        "trim_band_n16": band,
        "trim_count_difference_n16": round(float(delta), 2),
        "curves": {str(b): {"vf_v": [round(float(v), 4) for v in curves[b][0]],
                            "frequency_hz": [round(float(f), 1) for f in curves[b][1]]} for b in range(16)},
    }


# CALFORCE DRIVE FROM ITS BLOCK DECK

def read_waveform(path):
    """Columns of the deck's wrdata file on a uniform time grid."""
    with open(path) as stream:
        header = stream.readline().split()
        if header != DECK_COLUMNS:
            raise ValueError(f"{path}: expected the columns {DECK_COLUMNS}, got {header}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row") from error
    if data.shape[0] < 100 or data.shape[1] != len(DECK_COLUMNS) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[0]} rows, not a whole run")
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step[0]:
        raise ValueError(f"{path}: the time grid is not uniform")
    return {name: data[:, k] for k, name in enumerate(["time", "vf", "v1", "current", "mid", "low", "high"])}


def forced_trace(times, level, start, r, c1, c2, output_ohm, current_limit, state):
    """vf and C1 on a uniform grid, calforce driving vf from a tap as the plant does, from state (v1, vf)."""
    h = times[1] - times[0]

    def discrete(drive_matrix, drive):
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = drive_matrix
        augmented[:2, 2] = drive
        exact = expm(augmented * h)
        return exact[:2, :2], exact[:2, 2]

    free = np.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    forced = free + np.array([[0, 0], [0, -1 / (output_ohm * c2)]])
    forced_step = discrete(forced, np.array([0, 1 / (output_ohm * c2)]))
    free_step = discrete(free, np.array([0, 1 / c2]))
    x = np.array(state, dtype=float)
    trace = np.zeros((len(times), 2))
    for k, time in enumerate(times):
        trace[k] = x
        if time < start:
            continue
        settled = (level - x[0]) / (r + output_ohm)
        if abs(settled) <= current_limit:
            transition, drive = forced_step
            x = transition @ x + drive * level
        else:
            transition, drive = free_step
            x = transition @ x + drive * math.copysign(current_limit, settled)
    return trace[:, 1], trace[:, 0]


def settling_time(times, values, level, band, start):
    """Time from start after which values stay within band of level."""
    outside = np.nonzero((times >= start) & (np.abs(values - level) > band))[0]
    return float(times[outside[-1]] - start) if len(outside) else 0.0


def fit_calforce(cold, top):
    """Output resistance, current limit and start delay of calforce, fitted to the two runs of its deck.

    R, C1 and C2 come from the same waveform, so the fit carries no other bench's values. The current limit is the
    largest current the buffer sinks as it pulls the filter from the window top, before C1 takes over.
    """
    time, vf, v1, current = cold["time"], cold["vf"], cold["v1"], cold["current"]
    after = time > DECK_START_S + 0.25e-6
    slope = np.gradient(vf, time)
    (c2, conductance), *_ = np.linalg.lstsq(np.column_stack([slope[after], (vf - v1)[after]]), current[after],
                                            rcond=None)
    r = 1 / conductance
    charge = np.gradient(v1, time)
    c1 = np.sum((vf - v1)[after] ** 2) / np.sum(((vf - v1) * charge)[after]) / r
    if not (1e3 < r < 1e6 and 1e-12 < c1 < 1e-9 and 0 < c2 < c1):
        raise ValueError(f"filter read from the waveform is implausible: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")

    # every slot ends at the level that the buffer holds, offset included
    edges = [DECK_START_S + k * DECK_SLOT_S for k in range(5)]
    levels = [vf[time < edges[k + 1]][-1] for k in range(4)]
    slots = [time >= edges[k] for k in range(4)]
    slots = [slot & (time < edges[k + 1]) for k, slot in enumerate(slots)]
    limit = -float(np.min(top["current"][top["time"] >= DECK_TOP_START_S]))

    def slot_error(output_ohm):
        errors = []
        for k in (1, 2, 3):
            span = time[slots[k]]
            model_vf, model_v1 = forced_trace(span, levels[k], 0.0, r, c1, c2, output_ohm, limit,
                                              (v1[slots[k]][0], vf[slots[k]][0]))
            errors += [model_vf - vf[slots[k]], model_v1 - v1[slots[k]]]
        return float(np.mean(np.concatenate(errors) ** 2))

    output_ohm = minimize_scalar(slot_error, bounds=(100, 20e3), method="bounded").x

    # The start delay is fitted on C1 alone. The buffer's output resistance falls at large currents, so the model's
    # vf lags the deck's by up to half as much again while C1 charges from 0 V.
    first = slots[0]
    late = time[first] > DECK_START_S + 0.25e-6

    def start_error(delay):
        _, model_v1 = forced_trace(time[first], levels[0], DECK_START_S + delay, r, c1, c2, output_ohm, limit,
                                   (0.0, 0.0))
        return float(np.mean((model_v1 - v1[first])[late] ** 2))

    delay = min(np.arange(0, 301e-9, 5e-9), key=start_error)
    model_vf, model_v1 = forced_trace(time[first], levels[0], DECK_START_S + delay, r, c1, c2, output_ohm, limit,
                                      (0.0, 0.0))
    settle = {}
    for name, trace, band in (("vf_10mv", vf[first], 0.01), ("vf_2mv", vf[first], 0.002),
                              ("model_vf_10mv", model_vf, 0.01), ("model_vf_2mv", model_vf, 0.002)):
        settle[name] = settling_time(time[first], trace, levels[0], band, DECK_START_S)
    settle["c1_left_v"] = float(levels[0] - v1[first][-1])
    settle["model_c1_left_v"] = float(levels[0] - model_v1[-1])
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "output_ohm": output_ohm, "current_a": limit, "start_s": float(delay),
            "settling": settle}


# PLANT OF ONE CORNER FROM THE MODEL BENCH'S FITS

def corner_curves(fits):
    """Curves of all 16 bands. A band that the bench swept keeps its points. Any other band was only counted at
    V_mid, so it takes the shape of the nearest swept band scaled to its own frequency there, because Kvco scales
    with frequency across the bands."""
    swept = sorted(fits.curves)
    curves = {}
    for band in BANDS:
        if band in fits.curves:
            curve = fits.curves[band]
            curves[band] = (np.array(curve.vf), np.array(curve.hertz))
            continue
        nearest = min(swept, key=lambda other: (abs(other - band), other))
        vf = np.array(fits.curves[nearest].vf)
        hertz = np.array(fits.curves[nearest].hertz)
        scale = fits.search[band] / np.polyval(np.polyfit(vf, hertz, 2), fits.v_mid)
        curves[band] = (vf, scale * hertz)
    return curves


def corner_plant(fits):
    """Plant parameters in the logic bench's format from one corner's fits, with the trim gain of the RTL."""
    curves = corner_curves(fits)
    fixed = (fits.pump.fixed_up + fits.pump.fixed_down) / 2
    return {
        "f_reference_hz": fits.f_reference,
        "prescaler": fits.prescaler,
        "window_floor_v": fits.window_floor,
        "window_ceiling_v": fits.window_ceiling,
        "v_mid_v": fits.v_mid,
        "v_lo_v": fits.v_lo,
        "v_hi_v": fits.v_hi,
        "band_step_v": band_step_v(curves, fits.v_mid),
        "r_ohm": fits.r,
        "c1_f": fits.c1,
        "c2_f": fits.loop_c2,
        "attenuation": 1 / fits.atten_gain,
        "pole_hz": fits.pole,
        "calforce_output_ohm": CALFORCE_OUTPUT_OHM,
        "calforce_current_a": CALFORCE_CURRENT_A,
        "calforce_start_s": CALFORCE_START_S,
        "leakage_a": fits.leakage,
        "icp_unit_a": fits.pump.unit,
        "icp_fixed_units": fixed / fits.pump.unit,
        "ring_start_s": max(fits.ring_start[n] for n in DIVIDE_RATIOS),
        "divider_release_s": DIVIDER_RELEASE_S,
        "kvco_window_cycles": fits.count_cycles,
        "trim_gain": TRIM_GAIN,
        "curves": {str(band): {"vf_v": [float(v) for v in vf], "frequency_hz": [float(f) for f in hertz]}
                   for band, (vf, hertz) in curves.items()},
    }


def write_plant(path, header, plant):
    plant = dict(plant)
    curves = plant.pop("curves")
    lines = [f' "{key}": {json.dumps(value)},' for key, value in {**header, **plant}.items()]
    lines.append(' "curves": {')
    lines += [f'  "{band}": {json.dumps(curve)},' for band, curve in curves.items()]
    lines[-1] = lines[-1].rstrip(",")
    path.write_text("{\n" + "\n".join(lines) + "\n }\n}\n")
    json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser(description="Plant parameters for the cocotb bench around ankiro_ctrl")
    parser.add_argument("--fits", type=pathlib.Path, help="model_fits.json of the model bench")
    parser.add_argument("--curves", type=pathlib.Path,
                        help="tuning_curves.csv of the tuning bench; without it every part of the plant is the fits'")
    parser.add_argument("--calforce", type=pathlib.Path, nargs=2, metavar=("COLD", "TOP"),
                        help="the two waveforms of bench/blocks/calforce_start.sp; prints the calforce drive and "
                             "writes no plant")
    parser.add_argument("output", type=pathlib.Path, nargs="?", help="plant JSON to write")
    args = parser.parse_args()

    if args.calforce:
        try:
            drive = fit_calforce(*(read_waveform(path) for path in args.calforce))
        except (OSError, ValueError) as error:
            raise SystemExit(f"fit_plant: {error}")
        print(f"R {drive['r_ohm']:.0f} ohm, C1 {drive['c1_f'] * 1e12:.2f} pF, C2 {drive['c2_f'] * 1e12:.3f} pF")
        print(f"calforce_output_ohm = {drive['output_ohm']:.0f}")
        print(f"calforce_current_a = {drive['current_a']:.4g}")
        print(f"calforce_start_s = {drive['start_s']:.3g}")
        for name, value in drive["settling"].items():
            if name.endswith("_v"):
                print(f"{name[:-2]}_mv = {value * 1e3:.1f}")
            else:
                print(f"settle_{name}_us = {value * 1e6:.2f}")
        return
    if args.fits is None or args.output is None:
        parser.error("a plant needs --fits and an output file")

    try:
        fits = load(args.fits)
        if args.curves is None:
            plant = corner_plant(fits)
            header = {"generated": f"by model/fit_plant.py from {args.fits.as_posix()}",
                      "source": f"model bench fits at {fits.corner}, calforce drive of its block deck at ss"}
        else:
            plant = fit(read_curves(args.curves), fits)
            header = {
                "generated": f"by model/fit_plant.py from {args.curves.as_posix()} and {args.fits.as_posix()} "
                             "(make plant); do not edit",
                "source": "tuning bench at tt on the schematic for the curves, the model bench's tt fits for the "
                          "calforce taps and G, filter and attenuator values of the sized loop, calforce drive of "
                          "its block deck at ss",
            }
    except (FitError, ValueError) as error:
        raise SystemExit(f"fit_plant: {error}")
    write_plant(args.output, header, plant)
    print(f"{args.output}: band step {plant['band_step_v']:.4f} V, V_lo {plant['v_lo_v']:.4f} V, "
          f"V_hi {plant['v_hi_v']:.4f} V, G = {plant['trim_gain']}")


if __name__ == "__main__":
    main()
