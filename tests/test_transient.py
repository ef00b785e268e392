import math

import numpy as np
import pytest

from model.fits import from_record
from model.loop import Loop
from model.trajectory import fitted_trajectory
from model.trajectory import main as trajectory_main
from model.transient import phase_error_trajectory, relock_time, settling_time
from synthetic_fits import record, write

# A second-order loop far below the reference: C2 and the Cp2 pole out of the way, so the continuous closed form
# holds. fn = 56.3 kHz and zeta = 0.884.
ICP, KVCO, N, R, C = 10e-6, 200e6, 16, 5e3, 1e-9


def second_order():
    return Loop(kvco=KVCO, icp=ICP, n=N, r=R, c1=C, c2=C * 1e-4, f_pole2=1e10)


def natural():
    wn = math.sqrt(ICP * KVCO / (N * C))
    zeta = R / 2 * math.sqrt(ICP * KVCO * C / N)
    return wn, zeta, wn * math.sqrt(1 - zeta ** 2)


def test_phase_step_follows_closed_form():
    times, errors = phase_error_trajectory(second_order(), 1e-9, 0.0, 20e-6)
    wn, zeta, wd = natural()
    expected = 1e-9 * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    assert np.max(np.abs(errors - expected)) < 0.02e-9
    assert errors[0] == pytest.approx(1e-9, rel=0.01)


def test_frequency_step_follows_closed_form():
    # 0.1 % slow: the divider falls behind, so the phase error first grows positive
    times, errors = phase_error_trajectory(second_order(), 0.0, -0.001, 20e-6)
    wn, zeta, wd = natural()
    expected = 0.001 * np.exp(-zeta * wn * times) * np.sin(wd * times) / wd
    assert np.max(errors) > 1e-9
    assert np.max(np.abs(errors - expected)) < 0.02 * np.max(expected)


def test_fast_start_leads():
    times, errors = phase_error_trajectory(second_order(), 0.0, 0.001, 5e-6)
    assert np.min(errors) < -1e-9
    assert np.max(errors) < 1e-12


def test_leading_divider_gives_negative_error():
    times, errors = phase_error_trajectory(second_order(), -1e-9, 0.0, 2e-6)
    assert errors[0] == pytest.approx(-1e-9, rel=0.01)
    assert times[0] == pytest.approx(-1e-9, rel=0.01)


def test_twice_the_step_twice_the_error():
    # Linear but for the filter's jump inside each pump pulse, which grows with the square of the error
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    _, once = phase_error_trajectory(loop, 0.5e-9, 0.0, 1e-6)
    _, twice = phase_error_trajectory(loop, 1e-9, 0.0, 1e-6)
    assert np.max(np.abs(twice - 2 * once)) < 0.005e-9


def test_twice_the_pump_settles_faster():
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    slow = relock_time(loop.scaled(0.5), 1e-9, 0.0, 50e-12)
    nominal = relock_time(loop, 1e-9, 0.0, 50e-12)
    assert slow > 1.4 * nominal


def test_sized_loop_relocks_as_the_sizing_model():
    # 1 ns alone settles under 50 ps near 0.96 us; with a 0.6 % slow start near 1.33 us
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    assert relock_time(loop, 1e-9, 0.0, 50e-12) == pytest.approx(0.96e-6, abs=0.06e-6)
    assert relock_time(loop, 1e-9, -0.006, 50e-12) == pytest.approx(1.33e-6, abs=0.08e-6)


def test_pump_mismatch_static_error():
    # In lock the up pulse is e + t_reset long and the down pulse t_reset, so e = t_reset (I_dn - I_up) / I_up
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    _, errors = phase_error_trajectory(loop, 0.0, 0.0, 8e-6, up=34e-6, down=34.68e-6, reset_pulse=400e-12)
    assert errors[-1] == pytest.approx(8e-12, abs=0.2e-12)
    _, errors = phase_error_trajectory(loop, 0.0, 0.0, 8e-6, up=34.68e-6, down=34e-6, reset_pulse=400e-12)
    assert errors[-1] == pytest.approx(-7.84e-12, abs=0.2e-12)


def test_settling_known_answer():
    times = np.arange(10) * 1e-7
    errors = np.array([1e-9, 4e-10, 1e-10, -6e-11, 3e-11, -60e-12, 2e-11, 1e-11, 0, 0])
    assert settling_time(times, errors, 50e-12) == pytest.approx(6e-7)


