# ==============================================================================
# converter.py  Whole-converter transient runs in one ngspice session
# ==============================================================================

from __future__ import annotations

import contextlib
import os
import re
import sys
from pathlib import Path
from typing import Mapping, Sequence

from driflash.clocked import (COMMON_MODE, INPUT_LEAD, PERIOD, ROOT, SOURCE_OHMS, ClockedRun, Corner,
                              deck_preamble, edge, initial_lines)
from driflash.ngspice import Session, SimulationError
from driflash.ramp import UNKNOWN
from driflash.search import COMPARATORS, per_comparator_mv, trim_words

READ_AFTER_EDGE     = 4.0e-9
CODE_LATENCY_CYCLES = 2.5
CODE_LATENCY        = CODE_LATENCY_CYCLES * PERIOD
SOLVER_OPTIONS      = "xtrtol=7 klu"

# The whole converter keeps a 100 ps largest step to hold its CPU time, twice
# the single-comparator benches' step. On comparator 15 alone that step left
# its trip points about 1 mV apart from the 25 ps result.
MAX_STEP        = 100e-12


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def trim_pins() -> list[str]:
    return [f"trim{k:02d}_{b}" for k in range(1, COMPARATORS + 1) for b in range(6)]


def write_deck(corner: Corner, encoder: str = "cosim", options: str = "",
               start: Mapping[str, float] | None = None, common_mode: float = COMMON_MODE,
               period: float = PERIOD) -> Path:
    """A deck of the whole converter with every pin driven by a source.

    The range is set by altering vrange before the run, so both ranges share
    one netlist and draw the same mismatch. start holds the settled start
    of the same deck (settled_start in clocked.py), given as .ic lines.
    """
    view = {"cosim": ROOT / "build/encoder/encoder_cosim.spice",
            "cells": ROOT / "build/encoder/encoder_cells.spice"}[encoder]
    if not view.is_file():
        raise SimulationError(f"{view} is missing; run make encoder")
    pins = trim_pins()
    options = [
        "* ngspice drops trtol to 1 for every XSPICE device, which doubles the",
        "* time points of the whole converter. The encoder's bridges need no more.",
        "* KLU factors this matrix in a fifth of the time that Sparse takes.",
        f".option {options or SOLVER_OPTIONS}",
    ]
    lines = deck_preamble("driflash converter", corner, [ROOT / "circuits/driflash.spice", view], options, period)
    lines += [
        "* reset and range",
        "vreset   rsts  0  pwl(0 0 2n 0 2.1n {vdd})",
        "rreset   rsts  rst_n  1k",
        "vrange   rngs  0  0",
        "rrange   rngs  rng  1k",
        "",
        "* input, 100 ohm differential source",
        f"vinputp  inps  0  dc {common_mode}",
        f"vinputn  inns  0  dc {common_mode}",
        f"rinputp  inps  vinp  {SOURCE_OHMS}",
        f"rinputn  inns  vinn  {SOURCE_OHMS}",
        "",
        "* trim words",
        *(f"vt{pin[4:]}  {pin}  0  0" for pin in pins),
        "",
        *initial_lines(start),
        "* converter",
        "xadc vinp vinn clk rng rst_n",
        *(f"+ {' '.join(pins[i:i + 6])}" for i in range(0, len(pins), 6)),
        "+ code0 code1 code2 code3 vpwr vss driflash",
        "",
        ".end",
    ]
    deck = corner.workdir / f"converter_{encoder}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------------------------
# Co-simulation messages
# ------------------------------------------------------------------------------

REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")


@contextlib.contextmanager
def cosim_messages(workdir: Path):
    """Collects what the Icarus shim writes to stderr, and judges its time reversals.

    The shim cannot take Icarus back in time, so when ngspice rejects a time
    point after a digital event it prints a time reversal and holds Icarus
    until ngspice catches up. An event then acts at most one rejected step
    early. Reversals up to one largest step are counted and reported; a
    longer one, or any other line, fails the run.
    """
    path = workdir / "cosim_stderr.log"
    sys.stderr.flush()
    saved = os.dup(2)
    with open(path, "wb") as sink:
        os.dup2(sink.fileno(), 2)
    sys.stderr = os.fdopen(os.dup(saved), "w", buffering=1)

    def restore() -> None:
        sys.stderr.flush()
        os.dup2(saved, 2)
        os.close(saved)
        sys.stderr = sys.__stderr__

    try:
        yield
    except BaseException:
        restore()
        with contextlib.suppress(SimulationError):
            judge_cosim_messages(path)
        raise
    restore()
    judge_cosim_messages(path)


def judge_cosim_messages(path: Path) -> None:
    backs, others = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = REVERSAL.fullmatch(line.strip())
        if match:
            backs.append(float(match.group(1)) - float(match.group(2)))
        elif line.strip():
            others.append(line.strip())
    if backs:
        print(f"note: the Icarus shim held Icarus {len(backs)} times after ngspice stepped back, "
              f"by at most {max(backs) * 1e12:.1f} ps", flush=True)
    if others:
        print("\n".join(others), file=sys.stderr, flush=True)
        raise SimulationError(f"the co-simulation wrote {len(others)} unexpected lines; see {path}")
    if backs and max(backs) > MAX_STEP:
        raise SimulationError(f"ngspice stepped back {max(backs) * 1e12:.1f} ps past an Icarus event, "
                              f"more than one {MAX_STEP * 1e12:.0f} ps step; see {path}")


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

