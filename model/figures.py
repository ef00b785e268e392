import argparse
import math
import sys

import numpy as np

from model.fits import DIVIDE_RATIOS, FitError, load
from model.transient import phase_error_trajectory, relock_time
from model.trim import TRIM_GAIN, locked_point, search_band, trims

STANDBY = 100e-6                 # s
RELOCK_THRESHOLD = 50e-12        # s


def worst(cases, key, sense):
    """The case with the least (min) or greatest (max) key; the first such case where several tie."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense is min or max, not {sense}")
    cases = list(cases)
    if not cases:
        raise ValueError("no cases to pick the worst from")
    pick = min if sense == "min" else max
    return pick(cases, key=key)


PARTS = ("loop", "relock")


def droop(fits):
    """Fall of vf over the standby time, C1 and the rest of the vf node sharing the leakage."""
    if fits.leakage is None:
        raise FitError("the fit file gives no standby leakage, so the droop is unknown")
    return fits.leakage * STANDBY / (fits.c1 + fits.loop_c2)


def pump_currents(fits, trim):
    """Up and down current of a trimmed loop for a relock run: settled values, or where the fits hold the pump after
    its enable, functions of the run's time, whose zero is the first comparison, a lead after the enable edge."""
    up = fits.pump.up(trim.code)
    down = fits.pump.down(trim.code)
    enable = fits.pump_enable
    if enable is None:
        return up, down
    if trim.code not in enable.codes:
        raise FitError(f"the pump after its enable was not measured at code {trim.code}")
    return (lambda time: enable.up(trim.code, time + enable.lead, up),
            lambda time: enable.down(trim.code, time + enable.lead, down))


def relock_cases(fits, trimmed):
    """Relock of every trimmed loop after standby, from the edge on which ring_en rises. The phase error at the first
    comparison is the least and the greatest restart error measured over the release phase, and the frequency error
    is the droop, taken either way, times the local Kvco. Returns (time, trim, frequency error, phase error) rows."""
    if fits.restart_error is None or fits.wake is None:
        raise FitError("the fit file gives no restart errors and wake time, so relock cannot be computed")
    cases = []
    for trim in trimmed:
        up, down = pump_currents(fits, trim)
        errors = fits.restart_error[trim.n]
        for phase_error in sorted({min(errors), max(errors)}):
            for sign in (1, -1):
                error = -sign * abs(droop(fits)) * trim.kvco / (trim.n * fits.f_reference)
                # A loop that does not settle within the longest run is a finding, not a fault of the model
                try:
                    time = relock_time(trim.loop, phase_error, error, RELOCK_THRESHOLD, up, down, fits.reset_pulse,
                                       offset=static_offset(fits, trim.n))
                except ValueError:
                    time = math.inf
                cases.append((fits.wake + time, trim, error, phase_error))
    return cases


def static_offset(fits, n):
    """Static offset of detector and pump at N where the bench measured it, else none."""
    return 0.0 if fits.static_offset is None else fits.static_offset[n]


def static_error(fits, trim, duration=8e-6, edges=20):
    """Mean phase error of the model's loop over its last divided edges, started in lock with the settled pump."""
    _, errors = phase_error_trajectory(trim.loop, 0.0, 0.0, duration, fits.pump.up(trim.code),
                                       fits.pump.down(trim.code), fits.reset_pulse, offset=static_offset(fits, trim.n))
    return float(np.mean(errors[-edges:]))


def lock_failure(fits, n):
    """Why the model finds no lock point for N, or None where it finds one. A chosen band with no tuning curve is a
    fault of the fit file rather than of the circuit, so it is raised."""
    band = search_band(fits.search, n * fits.f_reference)
    if band not in fits.curves:
        raise FitError(f"band {band}, which the search picks for N = {n}, has no tuning curve")
    try:
        locked_point(fits, n)
    except FitError as error:
        return str(error)
    return None


