import numpy as np
import pytest

from model.fits import Curve, FitError, from_record, load, pump_from
from synthetic_fits import changed, record, write


def test_synthetic_record_loads():
    fits = from_record(record())
    assert fits.corner == "tt"
    assert sorted(fits.curves) == [5, 6, 7, 8, 9, 10]
    assert fits.ring_start[16] == pytest.approx(1.5e-9)
    assert fits.leakage_hot is None


def test_curve_gain_is_the_local_slope_not_the_chord():
    # f = 800 MHz + 250 MHz/V x + 400 MHz/V^2 x^2 around 1.25 V: slope 250 at 1.25 V, 330 at 1.35 V
    vf = np.linspace(1.1, 1.4, 5)
    curve = Curve(vf, 800e6 + 250e6 * (vf - 1.25) + 400e6 * (vf - 1.25) ** 2)
    assert curve.gain(1.25) == pytest.approx(250e6, rel=1e-6)
    assert curve.gain(1.35) == pytest.approx(330e6, rel=1e-6)
    assert curve.control_for(800e6) == pytest.approx(1.25, abs=1e-9)


def test_curve_gain_below_a_close_pair_is_read_between_its_neighbours():
    # band 11 at ss (model bench, schematic): two sweeps put a pair of points 15 mV apart just above the lock point
    # at 1.0398 V, and a parabola through the four nearest points, all above it, gave 28.8 MHz/V
    volts = np.array([0.8747273, 1.055099729, 1.0698182, 1.16736365, 1.204784957, 1.2649091, 1.279627571, 1.46])
    hertz = np.array([575193823.7, 600773523.4, 603296832.2, 617532378.4, 628287227, 640271974.8, 643258496.8,
                      681203530.9])
    gain = Curve(volts, hertz).gain(1.0398)
    assert 120e6 < gain < 190e6


def test_curve_outside_span_fails():
    vf = np.linspace(1.1, 1.4, 5)
    curve = Curve(vf, 800e6 + 250e6 * (vf - 1.25))
    with pytest.raises(FitError, match="outside the swept span"):
        curve.control_for(900e6)


def test_curve_that_falls_fails():
    vf = np.linspace(1.1, 1.4, 5)
    with pytest.raises(FitError, match="does not rise"):
        Curve(vf, 800e6 - 250e6 * (vf - 1.25))


def test_curve_with_a_glitch_fails():
    vf = np.linspace(1.1, 1.4, 5)
    hertz = 800e6 + 250e6 * (vf - 1.25)
    hertz[2] += 15e6
    with pytest.raises(FitError, match="not smooth"):
        Curve(vf, hertz)


def test_curve_too_short_fails():
    with pytest.raises(FitError, match="points"):
        Curve(np.array([1.1, 1.2, 1.3]), np.array([7e8, 7.1e8, 7.2e8]))


def test_pump_bit_weights_known_answer():
    pump = pump_from(record()["pump"])
    assert pump.current(0) == pytest.approx(8e-6)
    assert pump.current(26) == pytest.approx(34e-6)
    assert pump.current(63) == pytest.approx(71e-6)
    assert pump.unit == pytest.approx(1e-6)


def test_pump_swapped_weights_move_the_current():
    # bits 4 and 5 measured the other way round: code 26 (16 + 8 + 2) gets 32 units for its bit 4, code 40 (32 + 8)
    # 16 for its bit 5
    swapped = record()["pump"]
    swapped["up_a"][6], swapped["up_a"][5] = 24e-6, 40e-6
    swapped["dn_a"][6], swapped["dn_a"][5] = 24e-6, 40e-6
    pump = pump_from(swapped)
    assert pump.current(26) == pytest.approx(50e-6)
    assert pump.current(40) == pytest.approx(32e-6)


def test_pump_up_and_down_kept_apart():
    unequal = record()["pump"]
    unequal["dn_a"] = [value * 1.02 for value in unequal["dn_a"]]
    pump = pump_from(unequal)
    assert pump.up(26) == pytest.approx(34e-6)
    assert pump.down(26) == pytest.approx(34.68e-6)
    assert pump.current(26) == pytest.approx(34.34e-6)


