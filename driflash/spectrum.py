# ==============================================================================
# spectrum.py  SNDR and SFDR of a coherently sampled sine
# ==============================================================================

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from numbers import Integral
from pathlib import Path
from typing import Sequence

import numpy as np

from driflash.records import items_of

BITS            = 4
MIN_SAMPLES     = 16
HARMONICS       = 9
LEAKAGE_LIMIT   = 20.0

_CODE = re.compile(r"\d+")


class RecordError(ValueError):
    """A code record is truncated or garbled."""


class CoherenceError(ValueError):
    """A code record does not hold a coherently sampled sine at its bin M."""


@dataclass(frozen=True)
class Spectrum:
    sndr_db:  float
    sfdr_db:  float
    spur_bin: int
    leakage:  float


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def code_record(codes: Sequence[int], samples: int, bits: int = BITS) -> np.ndarray:
    """Checks a record of samples codes, each an integer in 0 .. 2**bits - 1."""
    items = items_of(codes, samples, RecordError, "code record", "codes")

    top = (1 << bits) - 1
    for n, code in enumerate(items):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, Integral):
            raise RecordError(f"code {n} is not an integer: {code!r}")
        if not 0 <= code <= top:
            raise RecordError(f"code {n} is {code}, outside 0..{top}")
    return np.array(items, dtype=np.int64)


def read_codes(path: str | Path, samples: int, bits: int = BITS) -> np.ndarray:
    """Reads a record written one code a line, as decimal integers."""
    top = (1 << bits) - 1
    codes = []
    with open(path, encoding="ascii", errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            text = line.strip()
            if not text:
                raise RecordError(f"{path} line {number}: line is empty, a code is missing")
            if not _CODE.fullmatch(text):
                raise RecordError(f"{path} line {number}: {text!r} is not a code")
            code = int(text)
            if code > top:
                raise RecordError(f"{path} line {number}: code {code} is outside 0..{top}")
            codes.append(code)
    if len(codes) != samples:
        raise RecordError(f"{path}: record holds {len(codes)} codes, expected {samples}")
    return np.array(codes, dtype=np.int64)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _folded(k: int, samples: int) -> int:
    k %= samples
    return min(k, samples - k)


def check_bins(cycles: int, samples: int) -> None:
    """Checks that a sine of cycles periods in samples is coherent and visits samples distinct phases."""
    for value, name in ((cycles, "cycles"), (samples, "samples")):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral):
            raise CoherenceError(f"{name} is not an integer: {value!r}")
    if samples < MIN_SAMPLES:
        raise CoherenceError(f"record of {samples} samples is shorter than {MIN_SAMPLES}")
    if not 0 < cycles < samples / 2:
        raise CoherenceError(f"bin {cycles} is outside 1..{(samples - 1) // 2} for {samples} samples")
    common = math.gcd(cycles, samples)
    if common != 1:
        raise CoherenceError(f"M = {cycles} and N = {samples} share the factor {common}, so the record "
                             f"repeats every {samples // common} samples")


def one_sided_power(codes: np.ndarray) -> np.ndarray:
    """Power of bins 0 .. N/2 of the record with its mean removed, each bin holding both of its halves."""
    samples = len(codes)
    power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    folded = power[: samples // 2 + 1].copy()
    folded[1 : (samples + 1) // 2] += power[: samples // 2 : -1]
    return folded


def measure(codes: Sequence[int], cycles: int, samples: int, bits: int = BITS) -> Spectrum:
    """SNDR and SFDR of a record of samples codes holding cycles periods of a sine, without a window."""
    record = code_record(codes, samples, bits)
    check_bins(cycles, samples)
    power = one_sided_power(record.astype(float))

    signal = power[cycles]
    if signal <= 0.0:
        raise RecordError(f"bin {cycles} holds no power, the record carries no sine there")
    others = np.ones(len(power), dtype=bool)
    others[[0, cycles]] = False
    distortion = power[others].sum()
    if distortion <= 0.0:
        raise RecordError("record holds no noise or distortion, so its SNDR cannot be measured")

    # Leakage test
    # A sine off its bin spreads into the bins beside M, while a coherent record
    # fills them only like any other bin. Bins where a low harmonic folds are
    # left out, as a coherent converter's distortion may land there.
    harmonics = {_folded(h * cycles, samples) for h in range(2, HARMONICS + 1)}
    beside = [k for k in (cycles - 1, cycles + 1) if 1 <= k < len(power) and k not in harmonics]
    if not beside:
        raise CoherenceError(f"both bins beside M = {cycles} hold low harmonics, so the record's leakage "
                             "cannot be tested")
    floor = others.copy()
    floor[beside] = False
    mean_floor = power[floor].mean()
    leakage = power[beside].mean() / mean_floor if mean_floor > 0.0 else math.inf
    if leakage > LEAKAGE_LIMIT:
        raise CoherenceError(f"the bins beside M = {cycles} hold {leakage:.3g} times the mean power of the "
                             f"other bins, against at most {LEAKAGE_LIMIT:g} for a coherent record")

    spur_bin = int(np.flatnonzero(others)[np.argmax(power[others])])
    return Spectrum(sndr_db=10.0 * math.log10(signal / distortion),
                    sfdr_db=10.0 * math.log10(signal / power[spur_bin]),
                    spur_bin=spur_bin,
                    leakage=float(leakage))


def measure_file(path: str | Path, cycles: int, samples: int, bits: int = BITS) -> Spectrum:
    return measure(read_codes(path, samples, bits), cycles, samples, bits)