def summary(cases):
    """One line for each N: where it locks and what the trim gives, over the three count readings."""
    lines = []
    for n in DIVIDE_RATIOS:
        at_n = [case for case in cases if case.n == n]
        if not at_n:
            continue
        nominal = next(case for case in at_n if case.reading == "nominal")
        bandwidths = [case.loop.bandwidth() / 1e6 for case in at_n]
        lines.append(f"N {n} in band {nominal.band} at {nominal.v_lock:.4f} V, Kvco {nominal.kvco / 1e6:.1f} MHz/V "
                     f"(secant {nominal.kvco_secant / 1e6:.1f}), codes {sorted({case.code for case in at_n})}, "
                     f"bandwidth {min(bandwidths):.3f} to {max(bandwidths):.3f} MHz, margin at least "
                     f"{min(case.loop.phase_margin() for case in at_n):.1f} deg")
    return lines


def evaluate(fits, gain=TRIM_GAIN, parts=PARTS):
    """Figures of the model at one corner, in the order the bench prints them, and notes for the log: the loop's
    bandwidth and margin (part "loop") and the relock after standby (part "relock"). Where some N has no lock point,
    the worst over every N is unknown, so bandwidth, margin and relock are left out."""
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise ValueError(f"the parts of the figures are {', '.join(PARTS)}, not {', '.join(unknown) or 'none'}")
    missing = [name for name, value in (("capacitance on vf", fits.vf_capacitance), ("ring lag", fits.ring_lag),
                                        ("divider delay", fits.divider_delay)) if value is None]
    if missing:
        raise FitError(f"the fit file gives no {', '.join(missing)}, so the loop would not be the circuit's")
    if "relock" in parts and (fits.restart_error is None or fits.wake is None):
        raise FitError("the fit file gives no restart errors and wake time, so relock cannot be computed")
    unlocked = {n: reason for n in DIVIDE_RATIOS if (reason := lock_failure(fits, n)) is not None}
    trimmed = [case for n in DIVIDE_RATIOS if n not in unlocked for case in trims(fits, n, gain)]
    nominal = {case.n: case for case in trimmed if case.reading == "nominal"}
    notes = summary(trimmed)
    figures = {}

    if unlocked:
        notes += [f"no lock point: {reason}" for reason in unlocked.values()]
        notes.append(f"the worst over every N is not given, since N = {', '.join(str(n) for n in unlocked)} "
                     f"cannot lock")
    else:
        if "loop" in parts:
            rows = [(case, case.loop.bandwidth(), case.loop.phase_margin()) for case in trimmed]
            narrowest = worst(rows, lambda row: row[1], "min")
            widest = worst(rows, lambda row: row[1], "max")
            least_margin = worst(rows, lambda row: row[2], "min")
            figures.update({
                "bw_min_mhz": narrowest[1] / 1e6,
                "bw_max_mhz": widest[1] / 1e6,
                "pm_min_deg": least_margin[2],
            })
            notes += [
                f"narrowest loop at N {narrowest[0].n} with the {narrowest[0].reading} count difference, "
                f"code {narrowest[0].code}",
                f"widest loop at N {widest[0].n} with the {widest[0].reading} count difference, code {widest[0].code}",
                f"least margin at N {least_margin[0].n} with the {least_margin[0].reading} count difference",
            ]
        if "relock" in parts:
            slowest = worst(relock_cases(fits, trimmed), lambda row: row[0], "max")
            if math.isfinite(slowest[0]):
                figures["relock_us"] = slowest[0] * 1e6
                notes.append(f"slowest relock at N {slowest[1].n} with the {slowest[1].reading} count difference, "
                             f"frequency error {slowest[2] * 1e6:+.0f} ppm, restart error {slowest[3] * 1e12:+.0f} ps, "
                             f"{(slowest[0] - fits.wake) * 1e6:.3f} us after the first comparison")
            else:
                notes.append(f"relock is not given: at N {slowest[1].n} with the {slowest[1].reading} count "
                             f"difference and restart error {slowest[3] * 1e12:+.0f} ps the loop has not settled "
                             f"within the longest run")

    if 16 in nominal:
        figures.update({
            "kvco_800_mhz_per_v": nominal[16].kvco / 1e6,
            "kvco_secant_800_mhz_per_v": nominal[16].kvco_secant / 1e6,
            "vf_800_v": nominal[16].v_lock,
        })
    figures.update({
        "icp_unit_ua": fits.pump.unit * 1e6,
        "icp_fixed_ua": (fits.pump.fixed_up + fits.pump.fixed_down) / 2 * 1e6,
        "r_kohm": fits.r / 1e3,
        "c1_pf": fits.c1 * 1e12,
        "c2_pf": fits.c2 * 1e12,
        "c_vf_pf": fits.vf_capacitance * 1e12,
        "ring_lag_ns": fits.ring_lag * 1e9,
        "divider_delay_ns": fits.divider_delay * 1e9,
        "atten_gain": fits.atten_gain,
        "pole_mhz": fits.pole / 1e6,
        "reset_pulse_ps": fits.reset_pulse * 1e12,
    })
    if "relock" in parts:
        figures.update({"leakage_na": fits.leakage * 1e9, "droop_mv": droop(fits) * 1e3})
        if 16 in nominal and nominal[16].start is not None:
            figures["ring_start_ps"] = nominal[16].start * 1e12
        for n in DIVIDE_RATIOS:
            if n in nominal:
                figures[f"static_error_n{n}_ps"] = static_error(fits, nominal[n]) * 1e12
        errors = [error for n in DIVIDE_RATIOS for error in fits.restart_error[n]]
        figures["restart_error_min_ps"] = min(errors) * 1e12
        figures["restart_error_max_ps"] = max(errors) * 1e12
        if fits.pump_enable is not None:
            figures.update(enable_figures(fits, trimmed))
    figures.update({
        "v_mid_v": fits.v_mid,
        "tap_step_v": fits.v_hi - fits.v_lo,
        "trim_gain": gain,
        "cal_fail_cases": sum(case.cal_fail for case in trimmed),
    })
    if "relock" in parts and fits.leakage_hot is not None:
        figures["leakage_hot_na"] = fits.leakage_hot * 1e9
        figures["droop_hot_mv"] = fits.leakage_hot * STANDBY / (fits.c1 + fits.loop_c2) * 1e3
    for n in DIVIDE_RATIOS:
        if n in nominal:
            figures[f"band_n{n}"] = nominal[n].band
            figures[f"icp_code_n{n}"] = nominal[n].code
            figures[f"count_difference_n{n}"] = nominal[n].difference
    notes += [f"cal_fail at N {case.n} with the {case.reading} count difference of {case.difference}, code saturated "
              f"to {case.code}" for case in trimmed if case.cal_fail]
    return figures, notes


