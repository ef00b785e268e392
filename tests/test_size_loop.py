import dataclasses
import math
from pathlib import Path

import pytest

from model.fits import FitError, from_record, load
from model.loop import Loop
from model.size_loop import (BANDWIDTH_LIMITS, CORNERS, FILTER, PHASE_MARGIN_TARGET, Corner, corner_from_fits,
                             corner_loop, nominal, reference_ripple, resistor_jitter, resized, spur_dbc,
                             trimmed_estimates, trimmed_figures)
from model.trim import centre_trim_gain, trims
from tests.synthetic_fits import record

CASES = Path(__file__).parent / "cases"
BARE = Corner(1.0, 1.0, 0.0, 0.0, 0.0, 25e6)
DYNAMICS = {"c_vf_f": 1.3e-12, "ring_lag_s": 8e-9, "divider_delay_s": 0.7e-9}
PLAN = (20e3, 32e-12, 0.9e-12)


def synthetic(**values):
    return from_record({**record(), **DYNAMICS, **values})


# CORNER LOOPS
def test_bare_corner_is_the_plan_loop():
    loop = corner_loop(BARE, 200e6, 38e-6, 16, *PLAN)
    assert loop == Loop(kvco=200e6, icp=38e-6, n=16, r=20e3, c1=32e-12, c2=0.9e-12, f_pole2=25e6)
    assert loop.phase_margin() == pytest.approx(62.6, abs=0.2)
    assert loop.bandwidth() == pytest.approx(2.46e6, rel=0.01)


def test_corner_loop_known_answer():
    corner = Corner(1.2, 1.1, 0.4e-12, 10e-9, 0.8e-9, 20e6)
    loop = corner_loop(corner, 250e6, 30e-6, 14, 19e3, 36e-12, 0.1e-12)
    assert loop.r == pytest.approx(22.8e3)
    assert loop.icp == pytest.approx(25e-6)
    assert loop.c1 == pytest.approx(39.6e-12)
    assert loop.c2 == pytest.approx(0.51e-12)
    assert (loop.lag, loop.delay, loop.f_pole2, loop.n, loop.kvco) == (10e-9, 0.8e-9, 20e6, 14, 250e6)


def test_parasitic_and_lag_cost_margin_in_either_order():
    plain = corner_loop(BARE, 200e6, 38e-6, 16, *PLAN)
    loaded = corner_loop(dataclasses.replace(BARE, parasitic=0.4e-12), 200e6, 38e-6, 16, *PLAN)
    lagged = corner_loop(dataclasses.replace(BARE, lag=13.6e-9), 200e6, 38e-6, 16, *PLAN)
    assert plain.phase_margin() > loaded.phase_margin()
    assert plain.phase_margin() > lagged.phase_margin()
    # at the ss lag the cost is about atan(2 pi fc tau) at the crossover, some 7 degrees
    cost = plain.phase_margin() - lagged.phase_margin()
    assert cost == pytest.approx(math.degrees(math.atan(2 * math.pi * lagged.crossover() * 13.6e-9)), abs=1.5)


def test_nominal_centres_the_bandwidth_at_tt():
    icp, code = nominal(287e6)
    assert icp == (8 + code) * 1e-6
    loop = corner_loop(CORNERS["tt"], 287e6, icp, 16, *FILTER)
    assert loop.bandwidth() == pytest.approx(math.sqrt(1.8e6 * 3.3e6), rel=0.03)


def test_nominal_code_falls_with_the_lag():
    # the lag raises the closed loop's peaking, so less current reaches the same bandwidth
    _, plain = nominal(287e6, corner=dataclasses.replace(CORNERS["tt"], lag=0.0))
    _, lagged = nominal(287e6)
    assert (plain, lagged) == (21, 18)


# CORNERS FROM FIT FILES
def test_corner_from_fits_known_answer():
    corner = corner_from_fits(synthetic(), drawn=(16e3, 40e-12, 0.5e-12))
    assert corner.r_factor == pytest.approx(1.25)
    assert corner.c_factor == pytest.approx(0.8)
    assert corner.parasitic == pytest.approx(0.4e-12)
    assert (corner.lag, corner.delay, corner.pole2) == (8e-9, 0.7e-9, 26.7e6)


def test_corner_from_fits_needs_the_dynamics():
    with pytest.raises(FitError, match="ring lag"):
        corner_from_fits(from_record(record()))


def test_corner_from_fits_refuses_a_node_below_the_cell():
    with pytest.raises(FitError, match="less than"):
        corner_from_fits(synthetic(c_vf_f=0.5e-12))


def test_resized_fits_known_answer():
    fits = resized(synthetic(), 19e3, 36e-12, 0.1e-12, drawn=PLAN)
    assert fits.r == pytest.approx(19e3)
    assert fits.c1 == pytest.approx(36e-12)
    assert fits.c2 == pytest.approx(0.1e-12)
    assert fits.vf_capacitance == pytest.approx(0.5e-12)


