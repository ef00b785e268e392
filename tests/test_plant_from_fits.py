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


@pytest.fixture(scope="module")
def params():
    return fit_plant.corner_plant(from_record(record()))


def test_known_answer(params):
    assert params["v_mid_v"] == pytest.approx(V_MID)
    assert params["v_lo_v"] == pytest.approx(1.155)
    assert params["v_hi_v"] == pytest.approx(1.345)
    assert params["attenuation"] == pytest.approx(2.0)
    assert params["icp_unit_a"] == pytest.approx(1e-6)
    assert params["icp_fixed_units"] == pytest.approx(8.0)
    assert params["ring_start_s"] == pytest.approx(1.5e-9)
    assert params["leakage_a"] == pytest.approx(2e-9)
    assert params["trim_gain"] == TRIM_GAIN
    # straight lines 6 % apart with Kvco in proportion to frequency: every band step is 0.06 / (250 / 800) V
    assert params["band_step_v"] == pytest.approx(0.192)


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
    fits = write(tmp_path / "fits.json", record())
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
    (changed(record(), lambda fits: fits.pop("pump")), "no pump"),
    (changed(record(), lambda fits: fits["curves"]["10"].update(frequency_hz=[1, 2, "x", 4, 5])), "not a number"),
    (changed(record(), lambda fits: fits.update(atten_gain=-0.5)), "not positive"),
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
            fit_plant.corner_plant(load(fits))


def test_one_trim_gain_everywhere():
    derived = centre_trim_gain([load(CASES / f"model_fits_{corner}.json") for corner in ("tt", "ss", "ff")])
    rtl = (ROOT / "rtl" / "ankiro_ctrl.sv").read_text()
    default = re.search(r"parameter int TRIM_GAIN = (\d+)", rtl)
    assert default is not None
    assert derived == TRIM_GAIN == int(default.group(1))
    assert json.loads((CASES / "plant_tt.json").read_text())["trim_gain"] == TRIM_GAIN


def test_logic_plant_takes_the_calforce_step():
    fits = load(CASES / "model_fits_tt.json")
    plant = json.loads((CASES / "plant_tt.json").read_text())
    assert plant["v_hi_v"] - plant["v_lo_v"] == pytest.approx(fits.v_hi - fits.v_lo, abs=2e-4)
    assert (plant["v_hi_v"] + plant["v_lo_v"]) / 2 == pytest.approx(plant["v_mid_v"], abs=1e-4)


def test_plant_takes_the_whole_vf_node():
    assert fit_plant.corner_plant(from_record(record()))["c2_f"] == pytest.approx(0.9e-12)
    assert fit_plant.corner_plant(from_record({**record(), "c_vf_f": 1.3e-12}))["c2_f"] == pytest.approx(1.3e-12)
