import math
import os

import pytest

from serac_miller import elements, sizing_record, stage_sizing, targets

AREA, GROWTH = 2e-15, 0.15


@pytest.mark.parametrize("side, count", [(30.0, 1), (30.01, 2)])
def test_mim_split_at_the_largest_side(side, count):
    found, split = stage_sizing.mim_split(stage_sizing.mim_value(side, AREA, GROWTH), AREA, GROWTH)
    assert found == count
    assert split <= sizing_record.MAX_MIM_SIDE


def test_mim_split_at_the_largest_count():
    assert stage_sizing.mim_split(stage_sizing.mim_value(30.0, AREA, GROWTH, 8), AREA, GROWTH) == (8, 30.0)
    with pytest.raises(targets.SpecError, match="more than 8 MIM devices"):
        stage_sizing.mim_split(stage_sizing.mim_value(30.01, AREA, GROWTH, 8), AREA, GROWTH)


@pytest.mark.parametrize("capacitance", [0.3e-12, 1e-12, 2.1013e-12, 6e-12])
def test_mim_value_returns_within_the_grid(capacitance):
    count, side = stage_sizing.mim_split(capacitance, AREA, GROWTH)
    assert side == round(side, 2)
    step = stage_sizing.mim_value(side + 0.005, AREA, GROWTH, count) - stage_sizing.mim_value(side, AREA, GROWTH, count)
    assert abs(stage_sizing.mim_value(side, AREA, GROWTH, count) - capacitance) <= step


def test_mim_side_of_1pf():
    assert math.sqrt(500) - 0.15 == pytest.approx(22.2107, abs=1e-4)
    assert stage_sizing.mim_side(1e-12, AREA, GROWTH) == pytest.approx(22.21, abs=1e-9)


def test_mim_constants_from_the_kit():
    assert stage_sizing.mim_constants(os.environ["PDK_ROOT"]) == pytest.approx((2e-15, 0.15), rel=1e-6, abs=0)



def test_mim_constants_comparison_refuses_a_doubled_area():
    area, growth = stage_sizing.mim_constants(os.environ["PDK_ROOT"])
    assert not (2 * area, growth) == pytest.approx((2e-15, 0.15), rel=1e-6, abs=0)

def test_mim_constants_refuse_a_kit_without_growth(tmp_path):
    path = tmp_path / stage_sizing.KIT_MIM
    path.parent.mkdir(parents=True)
    path.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(elements.SizingError, match="no sw_cap_mim_dw"):
        stage_sizing.mim_constants(tmp_path)