def enable_figures(fits, trimmed):
    """The pump after its enable at the lowest trimmed code: the time from the enable edge after which each of up and
    down stays at half of its settled current or more, and the charge each has lost against a settled pump by the
    end of the measured span, in ns of settled current."""
    enable = fits.pump_enable
    code = min(case.code for case in trimmed)
    figures = {}
    for side, table, settled in (("up", enable.up_currents, fits.pump.up(code)),
                                 ("dn", enable.down_currents, fits.pump.down(code))):
        if code not in table:
            raise FitError(f"the pump after its enable was not measured at code {code}")
        currents = np.asarray(table[code])
        under = np.nonzero(currents < settled / 2)[0]
        if not under.size:
            figures[f"pump_{side}_half_ns"] = 0.0
        elif under[-1] < len(currents) - 1:
            figures[f"pump_{side}_half_ns"] = enable.times[under[-1] + 1] * 1e9
        lost = np.trapezoid(settled - currents, enable.times)
        figures[f"pump_{side}_lost_ns"] = lost / settled * 1e9
    return {name: value for name, value in figures.items() if math.isfinite(value)}


def codes(fits, gain=TRIM_GAIN):
    """Every pump code that the trim picks at this corner, over N and the count readings."""
    return sorted({case.code for n in DIVIDE_RATIOS if lock_failure(fits, n) is None for case in trims(fits, n, gain)})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop figures of the phase-domain model from one corner's fits")
    parser.add_argument("fits", help="fits JSON written by the bandwidth or the model bench")
    parser.add_argument("--part", choices=PARTS, action="append",
                        help="loop (bandwidth and margin) or relock; both where not given")
    parser.add_argument("--codes", action="store_true", help="print only the pump codes that the trim picks")
    args = parser.parse_args(argv)
    try:
        fits = load(args.fits)
        if args.codes:
            print(f"trim_codes = {' '.join(str(code) for code in codes(fits))}")
            return 0
        figures, notes = evaluate(fits, parts=tuple(args.part or PARTS))
    except (FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"model: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
