# ==============================================================================
# test_search.py  Trim search and bisection against a model converter
# ==============================================================================

import numpy as np
import pytest

from driflash.search import (
    BracketError,
    PassError,
    bisect,
    bisect_trip_points,
    nominal_trip_points,
    planned_bisection_passes,
    trim_search,
)

LSB_A = 25.0
LSB_B = 50.0


class Converter:
    """Comparators with known trip points and a uniform trim step."""

    def __init__(self, untrimmed_mv, step_mv=3.0, direction=1):
        self.untrimmed_mv = list(untrimmed_mv)
        self.step_mv = step_mv
        self.direction = direction
        self.passes = 0

    @classmethod
    def with_trip_points(cls, trips_mv, step_mv=3.0, direction=1):
        """A converter whose trip points at the default trim code 32 are trips_mv."""
        return cls([trip - direction * step_mv * 0.5 for trip in trips_mv], step_mv, direction)

    def trip_mv(self, k, code):
        return self.untrimmed_mv[k - 1] + self.direction * self.step_mv * (code - 31.5)

    def run(self, levels_mv, trims):
        self.passes += 1
        return [levels_mv[i] > self.trip_mv(i + 1, trims[i]) for i in range(15)]


class Reply:
    def __init__(self, decisions):
        self.decisions = decisions

    def run(self, levels_mv, trims):
        return self.decisions


def nearest_code(converter, k, target_mv):
    return min(range(64), key=lambda code: abs(converter.trip_mv(k, code) - target_mv))


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("step_mv", [2.1, 3.0, 4.5])
def test_trim_lands_on_nearest_code(direction, step_mv):
    offsets = np.random.default_rng(11).uniform(-60.0, 60.0, 15)
    targets = nominal_trip_points(LSB_A)
    converter = Converter([t + o for t, o in zip(targets, offsets)], step_mv, direction)

    search = trim_search(converter, LSB_A, direction, half_step_mv=step_mv / 2)

    assert search.codes == [nearest_code(converter, k, targets[k - 1]) for k in range(1, 16)]
    assert search.out_of_range == []
    assert search.passes == converter.passes == 7
    for k, code in enumerate(search.codes, start=1):
        assert abs(converter.trip_mv(k, code) - targets[k - 1]) <= step_mv / 2


def test_trim_with_wrong_direction_misses():
    targets = nominal_trip_points(LSB_A)
    converter = Converter([t + 20.0 for t in targets], 3.0, -1)
    search = trim_search(converter, LSB_A, 1)
    assert search.codes != [nearest_code(converter, k, targets[k - 1]) for k in range(1, 16)]


@pytest.mark.parametrize("direction", [1, -1])
def test_trim_off_the_end_is_flagged(direction):
    targets = nominal_trip_points(LSB_A)
    untrimmed = list(targets)
    untrimmed[2] += 150.0 * direction
    untrimmed[11] -= 150.0 * direction
    converter = Converter(untrimmed, 3.0, direction)

    search = trim_search(converter, LSB_A, direction)

    assert search.out_of_range == [3, 12]
    assert search.results[2].code == 0 and search.results[11].code == 63
    assert "comparator 3 " in search.messages[0] and "code 0" in search.messages[0]
    assert "comparator 12 " in search.messages[1] and "code 63" in search.messages[1]
    assert search.passes == 8
    for result in search.results:
        assert result.out_of_range == (result.comparator in (3, 12))


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("margin_mv", [-1.0, 1.0])
def test_trim_end_codes_within_half_step_are_in_range(direction, margin_mv):
    targets = nominal_trip_points(LSB_A)
    untrimmed = list(targets)
    untrimmed[4] += direction * 31.5 * 3.0 + margin_mv
    untrimmed[9] -= direction * 31.5 * 3.0 + margin_mv
    converter = Converter(untrimmed, 3.0, direction)

    search = trim_search(converter, LSB_A, direction)

    assert search.codes[4] == 0 and search.codes[9] == 63
    assert search.out_of_range == []
    assert search.passes == 8


