# ==============================================================================
# test_encoderbench.py  Reading the encoder bench's output
# ==============================================================================

from pathlib import Path

import pytest

from driflash import encoderbench
from driflash.encoderbench import BenchError, read_counts

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Complete runs
# ------------------------------------------------------------------------------

def test_good_run_gives_both_figures():
    counts, cycles = read_counts(case("encoder_good.log"))

    assert counts["failures"] == 0
    assert counts["unknown_outputs"] == 0
    assert counts["checked_words"] == 1292
    assert cycles == []


def test_faulted_run_counts_its_mismatches():
    counts, cycles = read_counts(case("encoder_fault.log"))

    assert counts["failures"] == 1190
    assert len(cycles) == 8
    assert cycles[0].startswith("mismatch at 30.0 ns")


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def test_truncated_run_fails():
    with pytest.raises(BenchError, match="failures, unknown_outputs"):
        read_counts(case("encoder_truncated.log"))


def test_unparsed_line_fails():
    with pytest.raises(BenchError, match="line 9 is none that the bench prints"):
        read_counts(case("encoder_unparsed.log"))


def test_empty_output_fails():
    with pytest.raises(BenchError, match="ended before"):
        read_counts("")


def test_figures_must_be_last():
    lines = case("encoder_good.log").splitlines()
    with pytest.raises(BenchError, match="last two lines"):
        read_counts("\n".join([*lines[-2:], *lines[:-2]]))


def test_missing_words_fail():
    text = case("encoder_good.log").replace("double_bubble_words = 1080", "double_bubble_words = 0")
    with pytest.raises(BenchError, match="double_bubble_words is 0"):
        read_counts(text)


def test_missing_simulator_exits_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit, match="iverilog is not on PATH"):
        encoderbench.main()
    assert capsys.readouterr().out == ""
