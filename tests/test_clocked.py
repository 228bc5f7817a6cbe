# ==============================================================================
# test_clocked.py  Headers, crossings and level-line settling
# ==============================================================================

import math

import numpy as np
import pytest

from driflash.clocked import (PERIOD, PRE_EDGE, SETTLE_CYCLES, SETTLE_SPAN, START_CYCLES, crossing, edge, kit_header,
                              retarget_header, settle_level, start_from_waves, start_names)
from driflash.ngspice import SimulationError


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def test_kit_header_holds_the_process_and_passives():
    text = kit_header("ss", "high", -40.0, 1.71)

    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "corners/ss.spice" in text
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert "parameters_res_nom.spice" in kit_header("tt", "nom", 27.0, 1.8)
    assert "res_typical__cap_typical.spice" in kit_header("tt", "nom", 27.0, 1.8)


def test_kit_header_rejects_unknown_corners():
    with pytest.raises(ValueError, match="process"):
        kit_header("xx", "nom", 27.0, 1.8)
    with pytest.raises(ValueError, match="passives"):
        kit_header("tt", "typ", 27.0, 1.8)


def test_retarget_header():
    text = retarget_header("* run\n.temp 85\n.param vdd=1.71\n", 27.0, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    with pytest.raises(SimulationError, match="0 .temp and 1 .param vdd"):
        retarget_header(".param vdd=1.71\n", 27.0, 1.8)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    times = np.linspace(0.0, 10e-9, 101)
    rising = np.clip((times - 2e-9) / 1e-9, 0.0, 1.0) * 1.8
    falling = 1.8 - rising

    assert crossing(times, rising, 0.9, 0.0, rising=True) == pytest.approx(2.5e-9)
    assert crossing(times, falling, 0.9, 0.0, rising=False) == pytest.approx(2.5e-9)
    assert crossing(times, rising, 0.9, 0.0, rising=False) is None
    assert crossing(times, rising, 0.9, 5e-9, rising=True) is None


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class Line:
    """A level line read once a cycle, following level(cycle) in V."""

    def __init__(self, level):
        self.level = level
        self.cycle = -1

    def one_cycle(self):
        self.cycle += 1
        return self.cycle

    def level_of(self, cycle):
        return self.level(cycle)


def test_settles_once_the_drift_dies_away():
    line = Line(lambda n: 0.8 + 2e-3 * math.exp(-n / 30.0))

    cycles = settle_level(line.one_cycle, line.level_of)

    assert cycles % SETTLE_SPAN == 0
    assert 2e-3 * math.exp(-cycles / 30.0) < 0.1e-3
    assert cycles < 400


def test_peak_of_an_overshoot_does_not_pass():
    # The line rises to 1.4 mV above its end at cycle 100 and falls back, so
    # one quiet span around the peak must not end the settling.
    def level(n):
        return 0.8 + 1.4e-3 * (n / 100.0) * math.exp(1.0 - n / 100.0)

    line = Line(level)
    cycles = settle_level(line.one_cycle, line.level_of)

    assert cycles > 300
    assert level(cycles) - 0.8 < 0.2e-3


def test_line_that_never_settles_fails():
    line = Line(lambda n: 0.8 + 2e-6 * n)
    with pytest.raises(SimulationError, match=f"not settled after {SETTLE_CYCLES} cycles"):
        settle_level(line.one_cycle, line.level_of)


def test_fast_drift_after_the_last_cycle_fails():
    line = Line(lambda n: 0.8 + 1e-3 * math.exp(-n / 2000.0) * (1 + 0.5 * math.sin(n)))
    with pytest.raises(SimulationError, match="not settled"):
        settle_level(line.one_cycle, line.level_of)


def test_slow_decay_is_carried_on_with_a_note(capsys):
    # A 2 us pole (400 cycles) from 8 mV off still moves about 0.06 mV a span at cycle 800.
    line = Line(lambda n: 0.8 + 8e-3 * math.exp(-n / 400.0))

    cycles = settle_level(line.one_cycle, line.level_of)

    assert cycles == SETTLE_CYCLES
    assert "still moved" in capsys.readouterr().out


def test_large_slow_decay_fails():
    line = Line(lambda n: 0.8 + 20e-3 * math.exp(-n / 400.0))
    with pytest.raises(SimulationError, match="not settled"):
        settle_level(line.one_cycle, line.level_of)


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

def line_waves(times):
    """A line that starts at 0.8 V and dips by 4 mV for the first half of every cycle after 5 ns."""
    phase = np.mod(times, PERIOD)
    dipped = (times >= edge(0)) & (phase < PERIOD / 2)
    line = 0.8 - 0.004 * dipped
    return {"vtail": line, "xbias.vfb": line + 0.001, "xbias.vgf": 0.9 + 0.01 * (times > 0),
            "xcmp01.tsp": 0.05 + times * 1e6}


def test_start_moves_line_and_feedback_by_the_wave_offset():
    times = np.linspace(0.0, edge(START_CYCLES), 20001)
    start = start_from_waves(times, line_waves(times), "", ["xcmp01.tsp"])

    # Just before an edge the line sits 2 mV above its 0.798 V average.
    assert start["vtail"] == pytest.approx(0.802, abs=2e-5)
    assert start["xbias.vfb"] == pytest.approx(0.803, abs=2e-5)
    assert start["xbias.vgf"] == pytest.approx(0.9)
    assert start["xcmp01.tsp"] == pytest.approx(0.05 + (edge(START_CYCLES) - PRE_EDGE) * 1e6, rel=1e-6)


def test_a_short_start_run_fails():
    times = np.linspace(0.0, edge(START_CYCLES - 1), 2001)
    with pytest.raises(SimulationError, match="does not reach"):
        start_from_waves(times, line_waves(times), "", ["xcmp01.tsp"])


def test_start_names_are_found_under_their_prefix():
    names = ["time", "xadc.vtail", "xadc.xbias.vfb", "xadc.xbias.vgf", "xadc.xbias.xf#dbody", "xadc.xcmp01.tsp",
             "xadc.xcmp15.xcore.tsp", "xadc.t1", "vtail"]
    bias, switches = start_names(names, "xadc.")
    assert bias == ["xadc.vtail", "xadc.xbias.vfb", "xadc.xbias.vgf"]
    assert switches == ["xadc.xcmp01.tsp"]


def test_a_run_without_the_line_or_switch_nodes_fails():
    with pytest.raises(SimulationError, match="vfb"):
        start_names(["vtail", "xcmp01.tsp"], "")
    with pytest.raises(SimulationError, match="switch"):
        start_names(["vtail", "xbias.vfb"], "")

