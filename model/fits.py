import dataclasses
import functools
import json
import math

import numpy as np
from scipy import optimize

BANDS = tuple(range(16))
DIVIDE_RATIOS = tuple(range(12, 17))
CODE_BITS = 6
CURVE_DEGREE = 2
LOCAL_POINTS = 4
CURVE_RESIDUAL_LIMIT = 0.005     # of the band's frequency, a point off its local parabola
DAC_ADDITION_LIMIT = 0.02        # of the pump current at code 63, against the sum of its bits


class FitError(ValueError):
    """A fit file that is missing, garbled or describes a circuit that does not work."""


def number(record, key, where, positive=False):
    if key not in record:
        raise FitError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} is {value!r}, not a number")
    if positive and value <= 0:
        raise FitError(f"{where}: {key} is {value}, not positive")
    return float(value)


def numbers(record, key, where, length=None):
    if key not in record or not isinstance(record[key], list):
        raise FitError(f"{where}: no list {key}")
    values = [number({key: value}, key, where) for value in record[key]]
    if length is not None and len(values) != length:
        raise FitError(f"{where}: {key} has {len(values)} values, not {length}")
    return np.array(values)


@dataclasses.dataclass(frozen=True)
class Curve:
    """Tuning curve of one band: frequency against vf, as least-squares parabolas through four points in a row around
    each voltage, so a sweep across the taps and one across the whole window are read alike."""
    vf: np.ndarray
    hertz: np.ndarray

    def __post_init__(self):
        if len(self.vf) < LOCAL_POINTS:
            raise FitError(f"a curve needs {LOCAL_POINTS} points for a checked parabola, not {len(self.vf)}")
        if np.any(np.diff(self.vf) <= 0):
            raise FitError("curve points are not in rising order of vf")
        if np.any(np.diff(self.hertz) <= 0):
            raise FitError("the band's frequency does not rise with vf")
        for index, volts in enumerate(self.vf):
            off = abs(np.polyval(self.local(volts), volts) - self.hertz[index]) / self.hertz[index]
            if off > CURVE_RESIDUAL_LIMIT:
                raise FitError(f"the point at {volts:.4f} V lies {100 * off:.2f} % off the fitted parabola, "
                               f"so the curve is not smooth")

    def local(self, vf):
        # Points in a row with vf in their middle interval where the curve allows. The nearest points alone can all
        # lie on one side where the sweeps are unevenly spaced, and the parabola's slope outside them is unreliable.
        first = int(np.searchsorted(self.vf, vf)) - LOCAL_POINTS // 2
        first = min(max(first, 0), len(self.vf) - LOCAL_POINTS)
        chosen = slice(first, first + LOCAL_POINTS)
        return _parabola(tuple(self.vf[chosen]), tuple(self.hertz[chosen]))

    def frequency(self, vf):
        return float(np.polyval(self.local(vf), vf))

    def gain(self, vf):
        """Local Kvco, Hz/V, the slope of the fitted parabola."""
        return float(np.polyval(np.polyder(self.local(vf)), vf))

    def control_for(self, hertz):
        """vf that gives the frequency, inside the swept span only."""
        if not self.hertz[0] <= hertz <= self.hertz[-1]:
            raise FitError(f"{hertz / 1e6:.2f} MHz is outside the swept span {self.hertz[0] / 1e6:.2f} to "
                           f"{self.hertz[-1] / 1e6:.2f} MHz ({self.vf[0]:.4f} to {self.vf[-1]:.4f} V)")
        index = min(max(int(np.searchsorted(self.hertz, hertz)), 1), len(self.vf) - 1)
        # The parabola may miss a sampled point by a little, so a target next to one is looked for one interval wider
        for reach in (0, 1):
            low = self.vf[max(index - 1 - reach, 0)]
            high = self.vf[min(index + reach, len(self.vf) - 1)]
            if (self.frequency(low) - hertz) * (self.frequency(high) - hertz) <= 0:
                return float(optimize.brentq(lambda volts: self.frequency(volts) - hertz, low, high, xtol=1e-9))
        raise FitError(f"the fitted curve does not reach {hertz / 1e6:.2f} MHz near {self.vf[index]:.4f} V")


