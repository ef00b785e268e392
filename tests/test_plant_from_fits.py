import json
import pathlib
import re
import subprocess
import sys

import pytest

from model import fit_plant
from model.fits import FitError, from_record, load
from model.plant import Plant
from model.trim import TRIM_GAIN, centre_trim_gain
from synthetic_fits import V_MID, band_frequency, changed, record, write

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


DRIVE = {"calforce_output_ohm": 2100.0, "calforce_current_a": 75e-6, "calforce_start_s": 60e-9}
RESTART = {str(n): [-0.8e-9 - n * 1e-11, 1.0e-9 + n * 1e-11] for n in range(12, 17)}


def full_record():
    """The synthetic fits with the loop dynamics, the restart errors and calforce's drive that the plant takes."""
    return {**record(), "c_vf_f": 0.5e-12, "ring_lag_s": 8e-9, "divider_delay_s": 0.6e-9, "restart_error_s": RESTART,
            **DRIVE}


@pytest.fixture(scope="module")
def params():
    return fit_plant.corner_plant(from_record(full_record()), fit_plant.calforce_drive(full_record()))


def test_known_answer(params):
    assert params["v_mid_v"] == pytest.approx(V_MID)
    assert params["v_lo_v"] == pytest.approx(1.155)
    assert params["v_hi_v"] == pytest.approx(1.345)
    assert params["attenuation"] == pytest.approx(2.0)
    assert params["icp_unit_a"] == pytest.approx(1e-6)
    assert params["icp_fixed_units"] == pytest.approx(8.0)
    assert params["ring_start_s"] == pytest.approx(1.5e-9)
    assert params["leakage_a"] == pytest.approx(2e-9)
    assert params["c2_f"] == pytest.approx(0.5e-12)
    assert params["divider_delay_s"] == pytest.approx(0.6e-9)
    assert params["restart_error_s"] == RESTART
    assert {key: params[key] for key in DRIVE} == DRIVE
    assert params["trim_gain"] == TRIM_GAIN
    # straight lines 6 % apart with Kvco in proportion to frequency: every band step is 0.06 / (250 / 800) V
    assert params["band_step_v"] == pytest.approx(0.192)


@pytest.mark.parametrize("key, value, field", [
    ("r_ohm", 23e3, "r_ohm"), ("c1_f", 28e-12, "c1_f"), ("c_vf_f", 0.7e-12, "c2_f"), ("pole_hz", 30e6, "pole_hz"),
    ("leakage_a", 5e-12, "leakage_a"), ("divider_delay_s", 0.9e-9, "divider_delay_s"),
    ("calforce_output_ohm", 2600.0, "calforce_output_ohm"), ("calforce_current_a", 60e-6, "calforce_current_a"),
    ("calforce_start_s", 140e-9, "calforce_start_s"),
])
def test_plant_follows_each_fit(key, value, field):
    changed_record = {**full_record(), key: value}
    plant = fit_plant.corner_plant(from_record(changed_record), fit_plant.calforce_drive(changed_record))
    assert plant[field] == pytest.approx(value)


@pytest.mark.parametrize("band", [10, 5, 15, 0])
def test_curves_swept_and_scaled(params, band):
    # bands 5 to 10 were swept, 15 and 0 take the shape of 10 and 5 scaled to their count at V_mid
    plant = Plant(params)
    for volts in (1.155, V_MID, 1.345):
        assert plant.frequency(band, volts) == pytest.approx(band_frequency(band, volts), rel=1e-9)


def test_tap_counts_of_the_trim(params):
    # 776.25 and 823.75 MHz over 192 reference cycles, meas_clk at a quarter of the ring
    plant = Plant(params)
    assert plant.count(10, params["v_lo_v"], 192) == pytest.approx(745.2)
    assert plant.count(10, params["v_hi_v"], 192) == pytest.approx(790.8)


def test_pump_of_a_code(params):
    # code 30 is 38 units of 1 uA
    plant = Plant(params)
    plant.pins = {"pump_en": 1, "icp": 30}
    plant.up, plant.dn = True, False
    assert plant.pump_current() == pytest.approx(38e-6)
    plant.up, plant.dn = False, True
    assert plant.pump_current() == pytest.approx(-38e-6)


