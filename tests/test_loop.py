import cmath
import dataclasses
import math

import pytest

from model.loop import Loop, pump_current_for
from model.size_loop import nominal


def plan_loop():
    return Loop(kvco=200e6, icp=38e-6, n=16)


def test_sized_loop_known_answer():
    loop = plan_loop()
    assert loop.crossover() == pytest.approx(1.47e6, rel=0.01)
    assert loop.phase_margin() == pytest.approx(62.6, abs=0.2)
    assert loop.bandwidth() == pytest.approx(2.46e6, rel=0.01)


def test_first_plan_exceeds_bandwidth():
    # C1 = 25 pF, C2 = 0.7 pF at 49 uA: 3.37 MHz once the sampling delay and the Cp2 pole are in
    loop = Loop(kvco=200e6, icp=49e-6, n=16, c1=25e-12, c2=0.7e-12)
    assert loop.bandwidth() == pytest.approx(3.37e6, rel=0.01)


def test_twice_the_gain_is_not_the_same_loop():
    loop = plan_loop()
    doubled = loop.scaled(2.0)
    assert doubled.bandwidth() / loop.bandwidth() > 1.6
    assert doubled.phase_margin() < loop.phase_margin() - 3


def test_sampling_delay_costs_phase():
    loop = plan_loop()
    slow = dataclasses.replace(loop, f_reference=25e6)
    assert slow.phase_margin() < loop.phase_margin() - 2


def test_pump_current_for_bandwidth_inverts_bandwidth():
    loop = plan_loop()
    icp = pump_current_for(loop, 2.46e6)
    assert icp == pytest.approx(38e-6, rel=0.02)


def test_nominal_code_for_lower_gain_is_higher():
    high, code_high = nominal(250e6)
    low, code_low = nominal(150e6)
    assert code_low > code_high
    assert low > high


def test_gain_out_of_dac_range_fails():
    with pytest.raises(ValueError):
        nominal(20e6)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(ValueError):
        Loop(kvco=200e6, icp=2e-3, n=16).bandwidth()


def test_lag_and_delay_enter_the_loop_gain_as_their_equations():
    plain = plan_loop()
    slowed = dataclasses.replace(plain, lag=10e-9, delay=2e-9)
    f = 1.5e6
    ratio = slowed.open_loop(f) / plain.open_loop(f)
    w = 2 * math.pi * f
    assert abs(ratio) == pytest.approx(1 / math.hypot(1, w * 10e-9), rel=1e-9)
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(
        -math.degrees(math.atan(w * 10e-9)) - 360 * f * 2e-9, abs=1e-6)


def test_lag_costs_margin_as_its_phase_at_crossover():
    plain = plan_loop()
    lagged = dataclasses.replace(plain, lag=8.8e-9)
    # 8.8 ns at about 1.47 MHz is 4.6 degrees; the crossover moves a little as well
    assert plain.phase_margin() - lagged.phase_margin() == pytest.approx(4.6, abs=0.5)
    assert lagged.bandwidth() > plain.bandwidth()
    delayed = dataclasses.replace(plain, delay=1e-9)
    assert plain.phase_margin() - delayed.phase_margin() == pytest.approx(0.53, abs=0.05)


def test_negative_lag_or_delay_is_refused():
    with pytest.raises(ValueError, match="lag"):
        Loop(kvco=200e6, icp=38e-6, n=16, lag=-1e-9)
    with pytest.raises(ValueError, match="delay"):
        Loop(kvco=200e6, icp=38e-6, n=16, delay=-1e-9)