def test_settling_late_excursion_in_either_order():
    times = np.arange(8) * 1e-7
    early = np.array([1e-9, 1e-11, 1e-11, 1e-11, 2e-10, 1e-11, 1e-11, 1e-11])
    assert settling_time(times, early, 50e-12) == pytest.approx(5e-7)
    assert settling_time(times, -early, 50e-12) == pytest.approx(5e-7)


def test_settling_already_inside():
    assert settling_time(np.array([0.0, 1e-7]), np.array([1e-11, -1e-11]), 50e-12) == 0.0


def test_never_settled_fails():
    with pytest.raises(ValueError, match="end of the run"):
        settling_time(np.arange(3) * 1e-7, np.array([1e-9, 5e-10, 2e-10]), 50e-12)


def test_settling_without_edges_fails():
    with pytest.raises(ValueError):
        settling_time(np.array([]), np.array([]), 50e-12)


def test_unstable_loop_never_relocks():
    loop = Loop(kvco=221e6, icp=2e-3, n=16, f_pole2=26.7e6)
    with pytest.raises(ValueError, match="does not stay under"):
        relock_time(loop, 1e-9, 0.0, 50e-12, longest=8e-6)


def test_fitted_trajectory_is_the_trimmed_loop():
    fits = from_record(record())
    times, errors = fitted_trajectory(fits, 16, 1e-9, 0.0, 2e-6, gain=90)
    # N = 16 trims to code 23 (31 uA) with equal up and down currents and a 400 ps reset pulse
    loop = Loop(kvco=250e6, icp=31e-6, n=16, f_pole2=26.7e6)
    expected_times, expected = phase_error_trajectory(loop, 1e-9, 0.0, 2e-6, reset_pulse=400e-12)
    assert np.allclose(times, expected_times, rtol=0, atol=1e-13)
    assert np.allclose(errors, expected, rtol=0, atol=1e-13)
    assert errors[0] == pytest.approx(1e-9, rel=0.01)


