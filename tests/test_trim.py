import math

import pytest

from eisvogel import trim

# Exponential current against code: I(c) = 1.0 mA * 1.05^c
BASE, RATIO = 1.0, 1.05


def current(code):
    return BASE * RATIO**code


def test_inside_target_is_exact():
    code, reached, code_float = trim.nearest_code(current(4), current(12), current(6.3))
    assert (code, reached) == (6, 1)
    # a factor of 2 in the slope or the offset would move this by whole codes
    assert code_float == pytest.approx(6.3, abs=1e-9)


@pytest.mark.parametrize("target_code, expected", [(7.0, 7), (7.49, 7), (7.51, 8), (7.5, 8)])
def test_rounds_to_nearest(target_code, expected):
    assert trim.nearest_code(current(4), current(12), current(target_code))[:2] == (expected, 1)


@pytest.mark.parametrize("target_code, expected", [(0.0, 0), (15.0, 15)])
def test_end_code_boundary_is_reached(target_code, expected):
    assert trim.nearest_code(current(4), current(12), current(target_code))[:2] == (expected, 1)


@pytest.mark.parametrize("target_code, expected", [(-0.2, 0), (-4.0, 0), (15.2, 15), (22.0, 15)])
def test_beyond_end_codes_not_reached(target_code, expected):
    code, reached, code_float = trim.nearest_code(current(4), current(12), current(target_code))
    assert (code, reached) == (expected, 0)
    assert code_float == pytest.approx(target_code, abs=1e-9)


def test_real_target_with_architecture_currents():
    # 1.2 mA at code 4 and 1.6 mA at code 12 put 1.40 mA at 4 + 8 ln(1.4/1.2) / ln(1.6/1.2)
    code, reached, code_float = trim.nearest_code(1.2, 1.6, 1.40)
    assert code_float == pytest.approx(4 + 8 * math.log(1.4 / 1.2) / math.log(1.6 / 1.2))
    assert (code, reached) == (8, 1)


@pytest.mark.parametrize("i_low, i_high, target", [
    (1.6, 1.2, 1.4), (1.4, 1.4, 1.4), (0.0, 1.4, 1.4), (-1.0, 1.4, 1.4), (1.2, 1.6, 0.0), (1.2, math.nan, 1.4),
])
def test_bad_currents(i_low, i_high, target):
    with pytest.raises(ValueError):
        trim.nearest_code(i_low, i_high, target)


def test_production_trim_calls_and_result():
    asked_idd, asked_gain = [], []

    def measure_idd(code):
        asked_idd.append(code)
        return current(code)

    def measure_gain(code):
        asked_gain.append(code)
        return 12.0

    result = trim.production_trim(measure_idd, measure_gain, target_ma=current(9.2))
    assert asked_idd == [4, 12]
    assert asked_gain == [9]
    assert result.code == 9 and result.trim_reached == 1
    assert result.idd_low_ma == pytest.approx(current(4))
    assert result.idd_high_ma == pytest.approx(current(12))
    assert result.gain_db == 12.0 and result.gain_ok


def test_production_trim_low_gain_and_unreached_target():
    result = trim.production_trim(current, lambda code: 9.5, target_ma=current(17))
    assert (result.code, result.trim_reached) == (15, 0)
    assert not result.gain_ok


def test_production_trim_swapped_currents_fail():
    with pytest.raises(ValueError):
        trim.production_trim(lambda code: current(16 - code), lambda code: 12.0)
