import json
import math
import pathlib

import numpy as np
import pytest

from model import fit_plant
from model.fits import load
from model.plant import Plant

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases"
CURVES = CASES / "tuning_tt.csv"
FITS = CASES / "model_fits_tt.json"


@pytest.fixture(scope="module")
def params():
    return json.loads((CASES / "plant_tt.json").read_text())


def test_committed_plant_is_what_the_generator_gives(params):
    fits = load(FITS)
    curves = fit_plant.read_curves(CURVES, fits.window_floor, fits.window_ceiling)
    fitted = fit_plant.fit(curves, fits, fit_plant.calforce_drive(json.loads(FITS.read_text())))
    for key, value in fitted.items():
        assert params[key] == pytest.approx(value) if not isinstance(value, dict) else params[key] == value, key


def test_curves_pass_through_the_table(params):
    plant = Plant(params)
    assert plant.frequency(11, 1.2634) == pytest.approx(825.959e6, abs=1e3)
    assert plant.frequency(0, 0.9768) == pytest.approx(384.325e6, abs=1e3)
    assert plant.frequency(15, 1.55) == pytest.approx(1332.248e6, abs=1e3)
    # a 32-cycle window at 50 MHz holds 0.64 us of the ring over 4
    assert plant.count(11, 1.2634, 32) == pytest.approx(825.959e6 / 4 * 0.64e-6, rel=1e-6)


def test_scaling_about_v_mid(params):
    plant = Plant(params, frequency_scale=0.5, gain_scale=0.0)
    v_mid = params["v_mid_v"]
    assert plant.frequency(11, 1.0) == pytest.approx(plant.frequency(11, v_mid))
    assert plant.frequency(11, v_mid) == pytest.approx(Plant(params).frequency(11, v_mid) / 2)


def test_nearest_band_in_both_directions(params):
    curves = fit_plant.read_curves(CURVES, params["window_floor_v"], params["window_ceiling_v"])
    v_mid = params["v_mid_v"]
    middle_10 = Plant(params).frequency(10, v_mid)
    middle_11 = Plant(params).frequency(11, v_mid)
    between = (middle_10 + middle_11) / 2
    assert fit_plant.nearest_band(curves, v_mid, between - 1e6) == 10
    assert fit_plant.nearest_band(curves, v_mid, between + 1e6) == 11


@pytest.mark.parametrize("first, sign", [("reference", 1), ("divided", -1)])
def test_one_comparison_moves_vf_by_its_charge(params, first, sign):
    plant = Plant(params, leakage_a=0.0)
    plant.x[:] = [params["v_mid_v"], params["v_mid_v"], params["v_mid_v"] / params["attenuation"]]
    plant.pins = {"bias_en": 1, "ring_en": 0, "pump_en": 1, "clr": 0, "div_rst": 1, "fix4": 0, "sel": 0,
                  "band": 11, "icp": 26, "nsel": 4}
    (plant.reference_edge if first == "reference" else plant.divided_edge)(0.0)
    plant.advance_filter(1e-9)
    (plant.divided_edge if first == "reference" else plant.reference_edge)(1e-9)
    plant.advance_filter(10e-6)
    charge = 34e-6 * 1e-9
    step = charge / (params["c1_f"] + params["c2_f"])
    assert plant.vf - params["v_mid_v"] == pytest.approx(sign * step, rel=0.01)
    assert plant.comparisons[0] == ((0.0, 1e-9) if first == "reference" else (1e-9, 0.0))


def test_loop_locks_from_v_mid(params):
    plant = Plant(params)
    plant.x[:] = [params["v_mid_v"], params["v_mid_v"], params["v_mid_v"] / params["attenuation"]]
    pins = {"bias_en": 1, "ring_en": 1, "pump_en": 0, "clr": 1, "div_rst": 1, "fix4": 0, "sel": 3,
            "band": 11, "icp": 26, "nsel": 4}
    for cycle in range(40):
        plant.step(cycle * plant.period, pins)
    pins.update(sel=0, clr=0, div_rst=0, pump_en=1)
    for cycle in range(40, 340):
        plant.step(cycle * plant.period, pins)
    reference, divided = plant.comparisons[-1]
    assert plant.frequency(11) == pytest.approx(800e6, rel=20e-6)
    assert abs(divided - reference) < 2e-12


