import math

import pytest

from model.figures import droop, evaluate, main, worst
from model.fits import from_record
from model.trim import trims
from model.loop import Loop
from synthetic_fits import changed, record, write


def second_order_closed_form(zeta, wn):
    """-3 dB bandwidth and phase margin of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    crossover = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    return bandwidth, math.degrees(math.atan(2 * zeta / wn * crossover))


def test_second_order_bandwidth_and_margin_in_closed_form():
    # C2, the Cp2 pole and the sampling delay made negligible: the type-2 loop of R and C1 alone
    icp, kvco, n, r, c = 40e-6, 200e6, 16, 20e3, 32e-12
    loop = Loop(kvco=kvco, icp=icp, n=n, r=r, c1=c, c2=c * 1e-6, f_pole2=1e12, f_reference=1e12)
    wn = math.sqrt(icp * kvco / (n * c))
    zeta = r / 2 * math.sqrt(icp * kvco * c / n)
    bandwidth, margin = second_order_closed_form(zeta, wn)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.005)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.2)


def test_worst_in_either_order():
    assert worst([("a", 2.9), ("b", 2.1)], lambda row: row[1], "min") == ("b", 2.1)
    assert worst([("b", 2.1), ("a", 2.9)], lambda row: row[1], "min") == ("b", 2.1)
    assert worst([("a", 2.9), ("b", 2.1)], lambda row: row[1], "max") == ("a", 2.9)
    assert worst([("b", 2.1), ("a", 2.9)], lambda row: row[1], "max") == ("a", 2.9)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], lambda row: row, "min")
    with pytest.raises(ValueError):
        worst([1, 2], lambda row: row, "least")


def test_droop_known_answer():
    # 2 nA for 100 us on 32.9 pF
    assert droop(from_record(record())) == pytest.approx(6.079e-3, rel=1e-3)


def test_synthetic_corner_figures():
    figures, _ = evaluate(from_record(record()), gain=90)
    assert figures["icp_code_n16"] == 23
    assert figures["band_n12"] == 5
    assert figures["band_n14"] == 8
    assert figures["kvco_800_mhz_per_v"] == pytest.approx(250, rel=1e-6)
    assert 1.8 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 3.3
    assert figures["pm_min_deg"] > 55
    assert 0.5 < figures["relock_us"] < 2
    assert figures["cal_fail_cases"] == 0


def test_droop_taken_either_way():
    up, _ = evaluate(from_record(record()), gain=90)
    down, _ = evaluate(from_record(changed(record(), lambda r: r.update(leakage_a=-2e-9))), gain=90)
    assert up["relock_us"] == pytest.approx(down["relock_us"])


def test_more_droop_relocks_later():
    small, _ = evaluate(from_record(record()), gain=90)
    large, _ = evaluate(from_record(changed(record(), lambda r: r.update(leakage_a=20e-9))), gain=90)
    assert large["relock_us"] > small["relock_us"] + 0.1


def test_swapped_dac_weights_widen_the_loop():
    # The trim picks codes near 23 (bit 4 set, bit 5 clear); with bits 4 and 5 swapped those codes give 16 uA more
    def swap(fits_record):
        for key in ("up_a", "dn_a"):
            currents = fits_record["pump"][key]
            currents[5], currents[6] = currents[6], currents[5]

    clean, _ = evaluate(from_record(record()), gain=90)
    swapped, _ = evaluate(from_record(changed(record(), swap)), gain=90)
    assert clean["bw_max_mhz"] < 3.3 < swapped["bw_max_mhz"]


def test_main_prints_figures(tmp_path, capsys):
    assert main([str(write(tmp_path / "model_fits.json", record()))]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us"} <= set(figures)
    assert "cold_lock_us" not in figures
    assert all(math.isfinite(float(value)) for value in figures.values())


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "model_fits.json")]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err
    assert " = " not in captured.out


def test_main_fails_on_garbled_file(tmp_path, capsys):
    assert main([str(write(tmp_path / "model_fits.json", '{"corner": {"name": "tt"}, "search": '))]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_main_fails_on_a_curve_that_cannot_lock(tmp_path, capsys):
    def slow(fits_record):
        fits_record["curves"]["10"]["frequency_hz"] = [0.9 * hertz for hertz in
                                                      fits_record["curves"]["10"]["frequency_hz"]]

    assert main([str(write(tmp_path / "model_fits.json", changed(record(), slow)))]) == 1
    assert "cannot lock in band 10" in capsys.readouterr().err


def test_extremes_over_every_n_and_reading():
    fits = from_record(record())
    figures, _ = evaluate(fits, gain=90)
    cases = [case for n in range(12, 17) for case in trims(fits, n, gain=90)]
    bandwidths = [case.loop.bandwidth() / 1e6 for case in cases]
    assert figures["bw_min_mhz"] == pytest.approx(min(bandwidths))
    assert figures["bw_max_mhz"] == pytest.approx(max(bandwidths))
    assert figures["pm_min_deg"] == pytest.approx(min(case.loop.phase_margin() for case in cases))
    # the count readings spread the loop: the least difference gives the highest code and the widest loop
    assert {case.reading for case in cases if case.loop.bandwidth() / 1e6 == pytest.approx(max(bandwidths))} \
        == {"least"}
