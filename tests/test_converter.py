# ==============================================================================
# test_converter.py  Co-simulation message and deck tests
# ==============================================================================

import pytest

from driflash.converter import MAX_STEP, SimulationError, judge_cosim_messages


def write(tmp_path, lines):
    path = tmp_path / "cosim_stderr.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def reversal(start_s, end_s):
    return f"Error: time reversal ({start_s:.10g}->{end_s:.10g}) in Icarus Shim VPI!"


def test_short_reversals_are_counted(tmp_path, capsys):
    judge_cosim_messages(write(tmp_path, [reversal(5.62667e-07, 5.6265e-07), reversal(2e-07, 1.99988e-07)]))

    printed = capsys.readouterr().out
    assert "2 times" in printed
    assert "at most 17.0 ps" in printed


def test_reversal_longer_than_a_step_fails(tmp_path):
    with pytest.raises(SimulationError, match="more than one 100 ps step"):
        judge_cosim_messages(write(tmp_path, [reversal(1e-06, 1e-06 - 2 * MAX_STEP)]))


def test_longest_reversal_is_judged_in_either_order(tmp_path):
    for lines in ([reversal(1e-06, 1e-06 - 1e-12), reversal(2e-06, 2e-06 - 3 * MAX_STEP)],
                  [reversal(2e-06, 2e-06 - 3 * MAX_STEP), reversal(1e-06, 1e-06 - 1e-12)]):
        with pytest.raises(SimulationError, match="300.0 ps"):
            judge_cosim_messages(write(tmp_path, lines))


def test_any_other_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="1 unexpected lines"):
        judge_cosim_messages(write(tmp_path, [reversal(1e-06, 0.99999e-06), "Error: vvp: unknown module"]))


def test_empty_log_passes_silently(tmp_path, capsys):
    judge_cosim_messages(write(tmp_path, []))

    assert capsys.readouterr().out == ""
