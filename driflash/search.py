# ==============================================================================
# search.py  Trip-point searches run in simulation passes
# ==============================================================================

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Integral, Real
from typing import Callable, Protocol, Sequence

import numpy as np

from driflash.records import items_of

COMPARATORS       = 15
MID_COMPARATOR    = 8
TRIM_BITS         = 6
TRIM_CODES        = 1 << TRIM_BITS
DEFAULT_TRIM      = 32
TRIM_SEARCH_PASSES = TRIM_BITS + 1

# One LSB of each range, in mV of differential input.
LSB_MV            = {"a": 25.0, "b": 50.0}


# ------------------------------------------------------------------------------
# Pass interface
# ------------------------------------------------------------------------------

class Passes(Protocol):
    def run(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[bool]:
        """One pass: levels_mv[k-1] is held in comparator k's cycle, trims[k-1] is its trim word; returns t[k] for k = 1..15."""


class PassError(ValueError):
    """A pass was given or returned malformed data."""


class BracketError(RuntimeError):
    """A bisection window could not be made to bracket a trip point."""


def nominal_trip_points(lsb_mv: float) -> list[float]:
    """Nominal trip point (k - 8) x LSB of every comparator, in mV."""
    lsb = positive(lsb_mv, "lsb_mv")
    return [(k - MID_COMPARATOR) * lsb for k in range(1, COMPARATORS + 1)]


def positive(value: float, name: str) -> float:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return number


def per_comparator_mv(values: Sequence[float], name: str) -> list[float]:
    """Checks that values holds exactly one finite number per comparator."""
    items = items_of(values, COMPARATORS, ValueError, name, "entries")

    numbers = []
    for k, value in enumerate(items, start=1):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
            raise ValueError(f"{name} of comparator {k} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} of comparator {k} is not finite: {value!r}")
        numbers.append(number)
    return numbers


def trim_words(values: Sequence[int], name: str = "trim") -> list[int]:
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of {COMPARATORS} trim codes, got a string")
    items = list(values)
    if len(items) != COMPARATORS:
        raise ValueError(f"{name} has {len(items)} entries, expected {COMPARATORS}")

    for k, value in enumerate(items, start=1):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral):
            raise ValueError(f"{name} of comparator {k} is not an integer: {value!r}")
        if not 0 <= value < TRIM_CODES:
            raise ValueError(f"{name} of comparator {k} is {value}, outside 0..{TRIM_CODES - 1}")
    return [int(value) for value in items]


