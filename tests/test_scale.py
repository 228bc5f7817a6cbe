# ==============================================================================
# test_scale.py  Reference scale errors
# ==============================================================================

import pytest

from driflash.scale import scale_errors, worst


def test_scale_errors_against_the_trim_condition():
    errors = scale_errors({(27.0, 1.8): 175.0, (-40.0, 1.71): 157.5, (85.0, 1.89): 192.5})

    assert errors[27.0, 1.8] == 0.0
    assert errors[-40.0, 1.71] == pytest.approx(-10.0)
    assert errors[85.0, 1.89] == pytest.approx(+10.0)


def test_scale_of_a_negative_trip_point_keeps_its_sign():
    errors = scale_errors({(27.0, 1.8): -100.0, (85.0, 1.8): -110.0})
    assert errors[85.0, 1.8] == pytest.approx(10.0)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert worst({(-40.0, 1.71): -4.0, (85.0, 1.89): 3.0}) == ((-40.0, 1.71), -4.0)
    assert worst({(85.0, 1.89): 3.0, (-40.0, 1.71): -4.0}) == ((-40.0, 1.71), -4.0)
    assert worst({(-40.0, 1.71): -3.0, (85.0, 1.89): 4.0}) == ((85.0, 1.89), 4.0)


def test_missing_reference_fails():
    with pytest.raises(ValueError, match="27 C and 1.8 V is missing"):
        scale_errors({(85.0, 1.8): 180.0})
    with pytest.raises(ValueError, match="no scale"):
        scale_errors({(27.0, 1.8): 0.0})
    with pytest.raises(ValueError, match="no scale errors"):
        worst({})