def run_generator(*arguments):
    return subprocess.run([sys.executable, "-m", "model.fit_plant", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_generator_writes_a_plant(tmp_path):
    fits = write(tmp_path / "fits.json", full_record())
    output = tmp_path / "plant.json"
    result = run_generator("--fits", fits, output)
    assert result.returncode == 0, result.stderr
    written = json.loads(output.read_text())
    assert written["generated"].startswith("by model/fit_plant.py")
    assert written["v_lo_v"] == pytest.approx(1.155)
    assert sorted(written["curves"], key=int) == [str(band) for band in range(16)]


@pytest.mark.parametrize("content, complaint", [
    (None, "cannot read the fit file"),
    ("{\"corner\": ", "is not JSON"),
    (changed(full_record(), lambda fits: fits.pop("pump")), "no pump"),
    (changed(full_record(), lambda fits: fits["curves"]["10"].update(frequency_hz=[1, 2, "x", 4, 5])), "not a number"),
    (changed(full_record(), lambda fits: fits.update(atten_gain=-0.5)), "not positive"),
    (changed(full_record(), lambda fits: fits.pop("calforce_output_ohm")), "no calforce_output_ohm"),
    (changed(full_record(), lambda fits: fits.update(calforce_current_a="x")), "not a number"),
    (changed(full_record(), lambda fits: fits.update(calforce_start_s=-1e-9)), "out of range"),
    (changed(full_record(), lambda fits: fits.pop("divider_delay_s")), "no divider delay"),
    (changed(full_record(), lambda fits: fits.pop("restart_error_s")), "no restart error"),
])
def test_missing_or_garbled_fits_fail(tmp_path, content, complaint):
    fits = tmp_path / "fits.json"
    if content is not None:
        write(fits, content)
    output = tmp_path / "plant.json"
    result = run_generator("--fits", fits, output)
    assert result.returncode != 0
    assert complaint in result.stderr
    assert not output.exists()
    if content is not None:
        with pytest.raises(FitError, match=complaint):
            fit_plant.corner_plant(load(fits), fit_plant.calforce_drive(json.loads(fits.read_text())))


def test_one_trim_gain_everywhere():
    derived = centre_trim_gain([load(CASES / f"model_fits_{corner}.json") for corner in ("tt", "ss", "ff")])
    rtl = (ROOT / "rtl" / "ankiro_ctrl.sv").read_text()
    default = re.search(r"parameter int TRIM_GAIN = (\d+)", rtl)
    assert default is not None
    assert derived == TRIM_GAIN == int(default.group(1))
    assert json.loads((CASES / "plant_tt.json").read_text())["trim_gain"] == TRIM_GAIN


def test_committed_plant_is_the_fits_at_tt():
    # every part but the curves read straight from the fit file, and the curves straight from the tuning sweep
    fits = json.loads((CASES / "model_fits_tt.json").read_text())
    plant = json.loads((CASES / "plant_tt.json").read_text())
    assert "model/fit_plant.py" in plant["generated"] and "tuning_tt.csv" in plant["generated"]
    assert "model_fits_tt.json" in plant["generated"]
    same = {"r_ohm": "r_ohm", "c1_f": "c1_f", "c2_f": "c_vf_f", "pole_hz": "pole_hz", "leakage_a": "leakage_a",
            "divider_delay_s": "divider_delay_s", "v_lo_v": "v_lo_v", "v_mid_v": "v_mid_v", "v_hi_v": "v_hi_v",
            "window_floor_v": "window_floor_v", "window_ceiling_v": "window_ceiling_v",
            "calforce_output_ohm": "calforce_output_ohm", "calforce_current_a": "calforce_current_a",
            "calforce_start_s": "calforce_start_s", "kvco_window_cycles": "kvco_window_cycles"}
    for field, key in same.items():
        assert plant[field] == pytest.approx(fits[key], rel=1e-9), field
    assert plant["attenuation"] == pytest.approx(1 / fits["atten_gain"], rel=1e-9)
    assert plant["ring_start_s"] == pytest.approx(max(fits["ring_start_s"].values()), rel=1e-9)
    assert plant["restart_error_s"] == {n: [min(errors), max(errors)] for n, errors in fits["restart_error_s"].items()}
    pump = fits["pump"]
    at = {code: k for k, code in enumerate(pump["codes"])}
    bits = sum(pump[side][at[1 << bit]] - pump[side][at[0]] for side in ("up_a", "dn_a") for bit in range(6))
    assert plant["icp_unit_a"] == pytest.approx(bits / 126, rel=1e-9)
    fixed = (pump["up_a"][at[0]] + pump["dn_a"][at[0]]) / 2
    assert plant["icp_fixed_units"] * plant["icp_unit_a"] == pytest.approx(fixed, rel=1e-9)
    rows = [line.split(",") for line in (CASES / "tuning_tt.csv").read_text().split()[1:]]
    for band in range(16):
        points = sorted((float(v), float(f) * 1e6) for b, v, f in rows if int(b) == band)
        assert plant["curves"][str(band)] == {"vf_v": [v for v, _ in points], "frequency_hz": [f for _, f in points]}


def test_logic_plant_takes_the_calforce_step():
    fits = load(CASES / "model_fits_tt.json")
    plant = json.loads((CASES / "plant_tt.json").read_text())
    assert plant["v_hi_v"] - plant["v_lo_v"] == pytest.approx(fits.v_hi - fits.v_lo, abs=2e-4)
    assert (plant["v_hi_v"] + plant["v_lo_v"]) / 2 == pytest.approx(plant["v_mid_v"], abs=1e-4)