class _PassLog:
    def __init__(self, passes: Passes):
        self.passes = passes
        self.count = 0

    def run(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[bool]:
        levels = per_comparator_mv(levels_mv, "pass level")
        codes = trim_words(trims)
        decisions = self.passes.run(levels, codes)
        self.count += 1

        decisions = items_of(decisions, COMPARATORS, PassError, f"the result of pass {self.count}", "decisions")
        for k, decision in enumerate(decisions, start=1):
            if not isinstance(decision, (bool, np.bool_)):
                raise PassError(f"pass {self.count} decision of comparator {k} is not a boolean: {decision!r}")
        return [bool(decision) for decision in decisions]


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TrimResult:
    comparator:   int
    code:         int
    out_of_range: bool
    message:      str


@dataclass(frozen=True)
class TrimSearch:
    results: tuple[TrimResult, ...]
    passes:  int

    @property
    def codes(self) -> list[int]:
        return [result.code for result in self.results]

    @property
    def out_of_range(self) -> list[int]:
        return [result.comparator for result in self.results if result.out_of_range]

    @property
    def messages(self) -> list[str]:
        return [result.message for result in self.results if result.out_of_range]


def trim_search(passes: Passes, lsb_mv: float, direction: int, half_step_mv: float = 1.5,
                targets_mv: Sequence[float] | None = None) -> TrimSearch:
    """Finds the trim code that puts every trip point nearest its target."""
    if isinstance(direction, bool) or direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    half_step = positive(half_step_mv, "half_step_mv")
    if targets_mv is None:
        targets = nominal_trip_points(lsb_mv)
    else:
        positive(lsb_mv, "lsb_mv")
        targets = per_comparator_mv(targets_mv, "target")

    log = _PassLog(passes)
    # A comparator that trips at its target has its trip point below it. The
    # bit under test is kept when the trip point must move the way a higher
    # code moves it.
    keep_when = direction > 0

    # successive approximation
    codes = [0] * COMPARATORS
    for bit in reversed(range(TRIM_BITS)):
        trial = [code | (1 << bit) for code in codes]
        tripped = log.run(targets, trial)
        codes = [new if t == keep_when else old for old, new, t in zip(codes, trial, tripped)]

    # nearest code
    near = [target - direction * half_step for target in targets]
    tripped = log.run(near, codes)
    step_up = [t == keep_when for t in tripped]
    beyond_top = [up and code == TRIM_CODES - 1 for up, code in zip(step_up, codes)]
    codes = [code + 1 if up and code < TRIM_CODES - 1 else code for up, code in zip(step_up, codes)]

    # Code 0 is never tested by the successive approximation, so a trip point
    # that is already past the target there looks like a good code 0. The far
    # side of the target is tested once more to tell them apart.
    beyond_bottom = [False] * COMPARATORS
    unresolved = [i for i in range(COMPARATORS) if codes[i] == 0 and not step_up[i]]
    if unresolved:
        far = [target + direction * half_step for target in targets]
        tripped = log.run(far, codes)
        for i in unresolved:
            beyond_bottom[i] = tripped[i] != keep_when

    # results
    side_at_top = "below" if direction > 0 else "above"
    side_at_bottom = "above" if direction > 0 else "below"
    results = []
    for i in range(COMPARATORS):
        message = ""
        if beyond_top[i] or beyond_bottom[i]:
            side = side_at_top if beyond_top[i] else side_at_bottom
            message = (f"comparator {i + 1} is out of trim range: its trip point stays {side} "
                       f"the target {targets[i]:+.3f} mV even at code {codes[i]}")
        results.append(TrimResult(i + 1, codes[i], bool(message), message))
    return TrimSearch(tuple(results), log.count)


# ------------------------------------------------------------------------------
# Bisection of trip points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bisection:
    trip_points_mv: tuple[float, ...]
    low_mv:         tuple[float, ...]
    high_mv:        tuple[float, ...]
    widened:        tuple[int, ...]
    passes:         int


def halvings_needed(width_mv: float, resolution_mv: float) -> int:
    ratio = width_mv / resolution_mv
    if ratio <= 1.0:
        return 0
    return math.ceil(math.log2(ratio) - 1e-9)


def planned_bisection_passes(window_mv: float, resolution_mv: float = 0.25) -> int:
    """Passes of a bisection whose window brackets every trip point at once."""
    window = positive(window_mv, "window_mv")
    resolution = positive(resolution_mv, "resolution_mv")
    return 2 + halvings_needed(2.0 * window, resolution)


def bisect_trip_points(passes: Passes, centres_mv: Sequence[float], window_mv: float,
                       resolution_mv: float = 0.25, *, limit_mv: float,
                       trims: Sequence[int] | None = None, max_widenings: int = 4) -> Bisection:
    """Bisects every trip point within centre +- window to resolution_mv."""
    centres = per_comparator_mv(centres_mv, "centre")
    codes = [DEFAULT_TRIM] * COMPARATORS if trims is None else trim_words(trims)
    log = _PassLog(passes)
    return bisect(lambda levels: log.run(levels, codes), centres, window_mv, resolution_mv, limit_mv=limit_mv,
                  max_widenings=max_widenings)


def bisect(decide: Callable[[list[float]], Sequence[bool]], centres_mv: Sequence[float], window_mv: float,
           resolution_mv: float = 0.25, *, limit_mv: float, max_widenings: int = 4,
           names: Sequence[str] | None = None) -> Bisection:
    """Bisects the trip points of several comparators at once, one call of decide a step.

    decide(levels) holds levels[i] at comparator i and returns whether each
    tripped. Each window is centre +- window and is widened on its failing
    side only, doubling each time, within +-limit_mv.
    """
    centres = _finite_list(centres_mv, "centre", names)
    count = len(centres)
    names = [f"comparator {i + 1}" for i in range(count)] if names is None else list(names)
    if len(names) != count:
        raise ValueError(f"{len(names)} names given for {count} centres")
    window = positive(window_mv, "window_mv")
    resolution = positive(resolution_mv, "resolution_mv")
    limit = positive(limit_mv, "limit_mv")
    if isinstance(max_widenings, bool) or not isinstance(max_widenings, Integral) or max_widenings < 0:
        raise ValueError(f"max_widenings must be a non-negative integer, got {max_widenings!r}")
    for name, centre in zip(names, centres):
        if abs(centre) >= limit:
            raise ValueError(f"centre of {name} ({centre:+.3f} mV) is outside the limit +-{limit:.3f} mV")

    steps = 0

    def run(levels: list[float]) -> list[bool]:
        nonlocal steps
        steps += 1
        decisions = decide(list(levels))
        if isinstance(decisions, (str, bytes)):
            raise PassError(f"step {steps} returned a string instead of {count} decisions")
        decisions = list(decisions)
        if len(decisions) != count:
            raise PassError(f"step {steps} returned {len(decisions)} decisions, expected {count}")
        for name, decision in zip(names, decisions):
            if not isinstance(decision, (bool, np.bool_)):
                raise PassError(f"step {steps} decision of {name} is not a boolean: {decision!r}")
        return [bool(decision) for decision in decisions]

    half = [window] * count
    low = [max(centre - window, -limit) for centre in centres]
    high = [min(centre + window, limit) for centre in centres]

    # window edges
    low_tripped = run(low)
    high_tripped = run(high)
    pending: dict[int, int] = {}
    for i in range(count):
        if low_tripped[i] and not high_tripped[i]:
            raise BracketError(f"{names[i]} trips at {low[i]:+.3f} mV but not at {high[i]:+.3f} mV; "
                               "its decisions are not monotonic in the input")
        if low_tripped[i]:
            pending[i] = -1
            high[i] = low[i]
        elif not high_tripped[i]:
            pending[i] = +1
            low[i] = high[i]
    widened = sorted(i + 1 for i in pending)

    # Only the failing edge of a window is moved out. The edge tested before
    # it already bounds the trip point from the other side.
    for _ in range(max_widenings):
        if not pending:
            break
        for i, side in pending.items():
            edge = low[i] if side < 0 else high[i]
            if abs(edge) >= limit:
                raise BracketError(_unbracketed(names[i], side, edge, centres[i], half[i], limit))

        levels = [(low[i] + high[i]) / 2.0 for i in range(count)]
        for i, side in pending.items():
            half[i] *= 2.0
            levels[i] = max(min(centres[i] + side * half[i], limit), -limit)
        tripped = run(levels)

        for i, side in list(pending.items()):
            edge = levels[i]
            if side < 0 and tripped[i]:
                low[i] = high[i] = edge
            elif side < 0:
                low[i] = edge
                del pending[i]
            elif not tripped[i]:
                low[i] = high[i] = edge
            else:
                high[i] = edge
                del pending[i]

    if pending:
        problems = [_unbracketed(names[i], side, low[i] if side < 0 else high[i], centres[i], half[i], limit)
                    for i, side in pending.items()]
        raise BracketError(f"after {max_widenings} widenings, " + "; ".join(problems))

    # halving
    widest = max(h - l for l, h in zip(low, high))
    for _ in range(halvings_needed(widest, resolution)):
        middle = [(l + h) / 2.0 for l, h in zip(low, high)]
        tripped = run(middle)
        for i in range(count):
            if tripped[i]:
                high[i] = middle[i]
            else:
                low[i] = middle[i]

    trip_points = tuple((l + h) / 2.0 for l, h in zip(low, high))
    return Bisection(trip_points, tuple(low), tuple(high), tuple(widened), steps)


def _finite_list(values: Sequence[float], name: str, names: Sequence[str] | None) -> list[float]:
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of numbers, got a string")
    items = list(values)
    if not items:
        raise ValueError(f"no {name} given")
    numbers = []
    for i, value in enumerate(items):
        label = names[i] if names is not None and i < len(names) else f"comparator {i + 1}"
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real) or not math.isfinite(float(value)):
            raise ValueError(f"{name} of {label} is not a finite number: {value!r}")
        numbers.append(float(value))
    return numbers


def _unbracketed(name: str, side: int, edge: float, centre: float, half: float, limit: float) -> str:
    where = "below" if side < 0 else "above"
    return (f"{name} trip point is {where} {edge:+.3f} mV, outside its window of "
            f"+-{half:.3f} mV around {centre:+.3f} mV (limit +-{limit:.3f} mV)")
