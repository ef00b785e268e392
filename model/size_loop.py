"""Loop filter and nominal pump current of Ankiro from the oscillator gain that the tuning bench measures.

python3 -m model.size_loop --kvco 287 [--fits tests/cases/model_fits_tt.json tests/cases/model_fits_ss.json ...]
"""

import argparse
import dataclasses
import math

import numpy as np

from model.fits import FitError, load
from model.loop import Loop, pump_current_for

UNIT = 1e-6                      # pump DAC step, A
FIXED_UNITS = 8                  # Icp = (8 + code) x 1 uA
BANDWIDTH_LIMITS = (1.8e6, 3.3e6)
PHASE_MARGIN_LEAST = 55.0
PHASE_MARGIN_TARGET = 57.0       # sizing aim, 2 deg above the specification's least
GAIN_SPREAD = (0.78, 1.25)       # trim error and drift allowed around nominal
FILTER = (19e3, 32e-12, 0.1e-12)     # R, C1 and C2 of the lpf cell as drawn
PUMP_MISMATCH = 0.02             # up against down, for the ripple estimate only
TEMPERATURES = {"tt": 300.15, "ss": 398.15, "ff": 233.15}    # K


@dataclasses.dataclass(frozen=True)
class Corner:
    r_factor: float              # lpf bench R against the drawn value
    c_factor: float              # lpf bench C1 and C2 against the drawn values
    parasitic: float             # F on vf beyond the cell's C2 (pump, cpamp, calforce, atten)
    lag: float                   # s, ring frequency against vc
    delay: float                 # s, phase 0 edge to divided edge
    pole2: float                 # Hz, Cp2 at vc


# CORNERS OF THE MODEL BENCH
# Capacitance on vf less the cell's C2, ring lag, divider delay and Cp2 pole (c_vf_f - c2_f, ring_lag_s,
# divider_delay_s, pole_hz) from the model bench's fits, the same with C2 at 0.9 and at 0.1 pF, and the R and C
# factors of the lpf bench.
CORNERS = {
    "tt": Corner(1.0, 1.0, 0.415e-12, 8.76e-9, 0.606e-9, 26.8e6),
    "ss": Corner(1.195, 1.124, 0.432e-12, 13.59e-9, 0.890e-9, 18.9e6),
    "ff": Corner(0.836, 0.884, 0.394e-12, 6.51e-9, 0.521e-9, 37.7e6),
}


def centre_bandwidth():
    low, high = BANDWIDTH_LIMITS
    return math.sqrt(low * high)


def corner_from_fits(fits, drawn=FILTER):
    """The corner as one model bench run saw it, for a fit file made on the cell drawn with R, C1 and C2."""
    if fits.vf_capacitance is None or fits.ring_lag is None or fits.divider_delay is None:
        raise FitError(f"fits at {fits.corner}: the capacitance on vf, the ring lag and the divider delay are needed")
    parasitic = fits.vf_capacitance - fits.c2
    if parasitic < 0:
        raise FitError(f"fits at {fits.corner}: vf holds less than the cell's own C2")
    r, c1, _ = drawn
    return Corner(fits.r / r, fits.c1 / c1, parasitic, fits.ring_lag, fits.divider_delay, fits.pole)


def corner_loop(corner, kvco, icp, n, r, c1, c2):
    """The loop at a corner. The trim restores Kvco x Icp x R, so the pump current moves against R's factor."""
    return Loop(kvco=kvco, icp=icp / corner.r_factor, n=n, r=r * corner.r_factor, c1=c1 * corner.c_factor,
                c2=c2 * corner.c_factor + corner.parasitic, f_pole2=corner.pole2, lag=corner.lag, delay=corner.delay)


def nominal(kvco, r=FILTER[0], c1=FILTER[1], c2=FILTER[2], corner=CORNERS["tt"], n=16):
    """The loop at N = 16 whose pump current centres the bandwidth, and the DAC code nearest it."""
    loop = corner_loop(corner, kvco, 38e-6, n, r, c1, c2)
    icp = pump_current_for(loop, centre_bandwidth()) * corner.r_factor
    code = round(icp / UNIT) - FIXED_UNITS
    if not 0 <= code <= 63:
        raise ValueError(f"{icp * 1e6:.1f} uA is outside the pump DAC's 8 to 71 uA")
    return (FIXED_UNITS + code) * UNIT, code


