import math

import pytest

from model import figures as figures_module
from model.figures import droop, evaluate, main, relock_cases, worst
from model.fits import from_record
from model.transient import relock_time
from model.trim import trims
from model.loop import Loop
from synthetic_fits import changed, record, write

WAKE = 120e-9
DYNAMICS = {"c_vf_f": 1.3e-12, "ring_lag_s": 8e-9, "divider_delay_s": 0.7e-9}


def restarted(errors=(-1.5e-9,), wake=WAKE, base=None):
    """The synthetic record with the same restart errors at every N, a wake time and the loop's dynamics."""
    fits_record = record() if base is None else base
    fits_record["restart_error_s"] = {str(n): list(errors) for n in range(12, 17)}
    fits_record["wake_s"] = wake
    fits_record.update(DYNAMICS)
    return fits_record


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
    figures, _ = evaluate(from_record(restarted()), gain=90)
    assert figures["icp_code_n16"] == 23
    assert figures["band_n12"] == 5
    assert figures["band_n14"] == 8
    assert figures["kvco_800_mhz_per_v"] == pytest.approx(250, rel=1e-6)
    assert 1.8 < figures["bw_min_mhz"] < figures["bw_max_mhz"] < 3.3
    # the 8 ns ring lag and 1.3 pF on vf take the synthetic loop under 55 degrees at this G
    assert figures["pm_min_deg"] == pytest.approx(53.5, abs=0.3)
    assert 0.5 < figures["relock_us"] < 2
    assert figures["cal_fail_cases"] == 0


def test_droop_taken_either_way():
    up, _ = evaluate(from_record(restarted()), gain=90)
    down, _ = evaluate(from_record(changed(restarted(), lambda r: r.update(leakage_a=-2e-9))), gain=90)
    assert up["relock_us"] == pytest.approx(down["relock_us"])


def test_more_droop_relocks_later():
    small, _ = evaluate(from_record(restarted()), gain=90)
    large, _ = evaluate(from_record(changed(restarted(), lambda r: r.update(leakage_a=20e-9))), gain=90)
    assert large["relock_us"] > small["relock_us"] + 0.1


def test_swapped_dac_weights_widen_the_loop():
    # The trim picks codes near 23 (bit 4 set, bit 5 clear); with bits 4 and 5 swapped those codes give 16 uA more
    def swap(fits_record):
        for key in ("up_a", "dn_a"):
            currents = fits_record["pump"][key]
            currents[5], currents[6] = currents[6], currents[5]

    clean, _ = evaluate(from_record(restarted()), gain=90)
    swapped, _ = evaluate(from_record(changed(restarted(), swap)), gain=90)
    assert clean["bw_max_mhz"] < 3.3 < swapped["bw_max_mhz"]


def test_main_prints_figures(tmp_path, capsys):
    assert main([str(write(tmp_path / "model_fits.json", restarted()))]) == 0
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


def slow_band_10(fits_record):
    fits_record["curves"]["10"]["frequency_hz"] = [0.9 * hertz for hertz in fits_record["curves"]["10"]["frequency_hz"]]


