# ==============================================================================
# test_ramp.py  Ramp, fast-input and over-range error count tests
# ==============================================================================

import numpy as np
import pytest

from driflash.ramp import (
    RAMP_SAMPLES,
    UNKNOWN,
    CodeRecordError,
    fast_errors,
    fast_expected_codes,
    over_range_errors,
    over_range_levels_mv,
    ramp_errors,
    record_errors,
    record_expected_codes,
    record_length,
    record_levels_mv,
)

LSB = 25.0
OVER_RANGE_START = 144


def ideal_codes(levels_mv, lsb=LSB):
    """Codes of a converter with nominal trips, one per comparator."""
    trips = [(k - 8) * lsb for k in range(1, 16)]
    return [sum(level > trip for trip in trips) for level in levels_mv]


def perfect_record():
    return record_expected_codes()


# ------------------------------------------------------------------------------
# Clean records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lsb", [25.0, 50.0])
def test_ideal_converter_gives_no_error(lsb):
    codes = ideal_codes(record_levels_mv(lsb), lsb)

    assert len(codes) == 148
    assert codes == perfect_record()
    assert record_errors(codes).total == 0


def test_expected_codes():
    codes = perfect_record()

    assert codes[:128] == [i // 8 for i in range(128)]
    assert codes[128:144] == [1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8, 1, 14]
    assert codes[144:] == [15, 1, 0, 14]
    assert fast_expected_codes(3) == [1, 14, 2]
    assert record_length(3) == 135


@pytest.mark.parametrize("lsb, levels", [(25.0, [300.0, -162.5, -300.0, 162.5]),
                                         (50.0, [600.0, -325.0, -600.0, 325.0])])
def test_over_range_levels(lsb, levels):
    assert over_range_levels_mv(lsb) == levels
    assert record_levels_mv(lsb)[OVER_RANGE_START:] == levels
    assert record_levels_mv(lsb, 3)[131:] == levels


def test_numpy_record_is_accepted():
    assert record_errors(np.array(perfect_record(), dtype=np.int64)).total == 0


# ------------------------------------------------------------------------------
# Counted errors
# ------------------------------------------------------------------------------

def test_delayed_record_fails_fast_samples():
    # Every sample holds the code of the one before
    perfect = perfect_record()
    delayed = perfect[:1] + perfect[:-1]

    errors = record_errors(delayed)
    assert errors.ramp.total == 0
    assert errors.fast.wrong_samples == tuple(range(16))
    assert errors.over_range.wrong_samples == (0, 1, 2, 3)
    assert errors.total == 20


def test_one_fast_sample_one_code_off():
    codes = perfect_record()
    codes[128 + 5] += 1

    assert record_errors(codes).fast.wrong_samples == (5,)
    assert record_errors(codes).total == 1


@pytest.mark.parametrize("sample, code", [(0, 14), (1, 2), (2, 1), (3, 13)])
def test_one_over_range_sample_one_code_off(sample, code):
    codes = perfect_record()
    codes[OVER_RANGE_START + sample] = code

    errors = record_errors(codes)
    assert errors.over_range.wrong_samples == (sample,)
    assert errors.total == 1


def test_swapped_over_range_samples_fail():
    # A sign error on the input reads 0 for +1.5 FS and 15 for -1.5 FS
    codes = perfect_record()
    codes[OVER_RANGE_START], codes[OVER_RANGE_START + 2] = 0, 15

    assert record_errors(codes).over_range.wrong_samples == (0, 2)


def test_memory_after_over_range_fails():
    # Each mid-code sample reads one code toward the over-range sample before it
    codes = perfect_record()
    codes[OVER_RANGE_START + 1] = 2
    codes[OVER_RANGE_START + 3] = 13

    assert record_errors(codes).over_range.wrong_samples == (1, 3)
    assert record_errors(codes).total == 2


def test_sample_two_codes_off_is_far():
    codes = perfect_record()
    codes[40] = 7

    assert ramp_errors(codes[:128]).far_samples == (40,)


def test_sample_two_codes_off_counts_as_far_and_falling():
    # The figure is the sum of far samples, missing codes and falling steps,
    # so a spike two codes high is far once and falls back once.
    codes = perfect_record()
    codes[40] = 7

    assert record_errors(codes).total == 2


def test_sample_one_code_off_at_a_step_is_not_counted():
    codes = perfect_record()
    codes[39] = 5
    codes[48] = 5

    assert record_errors(codes).total == 0


@pytest.mark.parametrize("samples, code", [(range(40, 48), 5), (range(0, 8), 0), (range(120, 128), 15)])
def test_missing_code_counts(samples, code):
    codes = perfect_record()
    for i in samples:
        codes[i] = codes[i] + 1 if code == 0 else codes[i] - 1

    errors = ramp_errors(codes[:128])
    assert errors.missing_codes == (code,)
    assert errors.total == 1


def test_falling_step_counts():
    codes = perfect_record()
    codes[47] = 6
    codes[48] = 5

    errors = ramp_errors(codes[:128])
    assert errors.falling_steps == (48,)
    assert errors.total == 1


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length", [0, 128, 144, 147, 149])
def test_wrong_length_fails_clearly(length):
    codes = (perfect_record() * 2)[:length]

    with pytest.raises(CodeRecordError, match=rf"holds {length} samples, expected 148"):
        record_errors(codes)


def test_wrong_ramp_or_fast_length_fails_clearly():
    with pytest.raises(CodeRecordError, match=r"ramp record holds 127 samples, expected 128"):
        ramp_errors(perfect_record()[:127])
    with pytest.raises(CodeRecordError, match=r"fast-input record holds 15 samples, expected 16"):
        fast_errors(perfect_record()[128:143])
    with pytest.raises(CodeRecordError, match=r"over-range record holds 3 samples, expected 4"):
        over_range_errors(perfect_record()[145:])


@pytest.mark.parametrize("value, message", [
    (5.0,  r"sample 40 is not an integer code: 5.0"),
    ("5",  r"sample 40 is not an integer code: '5'"),
    (None, r"sample 40 is not an integer code: None"),
    (True, r"sample 40 is not an integer code: True"),
    (16,   r"sample 40 is 16, outside 0..15"),
    (-1,   r"sample 40 is -1, outside 0..15"),
])
def test_non_code_fails_clearly(value, message):
    codes = perfect_record()
    codes[40] = value

    with pytest.raises(CodeRecordError, match=message):
        record_errors(codes)


@pytest.mark.parametrize("value, message", [
    (15.0, r"sample 144 is not an integer code: 15.0"),
    (16,   r"sample 144 is 16, outside 0..15"),
])
def test_non_code_over_range_sample_fails_clearly(value, message):
    # The clipped code is no reason to accept a value past the top code
    codes = perfect_record()
    codes[OVER_RANGE_START] = value

    with pytest.raises(CodeRecordError, match=message):
        record_errors(codes)


def test_string_record_fails_clearly():
    with pytest.raises(CodeRecordError, match=r"is a string"):
        record_errors("0" * 148)


def test_unknown_samples_count_as_miscoded():
    codes = perfect_record()
    codes[40] = UNKNOWN
    codes[RAMP_SAMPLES + 3] = UNKNOWN
    codes[OVER_RANGE_START + 2] = UNKNOWN

    errors = record_errors(codes)

    assert errors.ramp.far_samples == (40,)
    assert errors.ramp.falling_steps == ()
    assert errors.fast.wrong_samples == (3,)
    assert errors.over_range.wrong_samples == (2,)
    assert errors.total == 3