# DIVIDER

def ring_at_800_mhz(params, **changes):
    """Band 11 held at exactly 800 MHz with the pump off and no leakage, divider in reset."""
    plant = Plant({**params, **changes}, leakage_a=0.0)
    a, b, c = plant.curves[11]
    volts = max(np.roots([a, b, c - 800e6]).real, key=lambda root: -abs(root - params["v_mid_v"]))
    plant.x[:] = [volts, volts, volts / params["attenuation"]]
    pins = {"bias_en": 1, "ring_en": 1, "pump_en": 0, "clr": 1, "div_rst": 1, "fix4": 0, "sel": 0, "band": 11,
            "icp": 26, "nsel": 4}
    return plant, pins


def run(plant, pins, first, last, release=None):
    events = []
    for cycle in range(first, last):
        if cycle == release:
            pins.update(clr=0, div_rst=0)
        events += plant.step(cycle * plant.period, dict(pins))
    return events


@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.7])
def test_first_comparison_takes_the_restart_error(params, fraction):
    # the error falls from the greatest to the least as the release comes later in the ring's cycle
    least, greatest = -0.8e-9, 1.1e-9
    plant, pins = ring_at_800_mhz(params, restart_error_s={str(n): [least, greatest] for n in range(12, 17)})
    run(plant, pins, 0, 9)
    plant.phase = math.floor(plant.phase) + 0.999999 - 0.02 * 1.0e-9 * 800e6 + fraction
    plant.phase -= 1.0 if plant.phase % 1.0 < fraction else 0.0
    run(plant, pins, 9, 10)
    expected = greatest - (plant.phase % 1.0) * (greatest - least)
    run(plant, pins, 10, 14, release=10)
    reference, divided = plant.comparisons[0]
    assert reference == pytest.approx(11 * plant.period)
    assert divided - reference == pytest.approx(expected, abs=2e-12)
    assert least - 1e-12 <= divided - reference <= greatest + 1e-12
    # later edges come every N ring periods
    reference, divided = plant.comparisons[1]
    assert divided - reference == pytest.approx(expected, abs=2e-12)


def test_divided_edge_lags_the_ring_by_the_divider_delay(params):
    plant, pins = ring_at_800_mhz(params, divider_delay_s=0.9e-9,
                                  restart_error_s={str(n): [0.0, 0.0] for n in range(12, 17)})
    events = run(plant, pins, 0, 14, release=10)
    rises = [time for time, pin, level in events if pin == "div_clk" and level == 1 and time > 10 * plant.period]
    assert rises[:3] == pytest.approx([220e-9, 240e-9, 260e-9], abs=1e-12)
    assert [divided for _, divided in plant.comparisons] == pytest.approx(rises[:len(plant.comparisons)], abs=1e-15)
    # the ring passed the divider's count at the edge's time less the delay
    crossing = 14 * plant.period - (plant.phase - (plant.next_rise - 16)) / 800e6
    assert min(abs(rise - crossing - 0.9e-9) for rise in rises) < 1e-13


def test_phase_lock_from_the_last_miss(params):
    plant = Plant(params)
    plant.comparisons = [(k * 20e-9, k * 20e-9 + error) for k, error in enumerate([1e-9, -200e-12, 60e-12, 49e-12,
                                                                                    -10e-12, 2e-12, -1e-12])]
    assert plant.phase_lock(0.0, 50e-12) == pytest.approx((60e-9 + 49e-12, 200e-12))
    assert plant.phase_lock(0.0, 50e-12, recent=50e-9) == pytest.approx((60e-9 + 49e-12, 10e-12))
    plant.comparisons.append((140e-9, 140e-9 - 51e-12))
    assert plant.phase_lock(0.0, 50e-12, recent=10e-9)[0] is None
    with pytest.raises(ValueError, match="too few"):
        plant.phase_lock(130e-9, 50e-12)


# CALFORCE

FORCING = {"bias_en": 1, "ring_en": 0, "pump_en": 0, "clr": 1, "div_rst": 1, "fix4": 0, "sel": 3, "band": 11,
           "icp": 23, "nsel": 4}