@functools.lru_cache(maxsize=4096)
def _parabola(vf, hertz):
    return np.polyfit(vf, hertz, CURVE_DEGREE)


@dataclasses.dataclass(frozen=True)
class Pump:
    """Pump currents at code 0 and at each bit alone, up and down, at V_mid with cpamp holding vdum."""
    fixed_up: float
    fixed_down: float
    bits_up: tuple
    bits_down: tuple

    def up(self, code):
        return self.fixed_up + sum(weight for bit, weight in enumerate(self.bits_up) if code >> bit & 1)

    def down(self, code):
        return self.fixed_down + sum(weight for bit, weight in enumerate(self.bits_down) if code >> bit & 1)

    def current(self, code):
        if not 0 <= code < 1 << CODE_BITS:
            raise FitError(f"pump code {code} is outside 0 to 63")
        return (self.up(code) + self.down(code)) / 2

    @property
    def unit(self):
        """Mean current of one DAC unit over the six bits."""
        return (sum(self.bits_up) + sum(self.bits_down)) / (2 * ((1 << CODE_BITS) - 1))


@dataclasses.dataclass(frozen=True)
class PumpEnable:
    """Pump currents after pump_en rises, up held from the edge in one pump and down in another, at the codes that
    the trim picks. lead is the time from the enable edge to the first reference edge that the detector compares."""
    codes: tuple
    times: np.ndarray           # s since the enable edge
    up_currents: dict           # code -> A at each time
    down_currents: dict
    lead: float

    def _at(self, table, code, since, settled):
        if code not in table:
            raise FitError(f"the pump after its enable was not measured at code {code}")
        if since < 0:
            return 0.0
        if since > self.times[-1]:
            return settled
        return float(np.interp(since, self.times, table[code]))

    def up(self, code, since, settled):
        """Up current at a time since the enable edge, the settled current after the measured span."""
        return self._at(self.up_currents, code, since, settled)

    def down(self, code, since, settled):
        return self._at(self.down_currents, code, since, settled)


def pump_enable_from(record, where):
    where = f"{where} pump enable"
    if not isinstance(record, dict):
        raise FitError(f"{where}: not an object")
    codes = record.get("codes")
    if not isinstance(codes, list) or not codes \
            or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << CODE_BITS
                   for code in codes):
        raise FitError(f"{where}: codes is not a list of pump codes")
    times = numbers(record, "time_s", where)
    if len(times) < 2 or times[0] != 0 or np.any(np.diff(times) <= 0):
        raise FitError(f"{where}: the times must rise from 0 at the enable edge")
    tables = []
    for key in ("up_a", "dn_a"):
        rows = record.get(key)
        if not isinstance(rows, list) or len(rows) != len(codes):
            raise FitError(f"{where}: {key} needs one list of currents for each code")
        tables.append({code: numbers({key: row}, key, where, len(times)) for code, row in zip(codes, rows)})
    return PumpEnable(tuple(codes), times, tables[0], tables[1], number(record, "lead_s", where, positive=True))


@dataclasses.dataclass(frozen=True)
class Fits:
    corner: str
    f_reference: float
    prescaler: int
    count_cycles: int
    window_floor: float
    window_ceiling: float
    v_mid: float
    v_lo: float
    v_hi: float
    search: dict                # band -> Hz at V_mid
    curves: dict                # band -> Curve
    pump: Pump
    r: float
    c1: float
    c2: float
    atten_gain: float
    pole: float
    reset_pulse: float
    leakage: float              # A out of vf in standby, positive where vf falls, where the bench ran it
    ring_start: dict            # N -> s from ring_en to the first phase 0 edge, at the locked vf, where run
    leakage_hot: float = None   # at 125 C and 1.71 V, where the bench ran it
    restart_error: dict = None  # N -> s of phase error at the first divided edge, one for each release phase
    wake: float = None          # s from ring_en to the first reference edge that the detector sees after standby
    vf_capacitance: float = None    # F on vf at 100 MHz, filter and every other cell on vf together
    ring_lag: float = None          # s, first-order lag from vc to the frequency of phase 0
    divider_delay: float = None     # s from a phase 0 edge to the divided edge that it makes
    pump_enable: PumpEnable = None  # pump currents after pump_en rises, where measured
    static_offset: dict = None      # N -> s by which the divided edge lags the reference where the pump's charge nets zero

    @property
    def loop_c2(self):
        """Capacitance on vf beside C1's branch: the whole node where it was measured, else the filter cell's C2."""
        return self.c2 if self.vf_capacitance is None else self.vf_capacitance


