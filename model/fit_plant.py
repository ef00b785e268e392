import argparse
import csv
import json
import math
import pathlib

import numpy as np

from model.fits import BANDS, DIVIDE_RATIOS, FitError, load
from model.trim import TRIM_GAIN, derive_trim_gain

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
CALFORCE_TAU_S = 80e-9           # calforce driving vf and the R-C1 node together, lumped bench at tt
LEAKAGE_A = 0.1e-9               # pump leakage onto vf in standby, rounded up from its block bench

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


def trim_gain(fits):
    """G from the model bench's fits at tt, rounded because the logic multiplies N by an integer."""
    return round(derive_trim_gain(fits))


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
        "calforce_tau_s": CALFORCE_TAU_S,
        "leakage_a": LEAKAGE_A,
        "icp_unit_a": 1e-6,
        "icp_fixed_units": 8,
        "ring_start_s": RING_START_S,
        "divider_release_s": DIVIDER_RELEASE_S,
        "kvco_window_cycles": KVCO_WINDOW,
        "trim_gain": trim_gain(fits),
        "trim_band_n16": band,
        "trim_count_difference_n16": round(float(delta), 2),
        "curves": {str(b): {"vf_v": [round(float(v), 4) for v in curves[b][0]],
                            "frequency_hz": [round(float(f), 1) for f in curves[b][1]]} for b in range(16)},
    }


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
        "c2_f": fits.c2,
        "attenuation": 1 / fits.atten_gain,
        "pole_hz": fits.pole,
        "calforce_tau_s": CALFORCE_TAU_S,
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
    parser.add_argument("--fits", type=pathlib.Path, required=True, help="model_fits.json of the model bench")
    parser.add_argument("--curves", type=pathlib.Path,
                        help="tuning_curves.csv of the tuning bench; without it every part of the plant is the fits'")
    parser.add_argument("output", type=pathlib.Path, help="plant JSON to write")
    args = parser.parse_args()

    try:
        fits = load(args.fits)
        if args.curves is None:
            plant = corner_plant(fits)
            header = {"generated": f"by model/fit_plant.py from {args.fits.as_posix()}",
                      "source": f"model bench fits at {fits.corner}"}
        else:
            plant = fit(read_curves(args.curves), fits)
            header = {
                "generated": f"by model/fit_plant.py from {args.curves.as_posix()} and {args.fits.as_posix()} "
                             "(make plant); do not edit",
                "source": "tuning bench at tt on the schematic for the curves, the model bench's tt fits for the "
                          "calforce taps and G, filter and attenuator values of the sized loop",
            }
    except (FitError, ValueError) as error:
        raise SystemExit(f"fit_plant: {error}")
    write_plant(args.output, header, plant)
    print(f"{args.output}: band step {plant['band_step_v']:.4f} V, V_lo {plant['v_lo_v']:.4f} V, "
          f"V_hi {plant['v_hi_v']:.4f} V, G = {plant['trim_gain']}")


if __name__ == "__main__":
    main()
