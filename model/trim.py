import dataclasses
import math

from model.fits import FitError
from model.loop import Loop, pump_current_for
from model.size_loop import FIXED_UNITS, centre_bandwidth

NOMINAL_N = 16
LARGEST_CODE = 63

# The control logic sets (8 + code) x delta = G x N, where delta is the meas_clk count at V_hi less that at V_lo.
# G comes from derive_trim_gain() on the model bench's fits at tt (tests/cases/model_fits_tt.json): the search puts
# N = 16 in band 10, locked at 1.3231 V with a local Kvco of 252.8 MHz/V, and the taps at V_mid -+ 0.0907 V count
# 733.29 and 775.59, so delta = 42.30. The loop reaches 2.437 MHz, the geometric centre of 1.8 to 3.3 MHz, at
# 29.96 uA, which is 8 + 21.96 units of the measured DAC, so G = 29.96 x 42.30 / 16 = 79.2. It is rounded because
# the logic multiplies N by an integer. The RTL's TRIM_GAIN default and the logic bench's plant (make plant) carry
# the same value, and both plants take the taps as here: calforce's own step, centred on V_mid.
TRIM_GAIN = 79


def search_band(search, target):
    """Band whose frequency at V_mid is nearest the target; the search counts the neighbour and keeps the nearer."""
    return min(search, key=lambda band: (abs(search[band] - target), band))


def tap_counts(fits, curve):
    """meas_clk counts, as real numbers, over the Kvco window with vf forced to V_lo and to V_hi."""
    window = fits.count_cycles / fits.f_reference
    return tuple(curve.frequency(volts) / fits.prescaler * window for volts in (fits.v_lo, fits.v_hi))


def count_differences(low, high):
    """Count differences the logic can read: each count is the true one rounded down or up."""
    return {
        "least": math.floor(high) - math.ceil(low),
        "nominal": round(high) - round(low),
        "most": math.ceil(high) - math.floor(low),
    }


def pump_code(difference, n, gain=TRIM_GAIN):
    """Code from (8 + code) x delta = G x N, rounded as the logic divides and saturated. Returns (code, cal_fail)."""
    if difference <= 0:
        return LARGEST_CODE, True
    code = (gain * n + difference // 2) // difference - FIXED_UNITS
    return min(max(code, 0), LARGEST_CODE), not 0 <= code <= LARGEST_CODE


@dataclasses.dataclass(frozen=True)
class Trim:
    n: int
    band: int
    v_lock: float
    kvco: float                 # local, at the locked vf
    kvco_secant: float          # between the taps, as the trim sees it
    start: float                # ring start delay from standby
    reading: str
    difference: int
    code: int
    cal_fail: bool
    loop: Loop


def locked_point(fits, n):
    """Band that the search picks for N and the vf at which the loop locks in it."""
    target = n * fits.f_reference
    band = search_band(fits.search, target)
    if band not in fits.curves:
        raise FitError(f"band {band}, which the search picks for N = {n}, has no tuning curve")
    curve = fits.curves[band]
    try:
        v_lock = curve.control_for(target)
    except FitError as error:
        raise FitError(f"N = {n} cannot lock in band {band}: {error}") from None
    if not fits.window_floor <= v_lock <= fits.window_ceiling:
        raise FitError(f"N = {n} would lock at {v_lock:.4f} V, outside the window")
    return band, curve, v_lock


def loop_at(fits, n, kvco, icp):
    return Loop(kvco=kvco, icp=icp, n=n, r=fits.r, c1=fits.c1, c2=fits.c2, f_pole2=fits.pole,
                f_reference=fits.f_reference)


def trims(fits, n, gain=TRIM_GAIN):
    """The trimmed loop at N for the nominal count difference and for the count quantisation either way."""
    band, curve, v_lock = locked_point(fits, n)
    low, high = tap_counts(fits, curve)
    secant = (curve.frequency(fits.v_hi) - curve.frequency(fits.v_lo)) / (fits.v_hi - fits.v_lo)
    kvco = curve.gain(v_lock)
    cases = []
    for reading, difference in count_differences(low, high).items():
        code, cal_fail = pump_code(difference, n, gain)
        cases.append(Trim(n, band, v_lock, kvco, secant, fits.ring_start[n], reading, difference, code,
                          cal_fail, loop_at(fits, n, kvco, fits.pump.current(code))))
    return cases


def derive_trim_gain(fits):
    """G that puts the trimmed loop at N = 16 on the centre of the bandwidth range, counts taken exactly."""
    band, curve, v_lock = locked_point(fits, NOMINAL_N)
    icp = pump_current_for(loop_at(fits, NOMINAL_N, curve.gain(v_lock), 38e-6), centre_bandwidth())
    fixed = (fits.pump.fixed_up + fits.pump.fixed_down) / 2
    units = FIXED_UNITS + (icp - fixed) / fits.pump.unit
    low, high = tap_counts(fits, curve)
    return units * (high - low) / NOMINAL_N
