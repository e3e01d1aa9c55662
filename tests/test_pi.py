import pytest

from leytra.pi import code_controls, slice_controls


def therm(count):
    return tuple([1] * count + [0] * (16 - count))


@pytest.mark.parametrize("code, units, gray", [
    (0, 0, (0, 0)), (15, 15, (0, 0)),
    (16, 16, (1, 0)), (31, 1, (1, 0)),
    (32, 0, (1, 1)), (47, 15, (1, 1)),
    (48, 16, (0, 1)), (63, 1, (0, 1)),
])
def test_known_codes(code, units, gray):
    assert code_controls(code) == (therm(units), gray)


def test_polarity_flips_only_without_units():
    for code in range(64):
        (old_therm, old_gray), (new_therm, new_gray) = code_controls(code), code_controls(code + 1)
        units_on_b = (sum(old_therm), sum(new_therm))
        if old_gray[0] != new_gray[0]:
            assert 16 in units_on_b
        if old_gray[1] != new_gray[1]:
            assert 0 in units_on_b
        assert abs(units_on_b[1] - units_on_b[0]) == 1


def test_q_slice_runs_sixteen_codes_later():
    assert slice_controls(63) == (code_controls(63), code_controls(15))
    assert slice_controls(20)[1] == (therm(4), (1, 1))


@pytest.mark.parametrize("bad", [None, "3", 2.0, True])
def test_rejects_non_integer_codes(bad):
    with pytest.raises(TypeError):
        code_controls(bad)