def pump_from(record):
    where = "pump"
    codes = record.get("codes")
    if not isinstance(codes, list) or any(isinstance(code, bool) or not isinstance(code, int) for code in codes):
        raise FitError(f"{where}: codes is not a list of integers")
    up = numbers(record, "up_a", where, len(codes))
    down = numbers(record, "dn_a", where, len(codes))
    needed = [0] + [1 << bit for bit in range(CODE_BITS)]
    missing = [code for code in needed if code not in codes]
    if missing:
        raise FitError(f"{where}: codes {missing} were not measured, so the bit weights are unknown")
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError(f"{where}: a pump current is not positive")
    at = {code: index for index, code in enumerate(codes)}
    bits_up = tuple(float(up[at[1 << bit]] - up[at[0]]) for bit in range(CODE_BITS))
    bits_down = tuple(float(down[at[1 << bit]] - down[at[0]]) for bit in range(CODE_BITS))
    pump = Pump(float(up[at[0]]), float(down[at[0]]), bits_up, bits_down)
    # Every code is built from the bits alone, which holds only where the DAC adds its bits up
    full = (1 << CODE_BITS) - 1
    if full in at:
        for side, measured, built in (("up", up[at[full]], pump.up(full)), ("down", down[at[full]], pump.down(full))):
            if abs(built - measured) > DAC_ADDITION_LIMIT * measured:
                raise FitError(f"{where}: the {side} current at code {full} is {measured * 1e6:.2f} uA, but its bits "
                               f"add up to {built * 1e6:.2f} uA")
    return pump


