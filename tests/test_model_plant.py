import json
import pathlib

import pytest

from model.plant import Plant

PARAMS = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "plant_tt.json").read_text())


def with_offsets(offsets):
    return {**PARAMS, "static_offset_s": {str(n): offset for n, offset in offsets.items()}}


def test_comparison_takes_the_edge_not_the_detector_time():
    plant = Plant(with_offsets({n: 30e-12 for n in range(12, 17)}))
    plant.offset = 30e-12
    plant.reference_edge(0.0)
    plant.divided_edge(1e-9)
    plant.divided_edge(20.5e-9)
    plant.reference_edge(21e-9)
    assert plant.comparisons[0] == pytest.approx((0.0, 1.03e-9))
    assert plant.comparisons[1] == pytest.approx((21e-9, 20.53e-9))


def test_offset_follows_n():
    plant = Plant(with_offsets({12: -20e-12, 13: 0, 14: 0, 15: 0, 16: 40e-12}))
    assert plant.static_offset[12] == pytest.approx(-20e-12)
    assert plant.static_offset[16] == pytest.approx(40e-12)
    assert Plant(PARAMS).static_offset == {}


def test_offset_past_the_divider_delay_fails():
    with pytest.raises(ValueError, match="static offset"):
        Plant(with_offsets({n: 2 * PARAMS["divider_delay_s"] for n in range(12, 17)}))
