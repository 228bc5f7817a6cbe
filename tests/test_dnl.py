# ==============================================================================
# test_dnl.py  DNL and residual measurement tests
# ==============================================================================

import math
from pathlib import Path

import pytest

from driflash.dnl import (
    TripRecordError,
    code_widths,
    dnl,
    linearity,
    linearity_from_csv,
    missing_codes,
    read_trip_csv,
    residual,
    trip_record,
    worst_dnl,
)

CASES = Path(__file__).parent / "cases"
LSB   = 25.0


def nominal_trips(lsb=LSB):
    return [(k - 8) * lsb for k in range(1, 16)]


def shifted_trips(shifts_mv, lsb=LSB):
    """Nominal trips with some comparators moved, keyed by comparator."""
    trips = nominal_trips(lsb)
    for comparator, shift in shifts_mv.items():
        trips[comparator - 1] += shift
    return trips


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_nominal_record_is_ideal():
    figures = linearity(nominal_trips(), LSB)

    assert figures.widths_mv == (LSB,) * 14
    assert figures.dnl == (0.0,) * 14
    assert figures.worst_dnl == 0.0
    assert figures.missing_codes == ()
    assert figures.residual_mv == 0.0


def test_widened_code_gives_half_lsb():
    # Comparator 6 up by half an LSB widens code 5 and narrows code 6
    trips = shifted_trips({6: 12.5})

    figures = dnl(trips, LSB)
    assert figures[4] == pytest.approx(0.5, abs=1e-12)
    assert figures[5] == pytest.approx(-0.5, abs=1e-12)
    assert [value for code, value in enumerate(figures, start=1) if code not in (5, 6)] == [0.0] * 12

    assert worst_dnl(trips, LSB) == pytest.approx((0.5, 5), abs=1e-12)
    assert residual(trips, LSB) == (12.5, 6)


def test_dnl_scales_with_lsb():
    trips = shifted_trips({6: 25.0}, lsb=50.0)

    assert dnl(trips, 50.0)[4] == pytest.approx(0.5, abs=1e-12)
    assert residual(trips, 50.0) == (25.0, 6)


def test_residual_reports_magnitude_of_negative_error():
    assert residual(shifted_trips({3: -7.0}), LSB) == (7.0, 3)


def test_residual_of_common_offset_goes_to_first_comparator():
    trips = [trip + 10.0 for trip in nominal_trips()]

    assert residual(trips, LSB) == pytest.approx((10.0, 1))
    assert dnl(trips, LSB) == pytest.approx([0.0] * 14, abs=1e-12)


def test_good_file():
    figures = linearity_from_csv(CASES / "trips_good.csv", LSB)

    assert figures.widths_mv == (25.0, 25.0, 25.0, 29.0, 21.0, 25.0, 25.0,
                                 25.0, 25.0, 18.5, 31.5, 25.0, 25.0, 25.0)
    assert figures.dnl[3] == pytest.approx(0.16)
    assert figures.dnl[4] == pytest.approx(-0.16)
    assert figures.dnl[9] == pytest.approx(-0.26)
    assert figures.dnl[10] == pytest.approx(0.26)
    assert figures.worst_dnl == pytest.approx(0.26)
    # Codes 10 and 11 are equally wrong
    assert figures.worst_code in (10, 11)
    assert figures.missing_codes == ()
    assert figures.residual_mv == pytest.approx(6.5)
    assert figures.residual_comparator == 11


def test_shuffled_file_is_ordered_by_comparator():
    assert read_trip_csv(CASES / "trips_shuffled.csv") == read_trip_csv(CASES / "trips_good.csv")


# ------------------------------------------------------------------------------
# Worst value in both orders
# ------------------------------------------------------------------------------

def test_larger_error_first():
    # End comparators move a single code each
    trips = shifted_trips({1: -10.0, 15: -5.0})

    assert dnl(trips, LSB)[0] == pytest.approx(0.4)
    assert dnl(trips, LSB)[13] == pytest.approx(-0.2)
    assert worst_dnl(trips, LSB) == pytest.approx((0.4, 1))
    assert residual(trips, LSB) == (10.0, 1)


