# ==============================================================================
# test_converter.py  Co-simulation message and deck tests
# ==============================================================================

import numpy as np
import pytest

from driflash.clocked import PERIOD
from driflash.converter import CODE_LATENCY, MAX_STEP, Converter, SimulationError, judge_cosim_messages
from driflash.ramp import UNKNOWN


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
    with pytest.raises(SimulationError, match=f"more than one {MAX_STEP * 1e12:.0f} ps step"):
        judge_cosim_messages(write(tmp_path, [reversal(1e-06, 1e-06 - 2 * MAX_STEP)]))


def test_longest_reversal_is_judged_in_either_order(tmp_path):
    for lines in ([reversal(1e-06, 1e-06 - 1e-12), reversal(2e-06, 2e-06 - 3 * MAX_STEP)],
                  [reversal(2e-06, 2e-06 - 3 * MAX_STEP), reversal(1e-06, 1e-06 - 1e-12)]):
        with pytest.raises(SimulationError, match=f"{3 * MAX_STEP * 1e12:.1f} ps"):
            judge_cosim_messages(write(tmp_path, lines))


def test_any_other_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="1 unexpected lines"):
        judge_cosim_messages(write(tmp_path, [reversal(1e-06, 0.99999e-06), "Error: vvp: unknown module"]))


def test_empty_log_passes_silently(tmp_path, capsys):
    judge_cosim_messages(write(tmp_path, []))

    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Code latency
# ------------------------------------------------------------------------------

class Waveforms:
    """code[3:0] of the sample of edge m valid from 0.3 ns after edge m + 2 to 0.3 ns after edge m + 3."""

    def __init__(self, samples):
        from driflash.clocked import edge
        self.times = np.arange(0.0, edge(samples + 4), 10e-12)
        sample = np.floor((self.times - 0.3e-9 - edge(0)) / PERIOD).astype(int) - 2
        self.codes = np.where(sample >= 0, (sample * 5 + 3) % 16, 0)

    def vector(self, name):
        if name == "time":
            return self.times
        bit = int(name[len("v(code"):-1])
        return np.where(self.codes >> bit & 1, 1.8, 0.0)


def test_codes_are_read_two_and_a_half_cycles_after_their_edge():
    converter = Converter.__new__(Converter)
    converter.session = Waveforms(12)
    converter.vdd = 1.8

    assert CODE_LATENCY == pytest.approx(2.5 * PERIOD)
    assert [converter.code(m) for m in range(10)] == [(m * 5 + 3) % 16 for m in range(10)]


def test_code_between_levels_is_unknown():
    converter = Converter.__new__(Converter)
    converter.session = Waveforms(4)
    converter.session.vector = lambda name: (converter.session.times if name == "time"
                                             else np.full(converter.session.times.size, 0.9))
    converter.vdd = 1.8

    assert converter.code(1) is UNKNOWN
