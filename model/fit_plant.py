import argparse
import csv
import json
import math
import pathlib
import re

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from model.fits import BANDS, DIVIDE_RATIOS, FitError, load
from model.trim import TRIM_GAIN

NOMINAL_N = 16
CALFORCE_FIELDS = ("calforce_output_ohm", "calforce_current_a", "calforce_start_s")

# Schedule of calforce's run from power-up (bench/lib/calforce.tcl, bench/blocks/calforce_start.sp): bias and V_mid
# from 0 V on one edge, then V_lo, V_hi and V_mid
DECK_START_S = 50e-9
DECK_SLOT_S = 4e-6
DECK_COLUMNS = ["time", "vf", "v1", "ifilter"]


def read_curves(path, floor, ceiling):
    """Band to (vf, frequency in Hz) arrays, checked for the shape that the tuning bench writes over the window."""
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
    if abs(grid[0] - floor) > 1e-3 or abs(grid[-1] - ceiling) > 1e-3:
        raise ValueError(f"{path}: swept from {grid[0]} to {grid[-1]} V, not over the window {floor:.4f} to "
                         f"{ceiling:.4f} V of the fits")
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


def kvco_count_difference(curve, fits):
    fit = parabola(curve)
    window = fits.count_cycles / fits.f_reference
    return (np.polyval(fit, fits.v_hi) - np.polyval(fit, fits.v_lo)) / fits.prescaler * window


def fit(curves, fits, drive):
    """Plant of the logic bench: the tuning sweep's curves over the whole window, with every other part from the
    model bench's fits at the same corner."""
    plant = corner_plant(fits, drive, curves)
    band = nearest_band(curves, fits.v_mid, NOMINAL_N * fits.f_reference)
    plant["trim_band_n16"] = band
    plant["trim_count_difference_n16"] = round(float(kvco_count_difference(curves[band], fits)), 2)
    return plant


# CALFORCE DRIVE FROM ITS BLOCK RUN

def read_waveform(path):
    """Columns of the run's wrdata file on a uniform time grid."""
    with open(path) as stream:
        header = stream.readline().split()
        taps = [re.fullmatch(rf"v\(\w+\.v{name}\)", column) for name, column in zip(("mid", "lo", "hi"), header[4:])]
        if header[:4] != DECK_COLUMNS or len(header) != 7 or not all(taps):
            raise ValueError(f"{path}: expected the columns {DECK_COLUMNS} and the taps mid, lo and hi, got {header}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row") from error
    if data.shape[0] < 100 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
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


def fit_calforce(cold, current_limit, slot=DECK_SLOT_S):
    """Output resistance and start delay of calforce, fitted to its run from power-up through the taps, with the
    current limit that it sources or sinks with vf held away from the tap.

    R, C1 and C2 come from the same waveform, so the fit carries no other bench's values. With C2 at 0.1 pF the
    filter never draws the buffer's limit in a step from the window top, so the limit is held, not read off a step.
    """
    if not current_limit > 0:
        raise ValueError(f"the current limit {current_limit} A is not positive")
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
    edges = [DECK_START_S + k * slot for k in range(5)]
    if time[-1] < edges[-1] - 2 * (time[1] - time[0]):
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before its fourth slot of {slot:.3g} s")
    levels = [vf[time < edges[k + 1]][-1] for k in range(4)]
    slots = [(time >= edges[k]) & (time < edges[k + 1]) for k in range(4)]
    limit = float(current_limit)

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


def calforce_drive(record):
    """calforce's output resistance, current limit and start delay from the fit file's own fields."""
    where = f"fits at {record.get('corner', {}).get('name', '?')}"
    drive = {}
    for key in CALFORCE_FIELDS:
        value = record.get(key)
        if value is None:
            raise FitError(f"{where}: no {key}, so the fits do not hold calforce's drive at their corner")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where}: {key} is {value!r}, not a number")
        if value < 0 or (value == 0 and key != "calforce_start_s"):
            raise FitError(f"{where}: {key} is {value}, out of range")
        drive[key] = float(value)
    return drive


def corner_plant(fits, drive, curves=None):
    """Plant parameters in the logic bench's format from one corner's fits and calforce drive, with the trim gain of
    the RTL. Without curves the bands are the fits' own."""
    for name, value in (("divider delay", fits.divider_delay), ("restart error", fits.restart_error),
                        ("capacitance on vf", fits.vf_capacitance)):
        if value is None:
            raise FitError(f"fits at {fits.corner}: no {name}, which the plant takes")
    if curves is None:
        curves = corner_curves(fits)
    fixed = (fits.pump.fixed_up + fits.pump.fixed_down) / 2
    offsets = {} if fits.static_offset is None else {"static_offset_s": {str(n): fits.static_offset[n]
                                                                         for n in DIVIDE_RATIOS}}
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
        **drive,
        "leakage_a": fits.leakage,
        "icp_unit_a": fits.pump.unit,
        "icp_fixed_units": fixed / fits.pump.unit,
        "ring_start_s": max(fits.ring_start[n] for n in DIVIDE_RATIOS),
        "divider_delay_s": fits.divider_delay,
        "restart_error_s": {str(n): [min(fits.restart_error[n]), max(fits.restart_error[n])] for n in DIVIDE_RATIOS},
        **offsets,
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
                        help="tuning_curves.csv of the tuning bench at the fits' corner, in place of the fits' bands")
    parser.add_argument("--calforce", type=pathlib.Path, metavar="WAVEFORM",
                        help="calforce's run from power-up through the taps; prints its drive and writes no plant")
    parser.add_argument("--current-limit", type=float, help="A, with --calforce: the least it sources or sinks held")
    parser.add_argument("--slot", type=float, default=DECK_SLOT_S, help="s, with --calforce: length of each tap")
    parser.add_argument("output", type=pathlib.Path, nargs="?", help="plant JSON to write")
    args = parser.parse_args()

    if args.calforce:
        if args.current_limit is None:
            parser.error("--calforce needs --current-limit")
        try:
            drive = fit_calforce(read_waveform(args.calforce), args.current_limit, args.slot)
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
        drive = calforce_drive(json.loads(args.fits.read_text()))
        if args.curves is None:
            plant = corner_plant(fits, drive)
            header = {"generated": f"by model/fit_plant.py from {args.fits.as_posix()}; do not edit",
                      "source": f"model bench fits at {fits.corner}"}
        else:
            plant = fit(read_curves(args.curves, fits.window_floor, fits.window_ceiling), fits, drive)
            header = {
                "generated": f"by model/fit_plant.py from {args.curves.as_posix()} and {args.fits.as_posix()} "
                             "(make plant); do not edit",
                "source": f"tuning bench at {fits.corner} for the curves, the model bench's fits at {fits.corner} for "
                          "every other part",
            }
    except (FitError, ValueError) as error:
        raise SystemExit(f"fit_plant: {error}")
    write_plant(args.output, header, plant)
    print(f"{args.output}: band step {plant['band_step_v']:.4f} V, V_lo {plant['v_lo_v']:.4f} V, "
          f"V_hi {plant['v_hi_v']:.4f} V, G = {plant['trim_gain']}")


if __name__ == "__main__":
    main()
