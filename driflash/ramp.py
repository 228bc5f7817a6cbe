# ==============================================================================
# ramp.py  Ramp, fast-input and over-range code error counts
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Integral, Real
from typing import Sequence

import numpy as np

from driflash.records import items_of

CODES            = 16
RAMP_SAMPLES     = 128
SAMPLES_PER_CODE = RAMP_SAMPLES // CODES
FAST_SAMPLES     = 16
FAST_PAIRS       = ((1, 14), (2, 13), (3, 12), (4, 11), (5, 10), (6, 9), (7, 8))
OVER_RANGE       = 1.5
OVER_RANGE_CODES = (15, 1, 0, 14)


class CodeRecordError(ValueError):
    """A code record has the wrong length or holds a value that is not a code."""


class _Unknown:
    """A sample whose output bits were neither 0 nor 1 when read."""

    def __repr__(self) -> str:
        return "UNKNOWN"


UNKNOWN = _Unknown()


@dataclass(frozen=True)
class RampErrors:
    far_samples:   tuple[int, ...]
    missing_codes: tuple[int, ...]
    falling_steps: tuple[int, ...]

    @property
    def total(self) -> int:
        return len(self.far_samples) + len(self.missing_codes) + len(self.falling_steps)


@dataclass(frozen=True)
class FastErrors:
    wrong_samples: tuple[int, ...]

    @property
    def total(self) -> int:
        return len(self.wrong_samples)


@dataclass(frozen=True)
class OverRangeErrors:
    wrong_samples: tuple[int, ...]

    @property
    def total(self) -> int:
        return len(self.wrong_samples)


@dataclass(frozen=True)
class RecordErrors:
    ramp: RampErrors
    fast: FastErrors
    over_range: OverRangeErrors

    @property
    def total(self) -> int:
        return self.ramp.total + self.fast.total + self.over_range.total


# ------------------------------------------------------------------------------
# Stimulus and expected codes
# ------------------------------------------------------------------------------

def _lsb(lsb_mv: float) -> float:
    if isinstance(lsb_mv, (bool, np.bool_)) or not isinstance(lsb_mv, Real):
        raise ValueError(f"lsb_mv is not a number: {lsb_mv!r}")
    if not math.isfinite(float(lsb_mv)) or lsb_mv <= 0:
        raise ValueError(f"lsb_mv must be a finite positive number, got {lsb_mv!r}")
    return float(lsb_mv)


def _count(count: int) -> int:
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
        raise ValueError(f"fast sample count must be a positive integer, got {count!r}")
    return int(count)


def ramp_levels_mv(lsb_mv: float) -> list[float]:
    """Differential input of ramp samples 0..127 in mV."""
    lsb = _lsb(lsb_mv)
    full_scale = CODES * lsb
    return [-full_scale / 2.0 + (i + 0.5) * full_scale / RAMP_SAMPLES for i in range(RAMP_SAMPLES)]


def ramp_expected_codes() -> list[int]:
    return [i // SAMPLES_PER_CODE for i in range(RAMP_SAMPLES)]


def fast_expected_codes(count: int = FAST_SAMPLES) -> list[int]:
    """Codes 1, 14, 2, 13, ... 7, 8, then the pairs again from the start."""
    count = _count(count)
    return [FAST_PAIRS[(j // 2) % len(FAST_PAIRS)][j % 2] for j in range(count)]


def fast_levels_mv(lsb_mv: float, count: int = FAST_SAMPLES) -> list[float]:
    """Mid-code input of every fast sample in mV."""
    lsb = _lsb(lsb_mv)
    return [(code - CODES / 2 + 0.5) * lsb for code in fast_expected_codes(count)]


def over_range_expected_codes() -> list[int]:
    """+1.5 FS clipped to 15, mid-code 1, -1.5 FS clipped to 0, mid-code 14."""
    return list(OVER_RANGE_CODES)


def over_range_levels_mv(lsb_mv: float) -> list[float]:
    """Over-range samples at 1.5 times the full-scale peak, each followed by a mid-code sample."""
    lsb = _lsb(lsb_mv)
    peak = OVER_RANGE * CODES / 2 * lsb
    after_top, after_bottom = ((code - CODES / 2 + 0.5) * lsb for code in OVER_RANGE_CODES[1::2])
    return [peak, after_top, -peak, after_bottom]


def record_length(fast_count: int = FAST_SAMPLES) -> int:
    return RAMP_SAMPLES + _count(fast_count) + len(OVER_RANGE_CODES)


def record_levels_mv(lsb_mv: float, fast_count: int = FAST_SAMPLES) -> list[float]:
    """Ramp, fast-input and over-range samples in that order, in mV."""
    return ramp_levels_mv(lsb_mv) + fast_levels_mv(lsb_mv, fast_count) + over_range_levels_mv(lsb_mv)


def record_expected_codes(fast_count: int = FAST_SAMPLES) -> list[int]:
    return ramp_expected_codes() + fast_expected_codes(fast_count) + over_range_expected_codes()


# ------------------------------------------------------------------------------
# Error counts
# ------------------------------------------------------------------------------

def _codes(codes: Sequence[int], length: int, name: str) -> list[int]:
    items = items_of(codes, length, CodeRecordError, f"{name} record", "samples")

    for i, code in enumerate(items):
        if code is UNKNOWN:
            continue
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, Integral):
            raise CodeRecordError(f"{name} sample {i} is not an integer code: {code!r}")
        if not 0 <= code < CODES:
            raise CodeRecordError(f"{name} sample {i} is {code}, outside 0..{CODES - 1}")
    return [code if code is UNKNOWN else int(code) for code in items]


def ramp_errors(codes: Sequence[int]) -> RampErrors:
    """Errors of the 128 ramp samples."""
    record = _codes(codes, RAMP_SAMPLES, "ramp")
    expected = ramp_expected_codes()
    return RampErrors(
        far_samples=tuple(i for i, (code, ideal) in enumerate(zip(record, expected))
                          if code is UNKNOWN or abs(code - ideal) > 1),
        missing_codes=tuple(code for code in range(CODES) if code not in record),
        falling_steps=tuple(i for i in range(1, RAMP_SAMPLES) if UNKNOWN not in (record[i], record[i - 1])
                            and record[i] < record[i - 1]),
    )


def fast_errors(codes: Sequence[int], count: int = FAST_SAMPLES) -> FastErrors:
    """Errors of the fast-input samples, each read 2.5 cycles after its edge."""
    record = _codes(codes, _count(count), "fast-input")
    expected = fast_expected_codes(count)
    return FastErrors(tuple(j for j, (code, ideal) in enumerate(zip(record, expected)) if code != ideal))


def over_range_errors(codes: Sequence[int]) -> OverRangeErrors:
    """Errors of the over-range samples and the mid-code sample after each, all exact."""
    record = _codes(codes, len(OVER_RANGE_CODES), "over-range")
    return OverRangeErrors(tuple(j for j, (code, ideal) in enumerate(zip(record, OVER_RANGE_CODES))
                                 if code != ideal))


def record_errors(codes: Sequence[int], fast_count: int = FAST_SAMPLES) -> RecordErrors:
    """Errors of a full record in the order of record_levels_mv."""
    record = _codes(codes, record_length(fast_count), "record")
    fast_end = RAMP_SAMPLES + _count(fast_count)
    return RecordErrors(ramp_errors(record[:RAMP_SAMPLES]),
                        fast_errors(record[RAMP_SAMPLES:fast_end], fast_count),
                        over_range_errors(record[fast_end:]))
