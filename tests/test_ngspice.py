# ==============================================================================
# test_ngspice.py  ngspice sessions on small decks
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from driflash.ngspice import GUARD_POINTS, SETTINGS, MissingVectorError, Session, SessionError, SimulationError

ROOT  = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
RC    = CASES / "ngspice_rc.cir"
TAU   = 1e-6


def value_at(session, name, time):
    return float(np.interp(time, session.vector("time"), session.vector(name)))


def rc_run(session):
    session.tran(10e-9, 5 * TAU, max_step=10e-9)
    return value_at(session, "v(out)", TAU)


def divider_ratio(session, at_time):
    return value_at(session, "out", at_time) / value_at(session, "in", at_time)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def test_rc_reaches_63_percent_at_tau(tmp_path):
    with Session(RC, tmp_path) as session:
        assert rc_run(session) == pytest.approx(1 - math.exp(-1), rel=0.02)
        assert session.vector("time")[-1] == pytest.approx(5 * TAU)

    log = (tmp_path / "ngspice.log").read_text()
    assert "> set num_threads=1" in log
    assert "No. of Data Rows" in log


def test_signoff_settings_precede_the_deck(tmp_path):
    with Session(RC, tmp_path) as session:
        shown = session.command("set")

    log = (tmp_path / "ngspice.log").read_text()
    positions = [log.index(f"> {setting}") for setting in SETTINGS]
    assert positions == sorted(positions)
    assert positions[-1] < log.index("> source ")
    assert "Compatibility modes selected: hs a" in log
    assert "No compatibility mode selected" not in log
    assert any("ngbehavior" in line and "hsa" in line for line in shown)
    assert any("numdgt" in line and "10" in line for line in shown)


def test_settings_match_those_of_signoff_decks():
    assert SETTINGS == ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                        "set ngbehavior=hsa")


def test_alter_between_transients(tmp_path):
    with Session(RC, tmp_path) as session:
        first = rc_run(session)

        session.alter("v1", "pwl", [0, 0, 1e-12, 2])
        assert rc_run(session) == pytest.approx(2 * first, rel=0.01)

        session.alter("r1", "resistance", 2e3)
        assert rc_run(session) == pytest.approx(2 * (1 - math.exp(-0.5)), rel=0.02)


def test_alter_pwl_with_other_breakpoints(tmp_path):
    with Session(RC, tmp_path) as session:
        rc_run(session)

        session.alter("v1", "pwl", [0, 0, 2e-6, 0, 2.001e-6, 0.5, 3e-6, 0.5])
        session.tran(10e-9, 5 * TAU, max_step=10e-9)
        assert value_at(session, "in", 1.9e-6) == pytest.approx(0.0, abs=1e-9)
        assert value_at(session, "in", 4e-6) == pytest.approx(0.5, rel=1e-6)
        assert value_at(session, "out", 3e-6) == pytest.approx(0.5 * (1 - math.exp(-1)), rel=0.02)


def test_xspice_inverter_runs(tmp_path):
    with Session(CASES / "ngspice_inverter.cir", tmp_path) as session:
        session.tran(10e-9, 2e-6)
        assert value_at(session, "v(out)", 0.5e-6) == pytest.approx(1.8, abs=1e-3)
        assert value_at(session, "v(out)", 1.9e-6) == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Time-step guard
# ------------------------------------------------------------------------------

def paused_rc_run(session, pauses):
    session.command("stop when time ge 1e-6")
    session.command("tran 10n 5u 0 10n")
    for pause in pauses:
        session.command("delete all")
        session.command(f"stop when time ge {pause:.17g}")
        session.command("resume")
    return session.vector("time"), session.vector("out")


def test_guard_leaves_a_paused_run_unchanged(tmp_path):
    with Session(RC, tmp_path) as session:
        times, volts = paused_rc_run(session, [2e-6, 3e-6])
        assert 3e-6 <= times[-1] < 3e-6 + 11e-9
        densest, _ = session.densest
    assert 2 <= densest < 100

    # A limit at the densest nanosecond splits the run into many stretches.
    with Session(RC, tmp_path, guard_points=densest) as session:
        guarded_times, guarded_volts = paused_rc_run(session, [2e-6, 3e-6])
        assert not any("stop after" in line for line in session.command("status"))

    assert np.array_equal(guarded_times, times)
    assert np.array_equal(guarded_volts, volts)
    assert "densest 1 ns of simulated time" in (tmp_path / "ngspice.log").read_text()


def test_guard_fails_a_run_held_at_a_tiny_step(tmp_path):
    with Session(RC, tmp_path) as session:
        with pytest.raises(SimulationError, match=rf"stuck at 0\.0\d+ ns of simulated time: {GUARD_POINTS + 1} "
                                                  "accepted time points"):
            session.tran(1e-15, 1e-6, max_step=1e-15)
        with pytest.raises(MissingVectorError):
            session.vector("time")

        assert rc_run(session) == pytest.approx(1 - math.exp(-1), rel=0.02)


def test_guard_with_a_tiny_limit_fails_a_healthy_run(tmp_path):
    with Session(RC, tmp_path, guard_points=2) as session:
        with pytest.raises(SimulationError, match=r"stuck at 0\.0\d+ ns of simulated time: 3 accepted"):
            rc_run(session)
        with pytest.raises(MissingVectorError):
            session.vector("time")