def test_larger_error_last():
    trips = shifted_trips({1: 5.0, 15: 10.0})

    assert dnl(trips, LSB)[0] == pytest.approx(-0.2)
    assert dnl(trips, LSB)[13] == pytest.approx(0.4)
    assert worst_dnl(trips, LSB) == pytest.approx((0.4, 14))
    assert residual(trips, LSB) == (10.0, 15)


# ------------------------------------------------------------------------------
# Missing codes
# ------------------------------------------------------------------------------

def test_equal_trips_miss_a_code():
    trips = shifted_trips({9: -25.0})

    assert code_widths(trips)[7] == 0.0
    assert dnl(trips, LSB)[7] == -1.0
    assert missing_codes(trips) == [8]


def test_crossing_trips_miss_a_code():
    trips = shifted_trips({9: -30.0})

    assert dnl(trips, LSB)[7:9] == pytest.approx([-1.2, 1.2])
    assert missing_codes(trips) == [8]


def test_swapped_comparators_give_negative_width():
    trips = nominal_trips()
    trips[5], trips[6] = trips[6], trips[5]

    assert code_widths(trips)[4:7] == [50.0, -25.0, 50.0]
    assert missing_codes(trips) == [6]
    assert worst_dnl(trips, LSB) == pytest.approx((2.0, 6))


def test_swapped_file():
    figures = linearity_from_csv(CASES / "trips_swapped.csv", LSB)

    assert figures.widths_mv[5] == -2.0
    assert figures.missing_codes == (6,)
    assert figures.worst_dnl == pytest.approx(1.08)
    assert figures.residual_mv == pytest.approx(27.0)
    assert figures.residual_comparator == 7


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("empty",              r"file is empty"),
    ("truncated",          r"record is truncated, comparators 15 are missing"),
    ("missing_comparator", r"record is truncated, comparators 9 are missing"),
    ("repeated",           r"line 11: comparator 9 is repeated"),
    ("not_a_number",       r"line 8: trip_mv 'abc' of comparator 7 is not a finite number"),
    ("nan",                r"line 8: trip_mv 'nan' of comparator 7 is not a finite number"),
    ("inf",                r"line 14: trip_mv 'inf' of comparator 13 is not a finite number"),
    ("wrong_header",       r"header is 'comparator,trip_v', expected 'comparator,trip_mv'"),
    ("unparsable",         r"line 5: 1 fields, expected 2"),
    ("open_quote",         r"unparsable line"),
])
def test_bad_file_fails_clearly(name, message):
    path = CASES / f"trips_{name}.csv"

    with pytest.raises(TripRecordError, match=message):
        read_trip_csv(path)
    with pytest.raises(TripRecordError, match=message):
        linearity_from_csv(path, LSB)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, message", [
    (math.nan,  r"comparator 7 is not finite"),
    (math.inf,  r"comparator 7 is not finite"),
    (-math.inf, r"comparator 7 is not finite"),
    ("-25",     r"comparator 7 is not a number"),
    (None,      r"comparator 7 is not a number"),
    (True,      r"comparator 7 is not a number"),
])
def test_garbled_record_fails_clearly(value, message):
    trips = nominal_trips()
    trips[6] = value

    with pytest.raises(TripRecordError, match=message):
        linearity(trips, LSB)


@pytest.mark.parametrize("trips, message", [
    (nominal_trips()[:14],           r"holds 14 comparators, expected 15"),
    (nominal_trips() + [200.0],      r"holds 16 comparators, expected 15"),
    ("-175,-150",                    r"is a string"),
    (25.0,                           r"is not a sequence"),
])
def test_wrong_record_shape_fails_clearly(trips, message):
    with pytest.raises(TripRecordError, match=message):
        trip_record(trips)


@pytest.mark.parametrize("lsb", [0.0, -25.0, math.nan, math.inf])
def test_bad_lsb_fails_clearly(lsb):
    with pytest.raises(ValueError, match=r"lsb_mv must be a finite positive number"):
        dnl(nominal_trips(), lsb)