def test_a_curve_that_cannot_lock_leaves_out_the_worst(tmp_path, capsys):
    # N = 16 has no lock point, so no worst over every N is given, while the other N and the fits still are
    assert main([str(write(tmp_path / "model_fits.json", changed(restarted(), slow_band_10)))]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert not {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us", "kvco_800_mhz_per_v", "band_n16"} \
        & set(figures)
    assert {"band_n12", "band_n15", "r_kohm", "droop_mv", "restart_error_min_ps"} <= set(figures)
    assert "N = 16 cannot lock in band 10" in captured.out
    assert "not given, since N = 16 cannot lock" in captured.out


def test_a_chosen_band_without_a_curve_fails(tmp_path, capsys):
    assert main([str(write(tmp_path / "model_fits.json", changed(restarted(), lambda r: r["curves"].pop("10"))))]) \
        == 1
    assert "band 10, which the search picks for N = 16, has no tuning curve" in capsys.readouterr().err


def test_missing_restart_errors_fail(tmp_path, capsys):
    assert main([str(write(tmp_path / "model_fits.json", {**record(), **DYNAMICS}))]) == 1
    captured = capsys.readouterr()
    assert "no restart errors" in captured.err
    assert " = " not in captured.out


def test_relock_rows_take_the_least_and_greatest_restart_error():
    fits = from_record(restarted(errors=(-7e-9, -13e-9, -10e-9)))
    trimmed = trims(fits, 16, gain=90)
    rows = relock_cases(fits, trimmed)
    assert {row[3] for row in rows} == {-13e-9, -7e-9}
    assert len(rows) == len(trimmed) * 2 * 2
    for time, trim, frequency_error, phase_error in rows:
        alone = relock_time(trim.loop, phase_error, frequency_error, 50e-12, fits.pump.up(trim.code),
                            fits.pump.down(trim.code), fits.reset_pulse)
        assert time == pytest.approx(WAKE + alone, abs=1e-12)


def test_relock_takes_the_worse_restart_error_in_either_order():
    late, _ = evaluate(from_record(restarted(errors=(-13e-9, -7e-9))), gain=90)
    early, _ = evaluate(from_record(restarted(errors=(-7e-9, -13e-9))), gain=90)
    small, _ = evaluate(from_record(restarted(errors=(-7e-9,))), gain=90)
    assert late["relock_us"] == early["relock_us"]
    assert late["relock_us"] > small["relock_us"] + 0.1
    assert late["restart_error_min_ps"] == pytest.approx(-13000)
    assert late["restart_error_max_ps"] == pytest.approx(-7000)


def test_wake_added_once():
    long_wake, _ = evaluate(from_record(restarted(wake=220e-9)), gain=90)
    short_wake, _ = evaluate(from_record(restarted(wake=20e-9)), gain=90)
    assert long_wake["relock_us"] - short_wake["relock_us"] == pytest.approx(0.2, abs=1e-9)


def test_unsettled_relock_is_left_out(monkeypatch):
    def never(*args, **kwargs):
        raise ValueError("the phase error does not stay under 50 ps within 32 us")

    monkeypatch.setattr(figures_module, "relock_time", never)
    figures, notes = evaluate(from_record(restarted()), gain=90)
    assert "relock_us" not in figures
    assert figures["bw_min_mhz"] > 1.8
    assert any("not settled" in note for note in notes)


def test_extremes_over_every_n_and_reading():
    fits = from_record(restarted())
    figures, _ = evaluate(fits, gain=90)
    cases = [case for n in range(12, 17) for case in trims(fits, n, gain=90)]
    bandwidths = [case.loop.bandwidth() / 1e6 for case in cases]
    assert figures["bw_min_mhz"] == pytest.approx(min(bandwidths))
    assert figures["bw_max_mhz"] == pytest.approx(max(bandwidths))
    assert figures["pm_min_deg"] == pytest.approx(min(case.loop.phase_margin() for case in cases))
    # the count readings spread the loop: the least difference gives the highest code and the widest loop
    assert {case.reading for case in cases if case.loop.bandwidth() / 1e6 == pytest.approx(max(bandwidths))} \
        == {"least"}


@pytest.mark.parametrize("key, name", [
    ("c_vf_f", "capacitance on vf"), ("ring_lag_s", "ring lag"), ("divider_delay_s", "divider delay")])
def test_missing_dynamics_fail(tmp_path, capsys, key, name):
    assert main([str(write(tmp_path / "model_fits.json", changed(restarted(), lambda r: r.pop(key))))]) == 1
    captured = capsys.readouterr()
    assert f"no {name}" in captured.err
    assert " = " not in captured.out


def test_figures_take_the_loop_with_its_dynamics():
    fits = from_record(restarted())
    figures, _ = evaluate(fits, gain=90)
    assert (figures["c_vf_pf"], figures["ring_lag_ns"], figures["divider_delay_ns"]) == pytest.approx((1.3, 8, 0.7))
    for case in trims(fits, 16, gain=90):
        assert (case.loop.c2, case.loop.lag, case.loop.delay) == (1.3e-12, 8e-9, 0.7e-9)

    # each of the three alone lowers the least margin of the synthetic corner
    def margin(**dynamics):
        return evaluate(from_record({**restarted(), **DYNAMICS, **dynamics}), gain=90)[0]["pm_min_deg"]

    plain = margin(c_vf_f=0.9e-12, ring_lag_s=0.0, divider_delay_s=0.0)
    assert margin(ring_lag_s=0.0, divider_delay_s=0.0) < plain - 2
    assert margin(c_vf_f=0.9e-12, divider_delay_s=0.0) < plain - 3
    assert margin(c_vf_f=0.9e-12, ring_lag_s=0.0) < plain - 0.2
    assert figures["pm_min_deg"] < plain - 6


def test_droop_shared_with_the_whole_vf_node():
    # 2 nA for 100 us on 32 pF and 1.3 pF
    assert droop(from_record(restarted())) == pytest.approx(6.006e-3, rel=1e-3)


def test_relock_runs_the_lagged_loop():
    fits = from_record(restarted(errors=(-10e-9,)))
    case = next(case for case in trims(fits, 16, gain=90) if case.reading == "nominal")
    up, down = fits.pump.up(case.code), fits.pump.down(case.code)
    rows = [row for row in relock_cases(fits, [case]) if row[2] > 0]
    expected = relock_time(case.loop, -10e-9, rows[0][2], 50e-12, up, down, fits.reset_pulse)
    assert rows[0][0] == pytest.approx(WAKE + expected, abs=1e-12)
    prompt = Loop(**{**case.loop.__dict__, "lag": 0.0, "delay": 0.0})
    assert expected != pytest.approx(relock_time(prompt, -10e-9, rows[0][2], 50e-12, up, down, fits.reset_pulse),
                                     abs=5e-9)


# PARTS OF THE FIGURES

def test_loop_part_needs_no_standby_fits(tmp_path, capsys):
    # the record before the model bench's standby runs: no leakage, ring start, restart errors or wake time
    bare = {key: value for key, value in {**record(), **DYNAMICS}.items() if key not in ("leakage_a", "ring_start_s")}
    assert main(["--part", "loop", str(write(tmp_path / "model_fits.json", bare))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert {"bw_min_mhz", "bw_max_mhz", "pm_min_deg"} <= set(figures)
    assert not {"relock_us", "droop_mv", "restart_error_min_ps"} & set(figures)


def test_relock_part_leaves_out_the_loop_rows():
    figures, _ = evaluate(from_record(restarted()), gain=90, parts=("relock",))
    assert "relock_us" in figures
    assert not {"bw_min_mhz", "bw_max_mhz", "pm_min_deg"} & set(figures)


def test_parts_together_give_what_each_gives():
    loop, _ = evaluate(from_record(restarted()), gain=90, parts=("loop",))
    relock, _ = evaluate(from_record(restarted()), gain=90, parts=("relock",))
    both, _ = evaluate(from_record(restarted()), gain=90)
    assert both["bw_max_mhz"] == loop["bw_max_mhz"] and both["relock_us"] == relock["relock_us"]


def test_unknown_part_fails():
    with pytest.raises(ValueError, match="not noise"):
        evaluate(from_record(restarted()), gain=90, parts=("noise",))


def test_codes_cover_every_trim(capsys):
    fits = from_record(restarted())
    expected = sorted({case.code for n in range(12, 17) for case in trims(fits, n)})
    assert figures_module.codes(fits) == expected


# PUMP AFTER ITS ENABLE

def enabled(dead, codes=None, span=2e-6):
    """The restarted record with a pump that delivers nothing for `dead` after its enable edge and then its full
    current, measured at every code the trim picks."""
    fits_record = restarted()
    fits = from_record(fits_record)
    codes = codes if codes is not None else figures_module.codes(fits, gain=90)
    times = [index * 5e-9 for index in range(int(span / 5e-9) + 1)]
    fits_record["pump_enable"] = {
        "codes": codes, "time_s": times, "lead_s": 20e-9,
        "up_a": [[0.0 if time < dead else fits.pump.up(code) for time in times] for code in codes],
        "dn_a": [[0.0 if time < dead else fits.pump.down(code) for time in times] for code in codes],
    }
    return fits_record


def test_prompt_pump_relocks_as_without_the_enable_fit():
    plain, _ = evaluate(from_record(restarted()), gain=90, parts=("relock",))
    prompt, _ = evaluate(from_record(enabled(0.0)), gain=90, parts=("relock",))
    assert prompt["relock_us"] == pytest.approx(plain["relock_us"], abs=0.02)


def test_dead_pump_relocks_later():
    prompt, _ = evaluate(from_record(enabled(0.0)), gain=90, parts=("relock",))
    dead, _ = evaluate(from_record(enabled(0.5e-6)), gain=90, parts=("relock",))
    assert dead["relock_us"] > prompt["relock_us"] + 0.2
    assert dead["pump_up_half_ns"] == pytest.approx(500, abs=5)
    assert dead["pump_up_lost_ns"] == pytest.approx(500, abs=5)
    assert prompt["pump_up_half_ns"] == 0.0


def test_half_time_skips_a_spike_at_the_edge():
    spiked = enabled(0.5e-6)
    for row in spiked["pump_enable"]["dn_a"]:
        row[0] = 160e-6
    figures, _ = evaluate(from_record(spiked), gain=90, parts=("relock",))
    assert figures["pump_dn_half_ns"] == pytest.approx(500, abs=5)


def test_enable_not_measured_at_a_trimmed_code_fails():
    fits = from_record(enabled(0.0, codes=[0]))
    with pytest.raises(ValueError, match="not measured at code"):
        evaluate(fits, gain=90, parts=("relock",))


@pytest.mark.parametrize("change, message", [
    (lambda r: r["pump_enable"].update(time_s=[1e-9, 2e-9]), "times must rise from 0"),
    (lambda r: r["pump_enable"].update(codes=[64]), "not a list of pump codes"),
    (lambda r: r["pump_enable"]["up_a"].pop(), "one list of currents for each code"),
    (lambda r: r["pump_enable"].update(lead_s=0), "lead_s is 0, not positive"),
])
def test_garbled_enable_fails(change, message):
    with pytest.raises(ValueError, match=message):
        from_record(changed(enabled(0.0), change))


# STATIC OFFSET

def offset_record(offset):
    fits_record = restarted(errors=(-1.5e-9,))
    fits_record["static_offset_s"] = {str(n): offset for n in range(12, 17)}
    return fits_record


def test_static_error_follows_the_offset():
    plain, _ = evaluate(from_record(restarted()), gain=90)
    late, _ = evaluate(from_record(offset_record(30e-12)), gain=90)
    early, _ = evaluate(from_record(offset_record(-30e-12)), gain=90)
    for n in range(12, 17):
        assert late[f"static_error_n{n}_ps"] == pytest.approx(plain[f"static_error_n{n}_ps"] + 30, abs=0.5)
        assert early[f"static_error_n{n}_ps"] == pytest.approx(plain[f"static_error_n{n}_ps"] - 30, abs=0.5)


def test_relock_carries_the_offset():
    # from a divider 1.5 ns early the error rises through -30 ps and must pass +30 ps to get under 50 ps
    plain, _ = evaluate(from_record(restarted()), gain=90)
    late, _ = evaluate(from_record(offset_record(30e-12)), gain=90)
    early, _ = evaluate(from_record(offset_record(-30e-12)), gain=90)
    assert early["relock_us"] < plain["relock_us"] < late["relock_us"]
