import json
import pathlib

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
    fitted = fit_plant.fit(fit_plant.read_curves(CURVES), load(FITS))
    for key, value in fitted.items():
        assert params[key] == pytest.approx(value) if not isinstance(value, dict) else params[key] == value, key


def test_curves_pass_through_the_table(params):
    plant = Plant(params)
    assert plant.frequency(11, 1.2634) == pytest.approx(815.396e6, abs=1e3)
    assert plant.frequency(0, 0.9768) == pytest.approx(440.147e6, abs=1e3)
    assert plant.frequency(15, 1.55) == pytest.approx(1190.969e6, abs=1e3)
    # a 32-cycle window at 50 MHz holds 0.64 us of the ring over 4
    assert plant.count(11, 1.2634, 32) == pytest.approx(815.396e6 / 4 * 0.64e-6, rel=1e-6)


def test_scaling_about_v_mid(params):
    plant = Plant(params, frequency_scale=0.5, gain_scale=0.0)
    v_mid = params["v_mid_v"]
    assert plant.frequency(11, 1.0) == pytest.approx(plant.frequency(11, v_mid))
    assert plant.frequency(11, v_mid) == pytest.approx(Plant(params).frequency(11, v_mid) / 2)


def test_nearest_band_in_both_directions(params):
    curves = fit_plant.read_curves(CURVES)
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
        fit_plant.read_curves(path)
