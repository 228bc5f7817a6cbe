# ==============================================================================
# dnl.py  Code widths, DNL and trip-point residual
# ==============================================================================

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from numbers import Real
from pathlib import Path
from typing import Sequence

import numpy as np

from driflash.records import items_of
from driflash.search import COMPARATORS, MID_COMPARATOR

CSV_HEADER = ("comparator", "trip_mv")
CODES      = tuple(range(1, COMPARATORS))

_INTEGER = re.compile(r"\d+")
_NUMBER  = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


class TripRecordError(ValueError):
    """A trip-point record is truncated or garbled."""


@dataclass(frozen=True)
class Linearity:
    widths_mv:           tuple[float, ...]
    dnl:                 tuple[float, ...]
    worst_dnl:           float
    worst_code:          int
    missing_codes:       tuple[int, ...]
    residual_mv:         float
    residual_comparator: int


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def trip_record(trips_mv: Sequence[float]) -> list[float]:
    """Checks a record of 15 trip points in mV, comparator 1 first."""
    items = items_of(trips_mv, COMPARATORS, TripRecordError, "trip-point record", "comparators")

    trips = []
    for k, value in enumerate(items, start=1):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
            raise TripRecordError(f"trip point of comparator {k} is not a number: {value!r}")
        if not math.isfinite(float(value)):
            raise TripRecordError(f"trip point of comparator {k} is not finite: {value!r}")
        trips.append(float(value))
    return trips


def read_trip_csv(path: str | Path) -> list[float]:
    """Reads a comparator,trip_mv file into a record ordered by comparator."""
    found: dict[int, float] = {}
    with open(path, newline="", encoding="utf-8-sig") as stream:
        reader = csv.reader(stream, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise TripRecordError(f"{path}: file is empty")
            if tuple(field.strip() for field in header) != CSV_HEADER:
                raise TripRecordError(f"{path}: header is {','.join(header)!r}, expected {','.join(CSV_HEADER)!r}")

            for row in reader:
                if not row:
                    continue
                line = reader.line_num
                if len(row) != 2:
                    raise TripRecordError(f"{path} line {line}: {len(row)} fields, expected 2")
                comparator, trip = (field.strip() for field in row)
                if not _INTEGER.fullmatch(comparator):
                    raise TripRecordError(f"{path} line {line}: comparator {comparator!r} is not an integer")
                k = int(comparator)
                if not 1 <= k <= COMPARATORS:
                    raise TripRecordError(f"{path} line {line}: comparator {k} is outside 1..{COMPARATORS}")
                if k in found:
                    raise TripRecordError(f"{path} line {line}: comparator {k} is repeated")
                if not _NUMBER.fullmatch(trip):
                    raise TripRecordError(f"{path} line {line}: trip_mv {trip!r} of comparator {k} "
                                          "is not a finite number")
                value = float(trip)
                if not math.isfinite(value):
                    raise TripRecordError(f"{path} line {line}: trip_mv {trip!r} of comparator {k} "
                                          "is not a finite number")
                found[k] = value
        except csv.Error as error:
            raise TripRecordError(f"{path} line {reader.line_num}: unparsable line ({error})") from None

    missing = [k for k in range(1, COMPARATORS + 1) if k not in found]
    if missing:
        raise TripRecordError(f"{path}: record is truncated, comparators {', '.join(map(str, missing))} are missing")
    return [found[k] for k in range(1, COMPARATORS + 1)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _lsb(lsb_mv: float) -> float:
    if isinstance(lsb_mv, (bool, np.bool_)) or not isinstance(lsb_mv, Real):
        raise ValueError(f"lsb_mv is not a number: {lsb_mv!r}")
    if not math.isfinite(float(lsb_mv)) or lsb_mv <= 0:
        raise ValueError(f"lsb_mv must be a finite positive number, got {lsb_mv!r}")
    return float(lsb_mv)


def _worst(values: Sequence[float], labels: Sequence[int]) -> tuple[float, int]:
    # Exact ties go to the first label.
    worst, where = abs(values[0]), labels[0]
    for value, label in zip(values[1:], labels[1:]):
        if abs(value) > worst:
            worst, where = abs(value), label
    return worst, where


def code_widths(trips_mv: Sequence[float]) -> list[float]:
    """Width T(i+1) - T(i) of codes 1..14 in mV."""
    trips = trip_record(trips_mv)
    return [trips[i] - trips[i - 1] for i in CODES]


def dnl(trips_mv: Sequence[float], lsb_mv: float) -> list[float]:
    """DNL of codes 1..14 in LSB."""
    lsb = _lsb(lsb_mv)
    return [width / lsb - 1.0 for width in code_widths(trips_mv)]


def missing_codes(trips_mv: Sequence[float]) -> list[int]:
    """Codes 1..14 whose width is zero or negative."""
    return [code for code, width in zip(CODES, code_widths(trips_mv)) if width <= 0.0]


def worst_dnl(trips_mv: Sequence[float], lsb_mv: float) -> tuple[float, int]:
    """Worst |DNL| in LSB and the code where it occurs."""
    return _worst(dnl(trips_mv, lsb_mv), CODES)


def residual(trips_mv: Sequence[float], lsb_mv: float) -> tuple[float, int]:
    """Worst |T(k) - (k - 8) LSB| in mV and the comparator k where it occurs."""
    lsb = _lsb(lsb_mv)
    trips = trip_record(trips_mv)
    errors = [trip - (k - MID_COMPARATOR) * lsb for k, trip in enumerate(trips, start=1)]
    return _worst(errors, range(1, COMPARATORS + 1))


def linearity(trips_mv: Sequence[float], lsb_mv: float) -> Linearity:
    """All static figures of one trip-point record."""
    trips = trip_record(trips_mv)
    lsb = _lsb(lsb_mv)
    widths = code_widths(trips)
    figures = dnl(trips, lsb)
    worst, worst_code = _worst(figures, CODES)
    offset, comparator = residual(trips, lsb)
    return Linearity(
        widths_mv=tuple(widths),
        dnl=tuple(figures),
        worst_dnl=worst,
        worst_code=worst_code,
        missing_codes=tuple(missing_codes(trips)),
        residual_mv=offset,
        residual_comparator=comparator,
    )


def linearity_from_csv(path: str | Path, lsb_mv: float) -> Linearity:
    return linearity(read_trip_csv(path), lsb_mv)