def spread(kvco, icp, r, c1, c2, corners=CORNERS):
    """Bandwidth and phase margin at every corner, every N and both ends of the allowed gain spread, with Kvco in
    proportion to the output frequency. The trim holds Kvco x Icp / N, so Icp stays put over N."""
    rows = []
    for name, corner in corners.items():
        for n in range(12, 17):
            for factor in GAIN_SPREAD:
                loop = corner_loop(corner, kvco * n / 16, icp * factor, n, r, c1, c2)
                rows.append((name, n, factor, loop.bandwidth(), loop.phase_margin()))
    return rows


def resized(fits, r, c1, c2, drawn=FILTER):
    """A fit file as the model bench would write it with another filter cell: R, C1 and C2 keep their corner factors,
    and the rest of the vf node stays as measured."""
    corner = corner_from_fits(fits, drawn)
    c2_factor = fits.c2 / drawn[2]
    return dataclasses.replace(fits, r=r * corner.r_factor, c1=c1 * corner.c_factor, c2=c2 * c2_factor,
                               vf_capacitance=c2 * c2_factor + corner.parasitic)


def trimmed_figures(corner_fits, r, c1, c2, drawn=FILTER):
    """G from the trim rule and, for each corner, the least and greatest bandwidth and the least phase margin of the
    trimmed loops over every N and count reading, with the filter cell resized."""
    from model.trim import centre_trim_gain, trims

    cases = [resized(fits, r, c1, c2, drawn) for fits in corner_fits]
    gain = centre_trim_gain(cases)
    figures = {}
    for fits in cases:
        loops = [case.loop for n in range(12, 17) for case in trims(fits, n, gain)]
        bandwidths = [loop.bandwidth() for loop in loops]
        figures[fits.corner] = (min(bandwidths), max(bandwidths), min(loop.phase_margin() for loop in loops))
    return gain, figures


def trimmed_estimates(corner_fits, r, c1, c2, gain, drawn=FILTER):
    """For each corner, over the nominal trims of every N: the largest ripple fundamental on vf and at vc and the
    largest spur for the charge that the assumed pump mismatch leaves through the reset pulse, and the largest rms
    jitter of the filter resistor. Estimates, not simulations."""
    from model.trim import trims

    rows = {}
    for fits in (resized(fits, r, c1, c2, drawn) for fits in corner_fits):
        ripples, jitters = [], []
        for n in range(12, 17):
            loop = next(case.loop for case in trims(fits, n, gain) if case.reading == "nominal")
            at_vf, at_vc = reference_ripple(loop, PUMP_MISMATCH * loop.icp * fits.reset_pulse, fits.atten_gain)
            ripples.append((at_vf, at_vc, spur_dbc(loop, at_vf)))
            jitters.append(resistor_jitter(loop, temperature=TEMPERATURES.get(fits.corner, 300.15)))
        rows[fits.corner] = (max(row[0] for row in ripples), max(row[1] for row in ripples),
                             max(row[2] for row in ripples), max(jitters))
    return rows


def reference_ripple(loop, charge, atten_gain):
    """Fundamental of the ripple at f_ref on vf and at the attenuator's output, for a charge left on vf once a
    reference period (the pump mismatch through the reset pulse). The charge comes back out through R within the
    period, so the fundamental of the current is 2 x charge x f_ref into the filter's impedance."""
    omega = 2 * math.pi * loop.f_reference
    impedance = abs(loop.filter_impedance(1j * omega))
    at_vf = 2 * charge * loop.f_reference * impedance
    at_vc = at_vf * atten_gain / abs(1 + 1j * loop.f_reference / loop.f_pole2)
    return at_vf, at_vc


def spur_dbc(loop, at_vf):
    """Reference spur from the ripple on vf, narrow-band FM with the Cp2 pole and the ring's lag."""
    s = 2j * math.pi * loop.f_reference
    deviation = loop.kvco * at_vf / abs((1 + s / (2 * math.pi * loop.f_pole2)) * (1 + s * loop.lag))
    return 20 * math.log10(deviation / (2 * loop.f_reference))