def test_resized_to_its_own_cell_changes_nothing():
    fits = synthetic()
    same = resized(fits, *PLAN, drawn=PLAN)
    for field in ("r", "c1", "c2", "vf_capacitance"):
        assert getattr(same, field) == pytest.approx(getattr(fits, field))


def test_trimmed_figures_match_the_trim_model():
    fits = synthetic()
    gain, figures = trimmed_figures([fits], *PLAN, drawn=PLAN)
    assert gain == centre_trim_gain([fits])
    loops = [case.loop for n in range(12, 17) for case in trims(fits, n, gain)]
    assert figures["tt"] == pytest.approx((min(loop.bandwidth() for loop in loops),
                                           max(loop.bandwidth() for loop in loops),
                                           min(loop.phase_margin() for loop in loops)))


def test_smaller_cell_c2_raises_the_margin_in_either_order():
    fits = [synthetic()]
    _, small = trimmed_figures(fits, 20e3, 32e-12, 0.1e-12, drawn=PLAN)
    _, large = trimmed_figures(fits, 20e3, 32e-12, 0.9e-12, drawn=PLAN)
    assert small["tt"][2] > large["tt"][2] + 2
    assert large["tt"][2] < small["tt"][2] - 2


# THE DRAWN FILTER
def test_drawn_filter_meets_the_sizing_target_on_the_corner_fits():
    corner_fits = [load(CASES / f"model_fits_{corner}.json") for corner in ("tt", "ss", "ff")]
    _, figures = trimmed_figures(corner_fits, *FILTER)
    for least, greatest, margin in figures.values():
        assert BANDWIDTH_LIMITS[0] * 1.02 < least and greatest < BANDWIDTH_LIMITS[1] / 1.02
        assert margin >= PHASE_MARGIN_TARGET


# RIPPLE, SPUR AND RESISTOR NOISE ESTIMATES
def test_ripple_known_answer():
    # at 50 MHz C1 is a short against R, so Z is R against the node's 0.5 pF: 6.04 kOhm
    loop = Loop(kvco=200e6, icp=25e-6, n=16, r=19e3, c1=36e-12, c2=0.5e-12, f_pole2=25e6)
    at_vf, at_vc = reference_ripple(loop, 1e-15, 0.5)
    assert at_vf == pytest.approx(2 * 1e-15 * 50e6 * 6035, rel=0.02)
    assert at_vc == pytest.approx(at_vf * 0.5 / math.sqrt(5), rel=1e-6)


def test_ripple_grows_as_the_node_shrinks_in_either_order():
    small = Loop(kvco=200e6, icp=25e-6, n=16, r=19e3, c1=36e-12, c2=0.5e-12)
    large = dataclasses.replace(small, c2=1.3e-12)
    assert reference_ripple(small, 1e-15, 0.5)[0] > 2 * reference_ripple(large, 1e-15, 0.5)[0]
    assert reference_ripple(large, 1e-15, 0.5)[1] < reference_ripple(small, 1e-15, 0.5)[1] / 2


def test_spur_known_answer():
    # 1 mV at 200 MHz/V is 200 kHz of deviation at 50 MHz, a sideband of 2e-3 (-54.0 dBc)
    loop = Loop(kvco=200e6, icp=25e-6, n=16, f_pole2=1e15)
    assert spur_dbc(loop, 1e-3) == pytest.approx(-53.98, abs=0.01)
    assert spur_dbc(dataclasses.replace(loop, f_pole2=50e6), 1e-3) == pytest.approx(-53.98 - 3.01, abs=0.01)


def test_resistor_jitter_scales_with_temperature():
    loop = corner_loop(CORNERS["tt"], 287e6, 25e-6, 16, *FILTER)
    cold = resistor_jitter(loop, temperature=200.0)
    assert resistor_jitter(loop, temperature=400.0) == pytest.approx(math.sqrt(2) * cold, rel=1e-9)
    assert 0.5e-12 < resistor_jitter(loop) < 5e-12


def test_larger_resistor_costs_jitter():
    # the same crossover with R and Icp traded keeps the loop near, and the noise follows R
    low = corner_loop(CORNERS["tt"], 287e6, 25e-6, 16, 19e3, 36e-12, 0.1e-12)
    high = corner_loop(CORNERS["tt"], 287e6, 25e-6 * 19 / 25, 16, 25e3, 36e-12, 0.1e-12)
    assert resistor_jitter(high) > 1.1 * resistor_jitter(low)
    assert resistor_jitter(low) < resistor_jitter(high) / 1.1


def test_estimates_for_every_corner():
    rows = trimmed_estimates([synthetic()], *PLAN, gain=90, drawn=PLAN)
    at_vf, at_vc, spur, jitter = rows["tt"]
    assert at_vc < at_vf
    assert spur < -40
    assert jitter > 0


def test_typed_corners_match_the_corner_fits():
    for name in ("tt", "ss", "ff"):
        measured = corner_from_fits(load(CASES / f"model_fits_{name}.json"))
        typed = CORNERS[name]
        for field in ("r_factor", "c_factor", "parasitic", "lag", "delay", "pole2"):
            assert getattr(typed, field) == pytest.approx(getattr(measured, field), rel=0.01), (name, field)