def test_equal_time_pause_is_refused(tmp_path):
    with Session(RC, tmp_path) as session:
        for text in ("stop when time = 2e-6", "stop when time eq 2e-6", "STOP WHEN TIME=2e-6"):
            with pytest.raises(SessionError, match="stop when time ge T"):
                session.command(text)
        assert not any("stop when" in line for line in session.command("status"))


def test_pause_beside_a_time_point_is_met_one_point_late(tmp_path):
    with Session(RC, tmp_path) as session:
        paused_rc_run(session, [])
        session.command("delete all")
        session.command("resume")
        grid = session.vector("time")
    point = float(grid[np.searchsorted(grid, 2e-6)])

    # ngspice drops a breakpoint set within 0.5 ps (its smallest breakpoint
    # spacing at a 10 ns step) after a time point; "ge" still stops the run,
    # at the next time point.
    with Session(RC, tmp_path) as session:
        paused_rc_run(session, [point + 1e-16])
        assert session.vector("time")[-1] == pytest.approx(point, abs=11e-9)
        assert session.vector("time")[-1] > point


def test_guard_limit_is_checked(tmp_path):
    with pytest.raises(ValueError, match="guard_points"):
        Session(RC, tmp_path, guard_points=1)


# ------------------------------------------------------------------------------
# Parameters and mismatch
# ------------------------------------------------------------------------------

def test_alterparam_keeps_the_mismatch_draw(tmp_path):
    deck = CASES / "ngspice_mismatch.cir"
    with Session(deck, tmp_path, seed=7) as session:
        session.tran(10e-9, 2e-6)
        drawn = divider_ratio(session, 0.0)
        assert value_at(session, "in", 1.5e-6) == pytest.approx(1.0)

        session.alterparam({"v_start": 0.5, "v_end": 1.5})
        session.tran(10e-9, 2e-6)
        assert value_at(session, "in", 0.0) == pytest.approx(0.5)
        assert value_at(session, "in", 1.5e-6) == pytest.approx(1.5)
        assert divider_ratio(session, 1.5e-6) == pytest.approx(drawn, rel=1e-9)

        session.command("reset")
        session.tran(10e-9, 2e-6)
        assert divider_ratio(session, 0.0) == pytest.approx(drawn, rel=1e-9)

    assert drawn != pytest.approx(0.5, rel=1e-3)

    with Session(deck, tmp_path, seed=7) as session:
        session.tran(10e-9, 2e-6)
        assert divider_ratio(session, 0.0) == pytest.approx(drawn, rel=1e-9)

    with Session(deck, tmp_path, seed=8) as session:
        session.tran(10e-9, 2e-6)
        assert divider_ratio(session, 0.0) != pytest.approx(drawn, rel=1e-6)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_unknown_model_raises(tmp_path):
    with pytest.raises(SimulationError, match="could not find a valid modelname"):
        Session(CASES / "ngspice_unknown_model.cir", tmp_path)

    with Session(RC, tmp_path) as session:
        assert rc_run(session) == pytest.approx(1 - math.exp(-1), rel=0.02)


def test_singular_matrix_raises(tmp_path):
    with Session(CASES / "ngspice_source_loop.cir", tmp_path) as session:
        with pytest.raises(SimulationError, match="Timestep too small"):
            session.tran(1e-9, 100e-9)
        with pytest.raises(MissingVectorError, match="no analysis has finished"):
            session.vector("a")


def test_bad_alter_raises(tmp_path):
    with Session(RC, tmp_path) as session:
        with pytest.raises(SimulationError, match="no such device"):
            session.alter("v9", "dc", 1.0)
        with pytest.raises(SimulationError, match="no such parameter"):
            session.alter("v1", "no_such_parameter", 1.0)


def test_missing_vector_raises(tmp_path):
    with Session(RC, tmp_path) as session:
        with pytest.raises(MissingVectorError, match="no analysis"):
            session.vector("out")

        rc_run(session)
        with pytest.raises(MissingVectorError, match="holds: .*out"):
            session.vector("no_such_node")
        with pytest.raises(SimulationError, match="no_such_node is not available"):
            session.command("print no_such_node")


def test_unknown_command_raises(tmp_path):
    with Session(RC, tmp_path) as session:
        with pytest.raises(SimulationError, match="no such command"):
            session.command("no_such_command 1")
        with pytest.raises(SessionError):
            session.command("quit")


def test_one_session_per_process(tmp_path):
    with Session(RC, tmp_path / "first"):
        with pytest.raises(SessionError, match="one session per process"):
            Session(RC, tmp_path / "second")

    with Session(RC, tmp_path / "second") as session:
        rc_run(session)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        Session(CASES / "ngspice_no_such_deck.cir", tmp_path)


def test_closed_session_refuses_commands(tmp_path):
    session = Session(RC, tmp_path)
    session.close()
    with pytest.raises(SessionError, match="closed"):
        session.tran(10e-9, 1e-6)


def test_stopped_library_refuses_new_sessions(tmp_path):
    # A stopped libngspice cannot be restarted, so this runs in its own process.
    script = f"""
from pathlib import Path
from driflash.ngspice import Session, SessionError, SimulationError
try:
    Session(Path({str(CASES / "ngspice_quit.cir")!r}), Path({str(tmp_path)!r}))
except SimulationError as error:
    print("source:", error)
try:
    Session(Path({str(RC)!r}), Path({str(tmp_path)!r}))
except SessionError as error:
    print("next:", error)
"""
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert "libngspice stopped with exit status" in result.stdout.split("next:")[0]
    assert "next: libngspice stopped" in result.stdout