def test_pump_missing_bit_fails():
    short = record()["pump"]
    short["codes"] = [0, 1, 2, 4, 8, 16, 63]
    short["up_a"] = short["up_a"][:6] + short["up_a"][7:]
    short["dn_a"] = short["dn_a"][:6] + short["dn_a"][7:]
    with pytest.raises(FitError, match=r"codes \[32\] were not measured"):
        pump_from(short)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        load(tmp_path / "model_fits.json")


def test_garbled_file_fails(tmp_path):
    text = write(tmp_path / "model_fits.json", record()).read_text()
    write(tmp_path / "cut.json", text[: len(text) // 2])
    with pytest.raises(FitError, match="not JSON"):
        load(tmp_path / "cut.json")


def test_empty_file_fails(tmp_path):
    with pytest.raises(FitError, match="not JSON"):
        load(write(tmp_path / "empty.json", ""))


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("pump"), "no pump"),
    (lambda r: r.pop("r_ohm"), "no r_ohm"),
    (lambda r: r.update(c1_f="32p"), "c1_f is '32p', not a number"),
    (lambda r: r.update(pole_hz=float("nan")), "pole_hz is nan"),
    (lambda r: r.update(c2_f=-0.9e-12), "c2_f is .*not positive"),
    (lambda r: r.update(reset_pulse_s=True), "reset_pulse_s is True"),
    (lambda r: r.update(search={"7": 700e6}), "two or more of bands 0 to 15"),
    (lambda r: r["search"].update({"16": 900e6}), "two or more of bands 0 to 15"),
    (lambda r: r["search"].update({"7": 1e9}), "does not rise with the band"),
    (lambda r: r["ring_start_s"].pop("14"), "N = 12 to 16"),
    (lambda r: r["ring_start_s"].update({"13": 0.0}), "13 is 0.0, not positive"),
    (lambda r: r["curves"]["8"]["frequency_hz"].pop(), "frequency_hz has 4 values, not 5"),
    (lambda r: r.update(curves={}), "no tuning curves"),
    (lambda r: r.update(v_hi_v=1.2), "do not bracket V_mid"),
    (lambda r: r.pop("corner"), "no corner name"),
])
def test_garbled_record_fails(change, message):
    with pytest.raises(FitError, match=message):
        from_record(changed(record(), change))


def test_not_an_object_fails(tmp_path):
    with pytest.raises(FitError, match="does not hold an object"):
        load(write(tmp_path / "list.json", "[1, 2]"))


def test_dynamics_fields_read_when_given():
    fits = from_record({**record(), "c_vf_f": 1.3e-12, "ring_lag_s": 8e-9, "divider_delay_s": 1.5e-9})
    assert (fits.vf_capacitance, fits.ring_lag, fits.divider_delay) == (1.3e-12, 8e-9, 1.5e-9)
    plain = from_record(record())
    assert (plain.vf_capacitance, plain.ring_lag, plain.divider_delay) == (None,) * 3


@pytest.mark.parametrize("key, value, message", [
    ("c_vf_f", 0.0, "not positive"),
    ("ring_lag_s", "8 ns", "not a number"),
    ("ring_lag_s", -1e-9, "ring lag .* not zero or more"),
    ("divider_delay_s", -1e-9, "divider delay .* not zero or more"),
    ("divider_delay_s", float("nan"), "not a number"),
])
def test_garbled_dynamics_field_fails(key, value, message):
    with pytest.raises(FitError, match=message):
        from_record({**record(), key: value})


def with_offsets(offsets):
    return changed(record(), lambda altered: altered.update(static_offset_s=offsets))


def test_static_offset_read_for_every_n():
    fits = from_record(with_offsets({str(n): (n - 10) * 1e-12 for n in range(12, 17)}))
    assert fits.static_offset[12] == pytest.approx(2e-12)
    assert fits.static_offset[16] == pytest.approx(6e-12)
    assert from_record(record()).static_offset is None


def test_static_offset_missing_n_or_garbled_fails():
    with pytest.raises(FitError, match="static offset"):
        from_record(with_offsets({str(n): 1e-12 for n in range(12, 16)}))
    with pytest.raises(FitError):
        from_record(with_offsets({**{str(n): 1e-12 for n in range(12, 16)}, "16": "late"}))