def resistor_jitter(loop, f_low=10e3, f_high=25e6, temperature=300.0, points=4000):
    """rms jitter at the output from the filter resistor's thermal noise alone, in s. R's noise reaches vf through
    the divider that C1 and the node's capacitance make with it, and the loop high-passes it."""
    boltzmann = 1.380649e-23
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    s = 2j * np.pi * f
    to_vf = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    oscillator = 2 * np.pi * loop.kvco / (s * (1 + s * loop.lag) * (1 + s / (2 * np.pi * loop.f_pole2)))
    phase = np.abs(to_vf * oscillator / (1 + loop.open_loop(f))) ** 2 * 4 * boltzmann * temperature * loop.r
    f_out = loop.n * loop.f_reference
    return math.sqrt(2 * np.trapezoid(phase, f)) / (2 * math.pi * f_out)


def within(least_bandwidth, greatest_bandwidth, least_margin):
    return (BANDWIDTH_LIMITS[0] <= least_bandwidth and greatest_bandwidth <= BANDWIDTH_LIMITS[1]
            and least_margin >= PHASE_MARGIN_TARGET)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain seen from vf at 800 MHz, MHz/V")
    parser.add_argument("--r", type=float, default=FILTER[0] / 1e3, help="filter resistor, kOhm")
    parser.add_argument("--c1", type=float, default=FILTER[1] / 1e-12, help="integrating capacitor, pF")
    parser.add_argument("--c2", type=float, default=FILTER[2] / 1e-12, help="the cell's ripple capacitor, pF")
    parser.add_argument("--fits", nargs="*", default=[], help="model bench fit files, for the trimmed loops")
    parser.add_argument("--drawn", type=float, nargs=3, default=[FILTER[0] / 1e3, FILTER[1] / 1e-12,
                                                                   FILTER[2] / 1e-12],
                        metavar=("R", "C1", "C2"), help="the cell the fit files were made on, kOhm and pF")
    args = parser.parse_args()
    if args.kvco <= 0 or min(args.r, args.c1, args.c2) <= 0 or min(args.drawn) <= 0:
        parser.error("the oscillator gain and the filter's elements must be positive")
    r, c1, c2 = args.r * 1e3, args.c1 * 1e-12, args.c2 * 1e-12
    drawn = (args.drawn[0] * 1e3, args.drawn[1] * 1e-12, args.drawn[2] * 1e-12)

    kvco = args.kvco * 1e6
    icp, code = nominal(kvco, r, c1, c2)
    print(f"Kvco {args.kvco:.1f} MHz/V, R {args.r:g} kOhm, C1 {args.c1:g} pF, C2 {args.c2:g} pF")
    print(f"nominal pump current {icp * 1e6:.0f} uA (code {code}) at tt, N = 16")
    print("corner  N  gain  bandwidth_MHz  phase_margin_deg")
    rows = spread(kvco, icp, r, c1, c2)
    for name, n, factor, bandwidth, margin in rows:
        print(f"{name:6s} {n:2d}  {factor:4.2f}  {bandwidth / 1e6:13.2f}  {margin:16.1f}")
    low = min(row[3] for row in rows)
    high = max(row[3] for row in rows)
    least = min(row[4] for row in rows)
    inside = within(low, high, least)
    print(f"over the gain spread: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, phase margin at least "
          f"{least:.1f} deg, " + ("inside the limits" if inside else "OUTSIDE the limits"))

    # The trimmed loops judge the filter where fit files are given, since the trim's own spread replaces the budget
    if args.fits:
        gain, figures = trimmed_figures([load(path) for path in args.fits], r, c1, c2, drawn)
        print(f"trimmed on the fit files with G = {gain}:")
        for name, (low, high, least) in figures.items():
            print(f"{name}: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, phase margin at least {least:.1f} deg")
        inside = all(within(*row) for row in figures.values())
        print(f"estimates with {100 * PUMP_MISMATCH:g} % pump mismatch through the reset pulse:")
        for name, (at_vf, at_vc, spur, jitter) in trimmed_estimates([load(path) for path in args.fits], r, c1, c2,
                                                                    gain, drawn).items():
            print(f"{name}: ripple {at_vf * 1e6:.0f} uV on vf and {at_vc * 1e6:.0f} uV at vc, spur {spur:.1f} dBc, "
                  f"jitter of R {jitter * 1e12:.2f} ps rms")
    return 0 if inside else 1


if __name__ == "__main__":
    raise SystemExit(main())
