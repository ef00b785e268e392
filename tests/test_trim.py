import math
import pathlib

import pytest

from model.fits import FitError, from_record, load
from model.size_loop import centre_bandwidth
from model.size_loop import BANDWIDTH_LIMITS
from model.trim import (TRIM_GAIN, bandwidth_extremes, centre_trim_gain, count_differences, derive_trim_gain,
                        locked_point, pump_code, search_band, tap_counts, trims)
from synthetic_fits import changed, record

CASES = pathlib.Path(__file__).parent / "cases"
CORNER_CASES = [load(CASES / f"model_fits_{corner}.json") for corner in ("tt", "ss", "ff")]


def test_search_picks_nearest_in_either_order():
    assert search_band({3: 790e6, 4: 815e6}, 800e6) == 3
    assert search_band({4: 815e6, 3: 790e6}, 800e6) == 3
    assert search_band({3: 780e6, 4: 812e6}, 800e6) == 4
    assert search_band({4: 812e6, 3: 780e6}, 800e6) == 4


def test_partial_search_needs_the_neighbour_toward_the_target():
    # band 4 under the target needs band 5 counted, band 5 over it needs band 4
    with pytest.raises(FitError, match="band 5 beside it was not counted"):
        search_band({3: 760e6, 4: 795e6, 6: 850e6}, 800e6)
    with pytest.raises(FitError, match="band 4 beside it was not counted"):
        search_band({5: 805e6, 6: 850e6}, 800e6)
    assert search_band({4: 795e6, 5: 830e6}, 800e6) == 4
    assert search_band({0: 610e6, 1: 650e6}, 600e6) == 0


def test_search_tie_keeps_lower_band():
    assert search_band({5: 810e6, 4: 790e6}, 800e6) == 4


def test_count_differences_known_answer():
    # 745.2 and 790.8 counts: readings 745 or 746 and 790 or 791
    assert count_differences(745.2, 790.8) == {"least": 44, "nominal": 46, "most": 46}
    assert count_differences(745.6, 790.3) == {"least": 44, "nominal": 44, "most": 46}


def test_pump_code_known_answers():
    # 89 x 16 = 1424: over 43 counts 33.1 units, code 25; over 40 counts 35.6 units, rounded up to code 28
    assert pump_code(43, 16, 89) == (25, False)
    assert pump_code(40, 16, 89) == (28, False)
    assert pump_code(80, 16, 89) == (10, False)


def test_pump_code_saturates_both_ways():
    assert pump_code(10, 16, 89) == (63, True)
    assert pump_code(400, 16, 89) == (0, True)
    assert pump_code(0, 16, 89) == (63, True)
    assert pump_code(-3, 16, 89) == (63, True)


def test_tap_counts_known_answer():
    fits = from_record(record())
    low, high = tap_counts(fits, fits.curves[10])
    # 776.25 and 823.75 MHz over 192 reference cycles, meas_clk at a quarter of the ring
    assert low == pytest.approx(745.2)
    assert high == pytest.approx(790.8)


def test_trim_known_answer():
    fits = from_record(record())
    cases = {case.reading: case for case in trims(fits, 16, gain=90)}
    nominal = cases["nominal"]
    assert nominal.band == 10
    assert nominal.v_lock == pytest.approx(1.25, abs=1e-9)
    assert nominal.kvco == pytest.approx(250e6, rel=1e-6)
    assert nominal.kvco_secant == pytest.approx(250e6, rel=1e-6)
    assert nominal.difference == 46
    # (90 x 16 + 23) // 46 = 31 units, code 23, 31 uA
    assert nominal.code == 23
    assert nominal.loop.icp == pytest.approx(31e-6)
    assert cases["least"].difference == 44
    assert cases["least"].code == 25


def test_trim_holds_gain_over_n():
    fits = from_record(record())
    products = []
    for n in range(12, 17):
        case = {case.reading: case for case in trims(fits, n, gain=90)}["nominal"]
        products.append(case.kvco * case.loop.icp / n)
    assert max(products) / min(products) < 1.08


def test_locked_point_outside_curve_fails():
    base = record(bands=(5, 6, 7, 8, 9, 10))

    def slow(fits_record):
        fits_record["curves"]["10"]["frequency_hz"] = [0.9 * hertz for hertz in
                                                      fits_record["curves"]["10"]["frequency_hz"]]

    with pytest.raises(FitError, match="cannot lock in band 10"):
        locked_point(from_record(changed(base, slow)), 16)


def test_band_without_curve_fails():
    with pytest.raises(FitError, match="band 10, which the search picks for N = 16, has no tuning curve"):
        trims(from_record(record(bands=(5, 6, 7, 8, 9))), 16)


def test_derived_gain_centres_the_synthetic_loop():
    fits = from_record(record())
    gain = derive_trim_gain(fits)
    case = {case.reading: case for case in trims(fits, 16, gain=round(gain))}["nominal"]
    assert case.loop.bandwidth() == pytest.approx(centre_bandwidth(), rel=0.04)


def test_trim_gain_is_centred_over_the_corner_fits():
    assert centre_trim_gain(CORNER_CASES) == TRIM_GAIN


def test_trim_gain_keeps_every_corner_inside_the_limits():
    least, greatest = bandwidth_extremes(CORNER_CASES, TRIM_GAIN)
    assert BANDWIDTH_LIMITS[0] < least and greatest < BANDWIDTH_LIMITS[1]


def test_centred_gain_leaves_more_margin_than_its_neighbours():
    def margin(gain):
        least, greatest = bandwidth_extremes(CORNER_CASES, gain)
        return min(least / BANDWIDTH_LIMITS[0], BANDWIDTH_LIMITS[1] / greatest)

    assert margin(TRIM_GAIN) >= margin(TRIM_GAIN - 1)
    assert margin(TRIM_GAIN) >= margin(TRIM_GAIN + 1)
    assert margin(TRIM_GAIN) > margin(TRIM_GAIN // 2)


def test_centred_gain_of_one_synthetic_corner_centres_its_loops():
    fits = from_record(record())
    gain = centre_trim_gain([fits])
    least, greatest = bandwidth_extremes([fits], gain)
    assert math.sqrt(least * greatest) == pytest.approx(centre_bandwidth(), rel=0.06)


def test_centred_gain_needs_fits():
    with pytest.raises(FitError, match="no corner fits"):
        centre_trim_gain([])


def test_trimmed_loop_takes_the_vf_node_and_the_ring_dynamics():
    dynamics = {"c_vf_f": 1.3e-12, "ring_lag_s": 8e-9, "divider_delay_s": 0.7e-9}
    for case in trims(from_record({**record(), **dynamics}), 16, gain=90):
        assert (case.loop.c2, case.loop.lag, case.loop.delay) == (1.3e-12, 8e-9, 0.7e-9)
    for case in trims(from_record(record()), 16, gain=90):
        assert (case.loop.c2, case.loop.lag, case.loop.delay) == (0.9e-12, 0.0, 0.0)