def test_trim_ignores_neighbour_tripping_below_level():
    targets = nominal_trip_points(LSB_A)
    untrimmed = list(targets)
    untrimmed[7] = 40.0
    untrimmed[8] = -19.0
    converter = Converter(untrimmed, 3.0, 1)

    search = trim_search(converter, LSB_A, 1)

    assert search.codes[7] == nearest_code(converter, 8, 0.0) == 18
    assert search.codes[8] == nearest_code(converter, 9, 25.0) == 46


def test_trim_rejects_bad_input():
    converter = Converter(nominal_trip_points(LSB_A))
    with pytest.raises(ValueError, match="14 entries"):
        trim_search(converter, LSB_A, 1, targets_mv=[0.0] * 14)
    with pytest.raises(ValueError, match="direction"):
        trim_search(converter, LSB_A, 0)
    with pytest.raises(PassError, match="14 decisions"):
        trim_search(Reply([True] * 14), LSB_A, 1)
    with pytest.raises(PassError, match="comparator 1 is not a boolean"):
        trim_search(Reply([1] * 15), LSB_A, 1)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def test_planned_pass_counts():
    assert planned_bisection_passes(8.0, 0.25) == 8
    assert planned_bisection_passes(LSB_A, 0.25) == 10
    assert planned_bisection_passes(LSB_B, 0.25) == 11
    assert planned_bisection_passes(8.0, 0.5) == 7


@pytest.mark.parametrize("lsb_mv, window_mv, resolution_mv", [
    (LSB_A, 8.0,   0.25),
    (LSB_A, LSB_A, 0.25),
    (LSB_B, LSB_B, 0.25),
    (LSB_B, 8.0,   0.5),
])
def test_bisection_finds_known_trip_points(lsb_mv, window_mv, resolution_mv):
    centres = nominal_trip_points(lsb_mv)
    offsets = np.random.default_rng(5).uniform(-0.95 * window_mv, 0.95 * window_mv, 15)
    converter = Converter.with_trip_points([c + o for c, o in zip(centres, offsets)])

    result = bisect_trip_points(converter, centres, window_mv, resolution_mv, limit_mv=600.0)

    truth = [converter.trip_mv(k, 32) for k in range(1, 16)]
    assert np.max(np.abs(np.subtract(result.trip_points_mv, truth))) <= resolution_mv / 2
    assert result.passes == converter.passes == planned_bisection_passes(window_mv, resolution_mv)
    assert result.widened == ()


@pytest.mark.parametrize("direction", [1, -1])
def test_bisection_holds_given_trims(direction):
    centres = nominal_trip_points(LSB_A)
    converter = Converter(centres, 3.0, direction)
    trims = [30, 33, 31, 32, 30, 33, 33, 32, 31, 30, 31, 33, 32, 33, 31]

    result = bisect_trip_points(converter, centres, 8.0, limit_mv=600.0, trims=trims)

    truth = [converter.trip_mv(k, trims[k - 1]) for k in range(1, 16)]
    assert np.max(np.abs(np.subtract(result.trip_points_mv, truth))) <= 0.125
    assert result.widened == ()


@pytest.mark.parametrize("comparator, trip_mv", [(12, 230.0), (4, -230.0)])
def test_bisection_widens_window_that_misses(comparator, trip_mv):
    centres = nominal_trip_points(LSB_B)
    trips = [c - 1.3 for c in centres]
    trips[comparator - 1] = trip_mv
    converter = Converter.with_trip_points(trips)

    result = bisect_trip_points(converter, centres, 8.0, limit_mv=600.0)

    assert abs(result.trip_points_mv[comparator - 1] - trip_mv) <= 0.125
    assert result.widened == (comparator,)
    assert result.passes == 2 + 2 + 6


def test_bisection_fails_when_widening_runs_out():
    centres = nominal_trip_points(LSB_B)
    trips = list(centres)
    trips[11] = 230.0
    with pytest.raises(BracketError, match="comparator 12 trip point is above"):
        bisect_trip_points(Converter.with_trip_points(trips), centres, 8.0, limit_mv=600.0, max_widenings=1)

    trips[11] = centres[11]
    trips[14] = 420.0
    with pytest.raises(BracketError, match=r"comparator 15 trip point is above \+400"):
        bisect_trip_points(Converter.with_trip_points(trips), centres, 8.0, limit_mv=400.0)


