# ==============================================================================
# test_fullscale.py  Full scale and its common-mode slope
# ==============================================================================

import math

import numpy as np
import pytest

from driflash.clocked import EDGE, FIRST_EDGE, PERIOD, PRE_EDGE, START_CYCLES, clock_pulse, edge, start_from_waves
from driflash.fullscale import change_percent, change_per_step_percent, converter_trips, full_scale_mv
from driflash.ngspice import SimulationError


def trips(lsb, low_shift=0.0, high_shift=0.0):
    values = [(k - 8) * lsb for k in range(1, 16)]
    values[0] += low_shift
    values[-1] += high_shift
    return values


# ------------------------------------------------------------------------------
# Full scale
# ------------------------------------------------------------------------------

def test_nominal_trip_points_give_sixteen_lsb():
    assert full_scale_mv(trips(25.0)) == pytest.approx(400.0)
    assert full_scale_mv(trips(50.0)) == pytest.approx(800.0)


def test_full_scale_takes_the_span_of_the_end_trip_points():
    assert full_scale_mv(trips(25.0, low_shift=+25.0, high_shift=+25.0)) == pytest.approx(400.0)
    assert full_scale_mv(trips(25.0, low_shift=-7.0, high_shift=0.0)) == pytest.approx(408.0)
    assert full_scale_mv(trips(25.0, low_shift=0.0, high_shift=-7.0)) == pytest.approx(392.0)


def test_reversed_or_incomplete_trip_points_fail():
    with pytest.raises(ValueError, match="does not lie above"):
        full_scale_mv(trips(25.0)[::-1])
    with pytest.raises(ValueError, match="entries"):
        full_scale_mv(trips(25.0)[:14])
    with pytest.raises(ValueError, match="not finite"):
        full_scale_mv([*trips(25.0)[:14], math.nan])
    with pytest.raises(ValueError, match="not a number"):
        full_scale_mv([*trips(25.0)[:14], "175"])


# ------------------------------------------------------------------------------
# Change per 10 mV of common mode
# ------------------------------------------------------------------------------

def test_one_millivolt_of_scale_per_millivolt_is_two_and_a_half_percent():
    assert change_per_step_percent({0.88: 380.0, 0.90: 400.0, 0.92: 420.0}, 0.90) == pytest.approx(2.5)


def test_slope_sign_follows_the_common_mode_in_either_order():
    rising = {0.88: 380.0, 0.90: 400.0, 0.92: 420.0}
    falling = {0.88: 420.0, 0.90: 400.0, 0.92: 380.0}
    assert change_per_step_percent(rising, 0.90) == pytest.approx(+2.5)
    assert change_per_step_percent(falling, 0.90) == pytest.approx(-2.5)
    assert change_per_step_percent(dict(reversed(list(rising.items()))), 0.90) == pytest.approx(+2.5)


def test_slope_is_taken_against_the_nominal_full_scale():
    assert change_per_step_percent({0.88: 780.0, 0.90: 800.0, 0.92: 820.0}, 0.90) == pytest.approx(1.25)
    assert change_per_step_percent({0.88: 380.0, 0.92: 420.0, 0.90: 500.0}, 0.90) == pytest.approx(2.0)


def test_missing_or_garbled_full_scales_fail():
    with pytest.raises(ValueError, match="nominal common mode"):
        change_per_step_percent({0.88: 380.0, 0.92: 420.0}, 0.90)
    with pytest.raises(ValueError, match="at least two"):
        change_per_step_percent({0.90: 400.0}, 0.90)
    with pytest.raises(ValueError, match="not a finite number"):
        change_per_step_percent({0.88: math.nan, 0.90: 400.0, 0.92: 420.0}, 0.90)
    with pytest.raises(ValueError, match="not a finite number"):
        change_per_step_percent({0.88: "380", 0.90: 400.0}, 0.90)
    with pytest.raises(ValueError, match="not positive"):
        change_per_step_percent({0.88: -380.0, 0.90: 400.0}, 0.90)


def test_change_against_a_reference():
    assert change_percent(404.0, 400.0) == pytest.approx(1.0)
    assert change_percent(400.0, 404.0) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(ValueError, match="not positive"):
        change_percent(400.0, 0.0)
    with pytest.raises(ValueError, match="not a finite number"):
        change_percent(math.inf, 400.0)


# ------------------------------------------------------------------------------
# Trip points from the bisection's lines
# ------------------------------------------------------------------------------

def test_trip_points_are_read_from_their_own_line():
    line = "converter_trips_b_mv: " + " ".join(f"{trip:.2f}" for trip in trips(50.0))
    lines = ["note: range B converter: level line 0.010 mV", "converter_trips_a_mv: 1 2", line]
    assert converter_trips(lines, "b") == pytest.approx(trips(50.0))


def test_missing_repeated_or_garbled_trip_lines_fail():
    line = "converter_trips_a_mv: " + " ".join(f"{trip:.2f}" for trip in trips(25.0))
    with pytest.raises(ValueError, match="0 lines"):
        converter_trips(["converter_trips_b_mv: 1"], "a")
    with pytest.raises(ValueError, match="2 lines"):
        converter_trips([line, line], "a")
    with pytest.raises(ValueError, match="unreadable"):
        converter_trips([line.replace("0.00", "x")], "a")
    with pytest.raises(ValueError, match="entries"):
        converter_trips([line.rsplit(" ", 1)[0]], "a")
    with pytest.raises(ValueError, match="not finite"):
        converter_trips([line.replace(" 0.00 ", " nan ")], "a")


# ------------------------------------------------------------------------------
# Clock period of a session
# ------------------------------------------------------------------------------

def test_slow_clock_keeps_the_first_edge_and_half_duty():
    assert clock_pulse(1.8) == clock_pulse(1.8, PERIOD)
    low, high, delay, rise, fall, width, period = clock_pulse(1.8, 2 * PERIOD)
    assert (low, high, delay, rise, fall) == (0.0, 1.8, FIRST_EDGE - EDGE / 2, EDGE, EDGE)
    assert (width + EDGE) / period == pytest.approx(0.5)
    assert period == pytest.approx(2 * PERIOD)
    assert edge(0, 2 * PERIOD) == edge(0) == FIRST_EDGE
    assert edge(3, 2 * PERIOD) - edge(0) == pytest.approx(6 * PERIOD)


def test_settled_start_averages_over_one_slow_cycle():
    period = 2 * PERIOD
    times = np.linspace(0.0, edge(START_CYCLES, period), 40001)
    dipped = (times >= edge(0)) & (np.mod(times - edge(0), period) < period / 2)
    line = 0.8 - 0.004 * dipped
    waves = {"vtail": line, "xbias.vfb": line + 0.001, "xcmp01.tsp": 0.05 + times * 1e6}
    start = start_from_waves(times, waves, "", ["xcmp01.tsp"], period)

    assert start["vtail"] == pytest.approx(0.802, abs=2e-5)
    assert start["xcmp01.tsp"] == pytest.approx(0.05 + (edge(START_CYCLES, period) - PRE_EDGE) * 1e6, rel=1e-6)
    with pytest.raises(SimulationError, match="does not reach"):
        start_from_waves(times, waves, "", ["xcmp01.tsp"], 2 * period)