class Converter(ClockedRun):
    """The converter in one range, in one transient that never restarts.

    d_cosim cannot start its Icarus model a second time in one process, so
    every pass and record continues the same transient, and each range runs
    in a process of its own. The run pauses where a source must change, the
    source is altered, and the run resumes. The input steps during the reset
    phase and reaches the pins through the 50 ohm source resistors and the
    input line. The transient starts from the operating point with rng
    already set, so the level line never waits for a change of range, and
    from start, if given, so that it starts settled.
    """

    def __init__(self, corner: Corner, range_b: bool = False, encoder: str = "cosim",
                 start: Mapping[str, float] | None = None, common_mode: float = COMMON_MODE,
                 period: float = PERIOD):
        deck = write_deck(corner, encoder, start=start, common_mode=common_mode, period=period)
        super().__init__(Session(deck, corner.workdir, seed=corner.seed or 1), corner.vdd, MAX_STEP, period)
        self.corner = corner
        self.common_mode = common_mode
        self.range_b = range_b
        self.save(["time", *(f"v(xadc.t{k})" for k in range(1, COMPARATORS + 1)),
                   "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(xadc.vtail)"])
        self.session.alter("vrange", "dc", self.vdd if range_b else 0.0)
        self.next_cycle = 0
        self.passes = 0

    @property
    def cycles_run(self) -> int:
        return self.next_cycle

    def close(self) -> None:
        self.session.close()

    def __enter__(self) -> "Converter":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def set_input(self, level_mv: float) -> None:
        self.session.alter("vinputp", "dc", self.common_mode + level_mv / 2000.0)
        self.session.alter("vinputn", "dc", self.common_mode - level_mv / 2000.0)

    def set_trims(self, trims: Sequence[int]) -> None:
        for k, code in enumerate(trim_words(trims), start=1):
            for bit in range(6):
                self.session.alter(f"vt{k:02d}_{bit}", "dc", self.vdd if code >> bit & 1 else 0.0)

    def cycles(self, levels_mv: Sequence[float], trims: Sequence[int], cycles_after: int = 0) -> int:
        """Holds levels_mv[i] at the sampling edge of cycle first + i; returns first."""
        self.set_trims(trims)
        first = self.next_cycle
        for i, level in enumerate(levels_mv):
            change = edge(first + i, self.period) - INPUT_LEAD
            if change > self.time:
                self.advance(change)
            self.set_input(level)
        self.next_cycle = first + len(levels_mv) + cycles_after
        self.advance(edge(self.next_cycle - 1, self.period) + READ_AFTER_EDGE + 0.1e-9)
        return first

    def level_drift(self) -> str:
        """A note of how far the level line moved between the first and the last cycle run."""
        first, last = (self.volts("xadc.vtail", edge(cycle, self.period) - 0.1e-9)
                       for cycle in (1, self.next_cycle - 1))
        return (f"note: level line {first * 1e3:.2f} mV before cycle 1 and {last * 1e3:.2f} mV before cycle "
                f"{self.next_cycle - 1}")

    def decision(self, comparator: int, cycle: int) -> bool:
        """Comparator k's own t[k] at the end of cycle."""
        return self.level_at(f"xadc.t{comparator}", edge(cycle, self.period) + READ_AFTER_EDGE)

    def thermometer(self, cycle: int) -> list[bool]:
        return [self.decision(k, cycle) for k in range(1, COMPARATORS + 1)]

    def code(self, cycle: int):
        """code[3:0] 2.5 cycles after the sampling edge, or UNKNOWN if a bit is undefined.

        The encoder registers t on cke, two gate delays before ck, and the code
        on the next cke, so the code of edge n is valid from just after edge
        n + 2 to just after edge n + 3.
        """
        time = edge(cycle, self.period) + CODE_LATENCY_CYCLES * self.period
        bits = [self.bit_at(f"code{bit}", time) for bit in range(4)]
        if None in bits:
            return UNKNOWN
        return sum(bit << position for position, bit in enumerate(bits))

    def run(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[bool]:
        """One pass: cycle k holds comparator k's level; returns every comparator's own t[k]."""
        levels = per_comparator_mv(levels_mv, "pass level")
        warm_up = [] if self.started else [0.0]
        first = self.cycles([*warm_up, *levels], trims) + len(warm_up)
        self.passes += 1
        return [self.decision(k, first + k - 1) for k in range(1, COMPARATORS + 1)]

    def record(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[int]:
        """Codes of a run of samples, each read 2.5 cycles after its sampling edge."""
        first = self.cycles([0.0, *levels_mv], trims, cycles_after=2)
        return [self.code(first + 1 + i) for i in range(len(levels_mv))]
