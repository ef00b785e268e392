import dataclasses
import math

from model.fits import FitError
from model.loop import Loop, pump_current_for
from model.size_loop import BANDWIDTH_LIMITS, FIXED_UNITS, centre_bandwidth

NOMINAL_N = 16
LARGEST_CODE = 63

# The control logic sets (8 + code) x delta = G x N, where delta is the meas_clk count at V_hi less that at V_lo.
# G comes from centre_trim_gain() on the model bench's fits at tt, ss and ff (tests/cases/model_fits_*.json, made by
# make cases): the whole G that leaves the most margin to both bandwidth limits over the three corners, every N and
# the count readings either way. The loops hold the whole vf node's capacitance, the ring's lag and the divider's
# delay. With those fits and the 19 kOhm, 32 pF, 0.1 pF filter, G = 83 gives 1.89 to 3.09 MHz, the least at ss N = 14
# (locked 167 mV under V_mid, where the local Kvco is 0.76 of the secant) and the greatest at ss N = 15. The RTL's
# TRIM_GAIN default and the logic bench's plant (make plant) carry the same value, and both plants take the taps as
# calforce's own step, centred on V_mid.
TRIM_GAIN = 83


def search_band(search, target):
    """Band whose frequency at V_mid is nearest the target; the search counts the neighbour and keeps the nearer.
    Where only some bands were counted, the band kept must have its neighbour on the side of the target counted,
    since the bands rise in frequency and every band beyond that neighbour is then farther."""
    band = min(search, key=lambda band: (abs(search[band] - target), band))
    neighbour = band + 1 if search[band] < target else band - 1
    if 0 <= neighbour < 16 and neighbour not in search:
        raise FitError(f"band {band} is the nearest counted to {target / 1e6:.1f} MHz, but band {neighbour} beside "
                       f"it was not counted")
    return band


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
    start: float                # ring start delay from standby, where measured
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
    """The loop at N with the fitted filter, Cp2 pole and pump. Where the fits hold them, the capacitance on vf with
    every cell attached takes the place of the filter cell's C2, and the ring's lag and the divider's delay act."""
    return Loop(kvco=kvco, icp=icp, n=n, r=fits.r, c1=fits.c1, c2=fits.loop_c2, f_pole2=fits.pole,
                f_reference=fits.f_reference, lag=fits.ring_lag or 0.0, delay=fits.divider_delay or 0.0)


def trims(fits, n, gain=TRIM_GAIN):
    """The trimmed loop at N for the nominal count difference and for the count quantisation either way."""
    band, curve, v_lock = locked_point(fits, n)
    low, high = tap_counts(fits, curve)
    secant = (curve.frequency(fits.v_hi) - curve.frequency(fits.v_lo)) / (fits.v_hi - fits.v_lo)
    kvco = curve.gain(v_lock)
    cases = []
    for reading, difference in count_differences(low, high).items():
        code, cal_fail = pump_code(difference, n, gain)
        start = None if fits.ring_start is None else fits.ring_start[n]
        cases.append(Trim(n, band, v_lock, kvco, secant, start, reading, difference, code,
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


def bandwidth_extremes(corner_fits, gain):
    """Least and greatest bandwidth of the trimmed loops over the corners, every N and the three count readings."""
    bandwidths = [case.loop.bandwidth() for fits in corner_fits for n in range(12, NOMINAL_N + 1)
                  for case in trims(fits, n, gain)]
    return min(bandwidths), max(bandwidths)


def centre_trim_gain(corner_fits, start=TRIM_GAIN, rounds=4, reach=4):
    """Whole G that leaves the most margin to both bandwidth limits over the corners, every N and count reading.
    The bandwidth scales almost with G, so G is first rescaled until the geometric middle of the least and greatest
    bandwidth sits on the centre of the range, and then the whole values either side are tried."""
    if not corner_fits:
        raise FitError("no corner fits to derive G from")
    gain = float(start)
    for _ in range(rounds):
        least, greatest = bandwidth_extremes(corner_fits, round(gain))
        gain *= centre_bandwidth() / math.sqrt(least * greatest)

    def margin(whole):
        least, greatest = bandwidth_extremes(corner_fits, whole)
        return min(least / BANDWIDTH_LIMITS[0], BANDWIDTH_LIMITS[1] / greatest)

    return max(range(round(gain) - reach, round(gain) + reach + 1), key=lambda whole: (margin(whole), -whole))
