"""Loop filter and nominal pump current of Ankiro from the oscillator gain that the tuning bench measures.

python3 -m model.size_loop --kvco 190 [--pole2 30]
"""

import argparse
import dataclasses
import math

from model.loop import Loop, pump_current_for

UNIT = 1e-6                      # pump DAC step, A
FIXED_UNITS = 8                  # Icp = (8 + code) x 1 uA
BANDWIDTH_LIMITS = (1.8e6, 3.3e6)
PHASE_MARGIN_LEAST = 55.0
GAIN_SPREAD = (0.78, 1.25)       # trim error and drift allowed around nominal
RC_CORNERS = {"tt": (1.0, 1.0), "ss": (1.195, 1.124), "ff": (0.836, 0.884)}   # R and C factors of the lpf bench


def centre_bandwidth():
    low, high = BANDWIDTH_LIMITS
    return math.sqrt(low * high)


def nominal(kvco, r=20e3, c1=32e-12, c2=0.9e-12, f_pole2=25e6, n=16):
    """The loop at N = 16 whose pump current centres the bandwidth, and the DAC code nearest it."""
    loop = Loop(kvco=kvco, icp=38e-6, n=n, r=r, c1=c1, c2=c2, f_pole2=f_pole2)
    icp = pump_current_for(loop, centre_bandwidth())
    code = round(icp / UNIT) - FIXED_UNITS
    if not 0 <= code <= 63:
        raise ValueError(f"{icp * 1e6:.1f} uA is outside the pump DAC's 8 to 71 uA")
    return dataclasses.replace(loop, icp=(FIXED_UNITS + code) * UNIT), code


def spread(loop):
    """Bandwidth and phase margin at both ends of the allowed gain spread, for every N with Kvco in proportion to f."""
    rows = []
    for n in range(12, 17):
        for factor in GAIN_SPREAD:
            # The trim holds Kvco * Icp / N, and Kvco scales with the output frequency, so Icp stays put.
            case = dataclasses.replace(loop, n=n, kvco=loop.kvco * n / loop.n).scaled(factor)
            rows.append((n, factor, case.bandwidth(), case.phase_margin()))
    return rows


def passive_corners(loop):
    """The trimmed loop with R and C at their kit corners: the trim restores Kvco * Icp * R, the zero moves."""
    rows = []
    for name, (r_factor, c_factor) in RC_CORNERS.items():
        case = dataclasses.replace(loop, r=loop.r * r_factor, c1=loop.c1 * c_factor, c2=loop.c2 * c_factor,
                                   icp=loop.icp / r_factor)
        rows.append((name, case.bandwidth(), case.phase_margin()))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain seen from vf at 800 MHz, MHz/V")
    parser.add_argument("--pole2", type=float, default=25.0, help="Cp2 pole at vc, MHz")
    parser.add_argument("--r", type=float, default=20.0, help="filter resistor, kOhm")
    parser.add_argument("--c1", type=float, default=32.0, help="integrating capacitor, pF")
    parser.add_argument("--c2", type=float, default=0.9, help="ripple capacitor, pF")
    args = parser.parse_args()
    if args.kvco <= 0 or args.pole2 <= 0:
        parser.error("the oscillator gain and the Cp2 pole must be positive")

    loop, code = nominal(args.kvco * 1e6, args.r * 1e3, args.c1 * 1e-12, args.c2 * 1e-12, args.pole2 * 1e6)
    print(f"Kvco {args.kvco:.1f} MHz/V, R {args.r:g} kOhm, C1 {args.c1:g} pF, C2 {args.c2:g} pF, Cp2 pole {args.pole2:g} MHz")
    print(f"nominal pump current {loop.icp * 1e6:.0f} uA (code {code}), crossover {loop.crossover() / 1e6:.2f} MHz, "
          f"bandwidth {loop.bandwidth() / 1e6:.2f} MHz, phase margin {loop.phase_margin():.1f} deg, "
          f"peaking {loop.peaking_db():.2f} dB")
    print("N  gain  bandwidth_MHz  phase_margin_deg")
    worst = []
    for n, factor, bandwidth, margin in spread(loop):
        print(f"{n:2d}  {factor:4.2f}  {bandwidth / 1e6:13.2f}  {margin:16.1f}")
        worst.append((bandwidth, margin))
    for name, bandwidth, margin in passive_corners(loop):
        print(f"R and C at {name}: bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
    low = min(bandwidth for bandwidth, _ in worst)
    high = max(bandwidth for bandwidth, _ in worst)
    least = min(margin for _, margin in worst)
    fits = BANDWIDTH_LIMITS[0] <= low and high <= BANDWIDTH_LIMITS[1] and least >= PHASE_MARGIN_LEAST
    print(f"over the gain spread: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz, phase margin at least {least:.1f} deg, "
          + ("inside the limits" if fits else "OUTSIDE the limits"))
    return 0 if fits else 1


if __name__ == "__main__":
    raise SystemExit(main())
