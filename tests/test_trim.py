import math

import pytest

from trim.trim import LSB_V, TOP_CODE, TrimError, read_slope, search

STEP = 0.005
ZERO_CODE = 20


def ramp_converter(exact_code, step=STEP, bow_lsb=0.0, zero_code=ZERO_CODE):
    """Ideal converter whose slope is nominal at a fractional trim code."""

    def convert_many(code, inputs):
        error = (code - exact_code) * step
        codes = []
        for vsig in inputs:
            level = vsig / LSB_V
            level += 4 * bow_lsb * (level / 1023) * (1 - level / 1023)
            codes.append(min(1023, math.floor(zero_code + level / (1 + error))))
        return codes

    return convert_many


def test_reading_known_slope():
    fast = read_slope(ramp_converter(20.0), 22)
    assert fast.error == pytest.approx(2 * STEP, abs=0.0005)
    slow = read_slope(ramp_converter(20.0), 18)
    assert slow.error == pytest.approx(-2 * STEP, abs=0.0005)


@pytest.mark.parametrize("exact, expected", [(32.9, 33), (40.2, 40), (32.3, 32), (32.7, 33)])
def test_search_keeps_nearer_neighbour(exact, expected):
    result = search(ramp_converter(exact))
    assert result.code == expected
    assert abs(result.error) <= STEP / 2 + 0.0005


def test_slow_codes_overflow():
    result = search(ramp_converter(57.4, step=0.0045))
    assert result.code == 57
    assert result.readings[0].saturated


def test_bowed_ramp():
    result = search(ramp_converter(30.6, bow_lsb=0.5))
    assert result.code in (30, 31)
    assert abs(result.error) <= STEP / 2 + 0.0015


@pytest.mark.parametrize("exact, end, error", [(-0.6, 0, 0.003), (TOP_CODE + 0.6, TOP_CODE, -0.003)])
def test_just_past_an_end_keeps_the_end_code(exact, end, error):
    result = search(ramp_converter(exact))
    assert result.code == end
    assert result.at_end
    assert result.error == pytest.approx(error, abs=0.0005)


def test_inside_the_range_is_not_at_an_end():
    assert not search(ramp_converter(0.4)).at_end
    assert not search(ramp_converter(TOP_CODE - 0.4)).at_end


@pytest.mark.parametrize("exact", [-3.0, 70.0, -0.9, TOP_CODE + 0.9])
def test_target_outside_range(exact):
    with pytest.raises(TrimError):
        search(ramp_converter(exact))


def test_slope_falling_with_code():
    with pytest.raises(TrimError):
        search(ramp_converter(30.0, step=-STEP))


def test_non_monotonic_bit():
    good = ramp_converter(30.0)

    def convert_many(code, inputs):
        # bit 4 pulls the slope the wrong way
        return good(code - 32 if code & 16 else code, inputs)

    with pytest.raises(TrimError):
        search(convert_many)


@pytest.mark.parametrize("garble", [
    lambda codes: None,
    lambda codes: codes[:-1],
    lambda codes: [str(value) for value in codes],
    lambda codes: [float("nan")] + codes[1:],
    lambda codes: [-1] + codes[1:],
    lambda codes: codes[:3] + [2000] + codes[4:],
    lambda codes: list(reversed(codes)),
])
def test_garbled_codes(garble):
    good = ramp_converter(30.0)
    with pytest.raises(TrimError):
        search(lambda code, inputs: garble(good(code, inputs)))


def test_top_code_in_range():
    assert search(ramp_converter(TOP_CODE - 0.2)).code == TOP_CODE