def calforce_plant(params, **changes):
    """The committed plant with round filter and calforce values, so the answers can be worked by hand."""
    values = {**params, "r_ohm": 20e3, "c1_f": 32e-12, "c2_f": 0.9e-12, "calforce_output_ohm": 2e3,
              "calforce_current_a": 80e-6, "calforce_start_s": 100e-9, "leakage_a": 0.0, **changes}
    return Plant(values)


def force(plant, sel, cycles, start=0):
    for cycle in range(start, start + cycles):
        plant.step(cycle * plant.period, {**FORCING, "sel": sel})
    return start + cycles


def test_forcing_waits_for_the_bias_start(params):
    plant = calforce_plant(params)
    plant.step(0.0, FORCING)
    # 100 ns of start, so the first five periods leave the filter at 0 V and the sixth drives it
    force(plant, 3, 4, start=1)
    assert plant.vf == 0.0 and plant.v1 == 0.0
    force(plant, 3, 2, start=5)
    assert plant.vf > 0.5


def test_c1_follows_through_r_from_0_v(params):
    # vf settles within ns, then C1 charges with tau = C1 (R + R_out) = 0.704 us and vf keeps R_out / (R + R_out)
    # of C1's remaining error: at 2 us after the start C1 is 1.2635 V x exp(-1.9 / 0.704) = 85.0 mV short, vf 7.7 mV
    plant = calforce_plant(params)
    force(plant, 3, 100)
    v_mid = params["v_mid_v"]
    short = v_mid * math.exp(-1.9e-6 / 0.704e-6)
    assert v_mid - plant.v1 == pytest.approx(short, rel=0.02)
    assert v_mid - plant.vf == pytest.approx(short * 2 / 22, rel=0.02)


def test_current_limit_slews_c1(params):
    # 10 uA into 32.9 pF is 0.304 V/us, and the 32/32.9 of it that reaches C1 holds vf 194.5 mV above it
    plant = calforce_plant(params, calforce_current_a=10e-6, calforce_start_s=0.0)
    force(plant, 3, 50)
    assert plant.v1 == pytest.approx(10e-6 / 32.9e-12 * 1e-6, rel=0.02)
    assert plant.vf - plant.v1 == pytest.approx(10e-6 * 20e3 * 32 / 32.9, rel=0.01)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_tap_step_moves_vf_and_leaves_c1(params, first, second):
    plant = calforce_plant(params)
    taps = {1: params["v_lo_v"], 2: params["v_hi_v"]}
    plant.x[:] = [taps[first], taps[first], taps[first] / params["attenuation"]]
    plant.bias_from = -1.0
    plant.pins = {**FORCING, "sel": second}
    step = taps[second] - taps[first]
    # 40 ns: C1 has moved by 1 - exp(-40 / 704) of the step, vf sits R_out / (R + R_out) of the rest away
    plant.advance_filter(40e-9)
    moved = 1 - math.exp(-40e-9 / 0.704e-6)
    assert (plant.v1 - taps[first]) / step == pytest.approx(moved, rel=0.05)
    assert (taps[second] - plant.vf) / step == pytest.approx((1 - moved) * 2 / 22, rel=0.05)


def test_plant_against_the_deck_at_ss(params):
    # bench/blocks/calforce_start.sp at ss, 125 C, 1.71 V on the 20 kOhm, 0.9 pF filter, with R, C1 and C2 read from
    # its waveform and the drive fitted to it. V_mid from 0 V, with the bias enabled on the same edge, came within
    # 10 mV at 2.19 us and left C1 18.5 mV short at 4 us. The plant may be slower, because its output resistance is
    # the one between taps, but by no more than a quarter.
    plant = Plant({**params, "r_ohm": 23861.0, "c1_f": 36.05e-12, "c2_f": 1.041e-12, "v_mid_v": 1.2332,
                   "calforce_output_ohm": 2623.0, "calforce_current_a": 63.6e-6, "calforce_start_s": 140e-9})
    errors = []
    for cycle in range(200):
        plant.step(cycle * plant.period, FORCING)
        errors.append((plant.v_mid - plant.vf, plant.v_mid - plant.v1))
    outside = [cycle for cycle, (vf, _) in enumerate(errors) if abs(vf) > 0.01]
    settled_us = (outside[-1] + 1) * 0.02
    assert 2.19 <= settled_us <= 2.19 * 1.25
    assert 18.5e-3 <= errors[-1][1] <= 18.5e-3 * 1.25