def from_record(record):
    if not isinstance(record, dict):
        raise FitError("the fit file does not hold an object")
    corner = record.get("corner")
    if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
        raise FitError("no corner name")
    where = f"fits at {corner['name']}"

    # The model bench counts every band at V_mid, the bands of its walk and the rest in one more run
    search_record = record.get("search")
    if not isinstance(search_record, dict) or len(search_record) < 2 \
            or any(not key.isdigit() or int(key) not in BANDS for key in search_record):
        raise FitError(f"{where}: the band search must hold two or more of bands 0 to 15 at V_mid")
    search = {int(key): number(search_record, key, f"{where} search", positive=True)
              for key in sorted(search_record, key=int)}
    counted = sorted(search)
    if any(search[later] <= search[earlier] for earlier, later in zip(counted, counted[1:])):
        raise FitError(f"{where}: the band search does not rise with the band")

    curves_record = record.get("curves")
    if not isinstance(curves_record, dict) or not curves_record:
        raise FitError(f"{where}: no tuning curves")
    curves = {}
    for key, points in curves_record.items():
        if not key.isdigit() or int(key) not in BANDS or not isinstance(points, dict):
            raise FitError(f"{where}: curve {key!r} is not a band")
        vf = numbers(points, "vf_v", f"{where} band {key}")
        hertz = numbers(points, "frequency_hz", f"{where} band {key}", len(vf))
        try:
            curves[int(key)] = Curve(vf, hertz)
        except FitError as error:
            raise FitError(f"{where} band {key}: {error}") from None

    ring_start = None
    start_record = record.get("ring_start_s")
    if start_record is not None:
        if not isinstance(start_record, dict) or sorted(start_record) != sorted(str(n) for n in DIVIDE_RATIOS):
            raise FitError(f"{where}: the ring start delay must be given for N = 12 to 16")
        ring_start = {n: number(start_record, str(n), f"{where} ring start", positive=True) for n in DIVIDE_RATIOS}

    pump_record = record.get("pump")
    if not isinstance(pump_record, dict):
        raise FitError(f"{where}: no pump")

    restart_error = None
    restart_record = record.get("restart_error_s")
    if restart_record is not None:
        if not isinstance(restart_record, dict) or sorted(restart_record) != sorted(str(n) for n in DIVIDE_RATIOS):
            raise FitError(f"{where}: the restart errors must be given for N = 12 to 16")
        restart_error = {n: tuple(numbers(restart_record, str(n), f"{where} restart error")) for n in DIVIDE_RATIOS}
        if any(not errors for errors in restart_error.values()):
            raise FitError(f"{where}: a restart error list is empty")

    static_offset = None
    offset_record = record.get("static_offset_s")
    if offset_record is not None:
        if not isinstance(offset_record, dict) or sorted(offset_record) != sorted(str(n) for n in DIVIDE_RATIOS):
            raise FitError(f"{where}: the static offset must be given for N = 12 to 16")
        static_offset = {n: number(offset_record, str(n), f"{where} static offset") for n in DIVIDE_RATIOS}

    hot = record.get("leakage_hot_a")
    wake = record.get("wake_s")
    dynamics = {}
    for field, key in (("vf_capacitance", "c_vf_f"), ("ring_lag", "ring_lag_s"), ("divider_delay", "divider_delay_s")):
        if record.get(key) is not None:
            dynamics[field] = number(record, key, where, positive=field == "vf_capacitance")
    for field in ("ring_lag", "divider_delay"):
        if dynamics.get(field, 0.0) < 0:
            raise FitError(f"{where}: the {field.replace('_', ' ')} is {dynamics[field]} s, not zero or more")
    enable = record.get("pump_enable")
    fits = Fits(
        corner=corner["name"],
        f_reference=number(record, "f_reference_hz", where, positive=True),
        prescaler=int(number(record, "prescaler", where, positive=True)),
        count_cycles=int(number(record, "kvco_window_cycles", where, positive=True)),
        window_floor=number(record, "window_floor_v", where, positive=True),
        window_ceiling=number(record, "window_ceiling_v", where, positive=True),
        v_mid=number(record, "v_mid_v", where, positive=True),
        v_lo=number(record, "v_lo_v", where, positive=True),
        v_hi=number(record, "v_hi_v", where, positive=True),
        search=search,
        curves=curves,
        pump=pump_from(pump_record),
        r=number(record, "r_ohm", where, positive=True),
        c1=number(record, "c1_f", where, positive=True),
        c2=number(record, "c2_f", where, positive=True),
        atten_gain=number(record, "atten_gain", where, positive=True),
        pole=number(record, "pole_hz", where, positive=True),
        reset_pulse=number(record, "reset_pulse_s", where, positive=True),
        leakage=None if record.get("leakage_a") is None else number(record, "leakage_a", where),
        ring_start=ring_start,
        leakage_hot=None if hot is None else number(record, "leakage_hot_a", where),
        restart_error=restart_error,
        wake=None if wake is None else number(record, "wake_s", where, positive=True),
        pump_enable=None if enable is None else pump_enable_from(enable, where),
        static_offset=static_offset,
        **dynamics,
    )
    if not fits.window_floor < fits.v_lo < fits.v_mid < fits.v_hi < fits.window_ceiling:
        raise FitError(f"{where}: the taps {fits.v_lo:.4f} and {fits.v_hi:.4f} V do not bracket V_mid "
                       f"{fits.v_mid:.4f} V inside the window {fits.window_floor:.4f} to {fits.window_ceiling:.4f} V")
    return fits


def load(path):
    try:
        with open(path) as stream:
            record = json.load(stream)
    except OSError as error:
        raise FitError(f"cannot read the fit file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    return from_record(record)
