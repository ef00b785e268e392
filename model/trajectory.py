import argparse
import sys

from model.fits import FitError, load
from model.transient import phase_error_trajectory
from model.trim import TRIM_GAIN, trims


def fitted_trajectory(fits, n, phase_error, frequency_error, duration, reading="nominal", gain=TRIM_GAIN):
    """Phase-error trajectory of the loop fitted at one corner, trimmed for N as the logic trims it, started with
    the divider phase_error (s) late and the output frequency_error (a fraction, positive fast) off.

    The pump's up and down currents at the trimmed code and the detector's reset pulse are the measured ones. Where
    the fits hold them, the capacitance on vf with every cell attached takes the place of the filter cell's C2, and
    the ring's lag and the divider's delay act as well.
    Returns divided-edge times and phase errors in seconds, as phase_error_trajectory()."""
    cases = {case.reading: case for case in trims(fits, n, gain)}
    if reading not in cases:
        raise ValueError(f"reading is one of {sorted(cases)}, not {reading}")
    case = cases[reading]
    return phase_error_trajectory(case.loop, phase_error, frequency_error, duration,
                                  fits.pump.up(case.code), fits.pump.down(case.code), fits.reset_pulse)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase error of the fitted loop after a phase and frequency error")
    parser.add_argument("fits", help="fits JSON written by the model bench")
    parser.add_argument("output", help="CSV to write: time_ns, phase_error_ps")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--phase-error", type=float, default=1e-9, help="s, positive where the divider lags")
    parser.add_argument("--frequency-error", type=float, default=0.0, help="fraction, positive fast")
    parser.add_argument("--duration", type=float, default=3e-6, help="s")
    args = parser.parse_args(argv)
    try:
        times, errors = fitted_trajectory(load(args.fits), args.n, args.phase_error, args.frequency_error,
                                          args.duration)
    except (FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write("time_ns,phase_error_ps\n")
        for time, error in zip(times, errors):
            stream.write(f"{time * 1e9:.3f},{error * 1e12:.3f}\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