def synthetic_deck(output_ohm, current_limit, delay):
    """calforce's run from power-up through the taps, written by the plant's own network on a 5 ns grid."""
    r, c1, c2 = 20e3, 32e-12, 0.9e-12
    levels = (1.25, 1.16, 1.34, 1.25)
    times = np.arange(0, fit_plant.DECK_START_S + 4 * fit_plant.DECK_SLOT_S, 5e-9)
    vf = np.zeros_like(times)
    v1 = np.zeros_like(times)
    state = (0.0, 0.0)
    for k, level in enumerate(levels):
        begin = fit_plant.DECK_START_S + k * fit_plant.DECK_SLOT_S
        span = (times < begin + fit_plant.DECK_SLOT_S) & ((times >= begin) if k else True)
        start = begin + delay if k == 0 else 0.0
        vf[span], v1[span] = fit_plant.forced_trace(times[span], level, start, r, c1, c2, output_ohm, current_limit,
                                                    state)
        state = (v1[span][-1], vf[span][-1])
    current = c2 * np.gradient(vf, times) + (vf - v1) / r
    return {"time": times, "vf": vf, "v1": v1, "current": current}


def test_calforce_fit_known_answer():
    drive = fit_plant.fit_calforce(synthetic_deck(2500.0, 70e-6, 120e-9), 70e-6)
    assert drive["r_ohm"] == pytest.approx(20e3, rel=0.01)
    assert drive["c1_f"] == pytest.approx(32e-12, rel=0.02)
    assert drive["output_ohm"] == pytest.approx(2500.0, rel=0.05)
    assert drive["current_a"] == pytest.approx(70e-6)
    assert drive["start_s"] == pytest.approx(120e-9, abs=10e-9)


WAVEFORM_HEADER = "time vf v1 ifilter v(xcalforce.vmid) v(xcalforce.vlo) v(xcalforce.vhi)\n"


def test_calforce_fit_needs_the_whole_run():
    cold = synthetic_deck(2500.0, 70e-6, 120e-9)
    short = {name: values[: len(values) // 2] for name, values in cold.items()}
    with pytest.raises(ValueError, match="before its fourth slot"):
        fit_plant.fit_calforce(short, 70e-6)
    with pytest.raises(ValueError, match="not positive"):
        fit_plant.fit_calforce(cold, 0.0)


@pytest.mark.parametrize("text, complaint", [
    ("time vf v1 ifilter\n0 0 0 0\n", "expected the columns"),
    ("time vf v1 ifilter v(x1.vlo) v(x1.vmid) v(x1.vhi)\n0 0 0 0 0 0 0\n", "expected the columns"),
    (WAVEFORM_HEADER + "0 0 0 0 0 0 0\n" * 5, "not a whole run"),
    (WAVEFORM_HEADER + "".join(f"{k}e-9 0 0 x 0 0 0\n" for k in range(200)), "unreadable"),
])
def test_garbled_deck_waveform_fails(tmp_path, text, complaint):
    path = tmp_path / "calforce_start_cold.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=complaint):
        fit_plant.read_waveform(path)


@pytest.mark.parametrize("text, complaint", [
    ("band,vf_v,frequency_mhz\n0,0.9768,abc\n", "unreadable"),
    ("band,vf,frequency_mhz\n0,0.9768,440\n", "columns"),
    ("band,vf_v,frequency_mhz\n" + "".join(f"{b},{v},{500 + 10 * b + 100 * v}\n" for b in range(15)
                                           for v in (0.9768, 1.2634, 1.55)), "bands 0 to 15"),
    ("band,vf_v,frequency_mhz\n" + "".join(f"{b},{v},{500 - 10 * b + 100 * v}\n" for b in range(16)
                                           for v in (0.9768, 1.2634, 1.55)), "not faster"),
    ("band,vf_v,frequency_mhz\n" + "".join(f"{b},{v},{500 + 10 * b + 100 * v}\n" for b in range(16)
                                           for v in (0.9, 1.2634, 1.55)), "window"),
])
def test_garbled_sweep_fails(tmp_path, text, complaint):
    path = tmp_path / "curves.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=complaint):
        fit_plant.read_curves(path, 0.9768, 1.55)