def test_bisection_rejects_inverted_comparator():
    class Inverted(Converter):
        def run(self, levels_mv, trims):
            decisions = super().run(levels_mv, trims)
            decisions[5] = not decisions[5]
            return decisions

    centres = nominal_trip_points(LSB_A)
    with pytest.raises(BracketError, match="comparator 6 "):
        bisect_trip_points(Inverted(centres), centres, 8.0, limit_mv=600.0)


def test_bisection_ignores_neighbour_tripping_below_level():
    centres = nominal_trip_points(LSB_A)
    trips = list(centres)
    trips[7] = 3.1
    trips[8] = -2.7
    centres[8] = 0.0
    converter = Converter.with_trip_points(trips)

    result = bisect_trip_points(converter, centres, 8.0, limit_mv=600.0)

    assert abs(result.trip_points_mv[7] - 3.1) <= 0.125
    assert abs(result.trip_points_mv[8] + 2.7) <= 0.125


def test_bisection_rejects_bad_input():
    centres = nominal_trip_points(LSB_A)
    with pytest.raises(ValueError, match="14 entries"):
        bisect_trip_points(Converter(centres), centres[:14], 8.0, limit_mv=600.0)
    with pytest.raises(ValueError, match="comparator 3 is not finite"):
        bisect_trip_points(Converter(centres), centres[:2] + [float("nan")] + centres[3:], 8.0, limit_mv=600.0)
    with pytest.raises(PassError, match="16 decisions"):
        bisect_trip_points(Reply([False] * 16), centres, 8.0, limit_mv=600.0)
    with pytest.raises(PassError, match="not a boolean"):
        bisect_trip_points(Reply(["1"] * 15), centres, 8.0, limit_mv=600.0)


# ------------------------------------------------------------------------------
# Bisection of a few comparators through an adapter
# ------------------------------------------------------------------------------

class Pair:
    """Two comparators decided in one step, as on the single-comparator bench."""

    def __init__(self, trips_mv):
        self.trips_mv = list(trips_mv)
        self.steps = 0

    def decide(self, levels_mv):
        self.steps += 1
        return [level > trip for level, trip in zip(levels_mv, self.trips_mv)]


@pytest.mark.parametrize("trips_mv", [(-116.8, 87.4), (87.4, -116.8)])
def test_bisect_two_comparators_far_from_their_centres(trips_mv):
    pair = Pair(trips_mv)

    found = bisect(pair.decide, [0.0, 0.0], 2.0, 0.1, limit_mv=900.0, max_widenings=8, names=["c8", "c15"])

    assert found.trip_points_mv == pytest.approx(trips_mv, abs=0.05)
    assert found.widened == (1, 2)
    assert found.passes == pair.steps


def test_bisect_single_comparator_adapter():
    trip = 173.3
    calls = []

    def decide(levels):
        calls.append(levels)
        return [levels[0] > trip]

    found = bisect(decide, [175.0], 8.0, 0.25, limit_mv=500.0, names=["comparator 15 after -200 mV"])

    assert found.trip_points_mv[0] == pytest.approx(trip, abs=0.125)
    assert all(len(levels) == 1 for levels in calls)
    assert found.passes == len(calls) == planned_bisection_passes(8.0, 0.25)


def test_bisect_names_the_comparator_that_misses():
    pair = Pair((0.0, 950.0))
    with pytest.raises(BracketError, match=r"c15 trip point is above \+900"):
        bisect(pair.decide, [0.0, 350.0], 2.0, 0.1, limit_mv=900.0, max_widenings=12, names=["c8", "c15"])


def test_bisect_rejects_malformed_steps():
    with pytest.raises(PassError, match="returned 1 decisions, expected 2"):
        bisect(lambda levels: [True], [0.0, 1.0], 2.0, limit_mv=10.0)
    with pytest.raises(PassError, match="decision of c2 is not a boolean"):
        bisect(lambda levels: [True, 1], [0.0, 1.0], 2.0, limit_mv=10.0, names=["c1", "c2"])
    with pytest.raises(ValueError, match="centre of comparator 2 is not a finite number"):
        bisect(lambda levels: [True, True], [0.0, float("nan")], 2.0, limit_mv=10.0)
    with pytest.raises(ValueError, match="2 names given for 1 centres"):
        bisect(lambda levels: [True], [0.0], 2.0, limit_mv=10.0, names=["a", "b"])