def test_fitted_trajectory_written_as_csv(tmp_path):
    fits_path = write(tmp_path / "model_fits.json", record())
    output = tmp_path / "trajectory.csv"
    assert trajectory_main([str(fits_path), str(output), "--duration", "1e-6"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "time_ns,phase_error_ps"
    first_time, first_error = (float(value) for value in lines[1].split(","))
    assert first_error == pytest.approx(1000, rel=0.01)
    assert len(lines) == 52          # 51 divided edges in 1 us from the first, with its header


def test_fitted_trajectory_of_a_missing_file_fails(tmp_path, capsys):
    assert trajectory_main([str(tmp_path / "none.json"), str(tmp_path / "out.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


# RING LAG AND DIVIDER DELAY

def sized_loop():
    return Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)


def test_ring_lag_slows_the_first_corrections():
    _, prompt = phase_error_trajectory(sized_loop(), 1e-9, 0.0, 0.2e-6)
    _, lagged = phase_error_trajectory(sized_loop(), 1e-9, 0.0, 0.2e-6, lag=10e-9)
    # the first correction of a 10 ns lag behind the 6 ns Cp2 pole is about half the prompt one
    first_prompt = prompt[0] - prompt[1]
    first_lagged = lagged[0] - lagged[1]
    assert 0.3 * first_prompt < first_lagged < 0.7 * first_prompt
    assert lagged[4] > prompt[4] + 20e-12


def test_tiny_lag_is_no_lag():
    times, prompt = phase_error_trajectory(sized_loop(), 1e-9, 0.0, 1e-6)
    lagged_times, lagged = phase_error_trajectory(sized_loop(), 1e-9, 0.0, 1e-6, lag=1e-15)
    assert np.max(np.abs(lagged - prompt)) < 0.01e-12
    assert np.max(np.abs(lagged_times - times)) < 0.01e-12


def test_lag_equal_to_the_pole_still_solves():
    loop = sized_loop()
    _, errors = phase_error_trajectory(loop, 1e-9, 0.0, 1e-6, lag=1 / (2 * math.pi * loop.f_pole2))
    _, near = phase_error_trajectory(loop, 1e-9, 0.0, 1e-6, lag=1.001 / (2 * math.pi * loop.f_pole2))
    assert np.all(np.isfinite(errors))
    assert np.max(np.abs(errors - near)) < 0.5e-12


def test_delay_acts_inside_the_loop_like_a_lag():
    loop = second_order()
    _, plain = phase_error_trajectory(loop, 1e-9, 0.0, 10e-6)
    delayed_times, delayed = phase_error_trajectory(loop, 1e-9, 0.0, 10e-6, delay=100e-9)
    _, lagged = phase_error_trajectory(loop, 1e-9, 0.0, 10e-6, lag=100e-9)
    # the first five divided edges come from ring edges ahead of the first pump pulse
    assert delayed_times[0] == pytest.approx(1e-9, rel=1e-6)
    assert np.all(np.abs(delayed[:5] - 1e-9) < 1e-15)
    assert delayed[5] < 1e-9 - 1e-12
    # far inside the loop's bandwidth a delay acts as a lag of the same length, and not as a shift of the output
    assert np.max(np.abs(delayed[10:] - lagged[10:])) < 0.2 * np.max(np.abs(delayed[10:] - plain[10:]))
    assert np.max(np.abs(delayed - plain)) > 20e-12


def test_negative_lag_or_delay_fails():
    with pytest.raises(ValueError, match="lag"):
        phase_error_trajectory(sized_loop(), 1e-9, 0.0, 1e-6, lag=-1e-9)
    with pytest.raises(ValueError, match="delay"):
        phase_error_trajectory(sized_loop(), 1e-9, 0.0, 1e-6, delay=-1e-9)


def test_fitted_trajectory_takes_the_dynamics_fields():
    dynamics = {"c_vf_f": 1.3e-12, "ring_lag_s": 8e-9, "divider_delay_s": 1.5e-9}
    fits = from_record({**record(), **dynamics})
    times, errors = fitted_trajectory(fits, 16, 1e-9, 0.0, 2e-6, gain=90)
    loop = Loop(kvco=250e6, icp=31e-6, n=16, c2=1.3e-12, f_pole2=26.7e6)
    expected_times, expected = phase_error_trajectory(loop, 1e-9, 0.0, 2e-6, reset_pulse=400e-12, lag=8e-9,
                                                      delay=1.5e-9)
    assert np.allclose(times, expected_times, rtol=0, atol=1e-13)
    assert np.allclose(errors, expected, rtol=0, atol=1e-13)
    _, plain = fitted_trajectory(from_record(record()), 16, 1e-9, 0.0, 2e-6, gain=90)
    count = min(len(errors), len(plain))
    assert np.max(np.abs(errors[:count] - plain[:count])) > 20e-12


# PUMP CURRENT THAT MOVES WITH TIME

def sized_loop():
    return Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)


def test_constant_current_function_is_the_number():
    loop = sized_loop()
    numbers = phase_error_trajectory(loop, 1e-9, 0.0, 2e-6, 30e-6, 30e-6, 300e-12)
    functions = phase_error_trajectory(loop, 1e-9, 0.0, 2e-6, lambda time: 30e-6, lambda time: 30e-6, 300e-12)
    assert np.array_equal(numbers[1], functions[1])


def test_pump_dead_at_first_holds_the_error():
    # no current for the first 0.4 us: the phase error stays at its start until then, and corrects after
    loop = sized_loop()
    times, errors = phase_error_trajectory(loop, 1e-9, 0.0, 2e-6, lambda time: 30e-6 * (time >= 0.4e-6),
                                           lambda time: 30e-6 * (time >= 0.4e-6), 300e-12)
    early = errors[times < 0.38e-6]
    assert np.allclose(early, 1e-9, atol=1e-13)
    assert abs(errors[-1]) < 0.2e-9


def test_static_offset_sets_the_settled_error():
    # matched pump: the loop settles with the divider the offset behind, either sign
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    for offset in (25e-12, -40e-12):
        _, errors = phase_error_trajectory(loop, 0.0, 0.0, 8e-6, up=34e-6, down=34e-6, reset_pulse=400e-12,
                                           offset=offset)
        assert errors[-1] == pytest.approx(offset, abs=0.3e-12)


def test_static_offset_moves_relock_against_the_absolute_error():
    # from a divider 1 ns late the error falls through +45 ps early and must pass -45 ps to get under 50 ps
    loop = Loop(kvco=221e6, icp=34e-6, n=16, f_pole2=26.7e6)
    plain = relock_time(loop, 1e-9, 0.0, 50e-12)
    assert relock_time(loop, 1e-9, 0.0, 50e-12, offset=45e-12) < 0.8 * plain
    assert relock_time(loop, 1e-9, 0.0, 50e-12, offset=-45e-12) > 1.5 * plain
    with pytest.raises(ValueError, match="static offset"):
        phase_error_trajectory(loop, 0.0, 0.0, 1e-6, offset=5e-9)
