# ==============================================================================
# test_ramp.py  Ramp and fast-input error count tests
# ==============================================================================

import numpy as np
import pytest

from driflash.ramp import (
    RAMP_SAMPLES,
    UNKNOWN,
    CodeRecordError,
    fast_errors,
    fast_expected_codes,
    ramp_errors,
    record_errors,
    record_expected_codes,
    record_levels_mv,
)

LSB = 25.0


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

    assert len(codes) == 144
    assert codes == perfect_record()
    assert record_errors(codes).total == 0


def test_expected_codes():
    codes = perfect_record()

    assert codes[:128] == [i // 8 for i in range(128)]
    assert codes[128:] == [1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8, 1, 14]
    assert fast_expected_codes(3) == [1, 14, 2]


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
    assert errors.total == 16


def test_one_fast_sample_one_code_off():
    codes = perfect_record()
    codes[128 + 5] += 1

    assert record_errors(codes).fast.wrong_samples == (5,)
    assert record_errors(codes).total == 1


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

@pytest.mark.parametrize("length", [0, 128, 143, 145])
def test_wrong_length_fails_clearly(length):
    codes = (perfect_record() * 2)[:length]

    with pytest.raises(CodeRecordError, match=rf"holds {length} samples, expected 144"):
        record_errors(codes)


def test_wrong_ramp_or_fast_length_fails_clearly():
    with pytest.raises(CodeRecordError, match=r"ramp record holds 127 samples, expected 128"):
        ramp_errors(perfect_record()[:127])
    with pytest.raises(CodeRecordError, match=r"fast-input record holds 15 samples, expected 16"):
        fast_errors(perfect_record()[128:143])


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


def test_string_record_fails_clearly():
    with pytest.raises(CodeRecordError, match=r"is a string"):
        record_errors("0" * 144)


def test_unknown_samples_count_as_miscoded():
    codes = perfect_record()
    codes[40] = UNKNOWN
    codes[RAMP_SAMPLES + 3] = UNKNOWN

    errors = record_errors(codes)

    assert errors.ramp.far_samples == (40,)
    assert errors.ramp.falling_steps == ()
    assert errors.fast.wrong_samples == (3,)
    assert errors.total == 2
