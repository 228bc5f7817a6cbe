# ==============================================================================
# converter.py  Whole-converter transient runs in one ngspice session
# ==============================================================================

from __future__ import annotations

import contextlib
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from driflash.ngspice import Session, SimulationError
from driflash.ramp import UNKNOWN
from driflash.search import COMPARATORS, per_comparator_mv, trim_words

ROOT            = Path(__file__).resolve().parent.parent
PERIOD          = 5e-9
FIRST_EDGE      = 5e-9
EDGE            = 50e-12
INPUT_LEAD      = 2.2e-9
COMMON_MODE     = 0.9
SOURCE_OHMS     = 50
READ_AFTER_EDGE = 4.0e-9
CODE_LATENCY    = 1.5 * PERIOD
CODE_SETTLE     = 2.0e-9
TRIM_TEMP       = 27.0
TRIM_VDD        = 1.8
MAX_STEP        = 100e-12
RUN_END         = 50e-6


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    seed:    int | None
    header:  Path
    netlist: Path
    workdir: Path

    @property
    def at_trim_condition(self) -> bool:
        return abs(self.vdd - TRIM_VDD) < 1e-9 and abs(self.temp - TRIM_TEMP) < 1e-9


def corner_from_environment() -> Corner:
    """The corner that signoff hands a command bench."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing environment: {', '.join(missing)} (run this through signoff)")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), int(seed) if seed else None, Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def trim_condition(corner: Corner) -> Corner:
    """The same process and sample at 27 C and 1.8 V, with a header of its own."""
    if corner.at_trim_condition:
        return corner
    text = corner.header.read_text()
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {TRIM_TEMP:g}", text)
    text, vdds = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{TRIM_VDD:g}", text)
    if temps != 1 or vdds != 1:
        raise SimulationError(f"header {corner.header} has {temps} .temp and {vdds} .param vdd lines, expected one each")
    folder = corner.workdir / "trim_condition"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return Corner(f"{corner.name}_trim", corner.process, TRIM_VDD, TRIM_TEMP, corner.seed, header, corner.netlist, folder)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def trim_pins() -> list[str]:
    return [f"trim{k:02d}_{b}" for k in range(1, COMPARATORS + 1) for b in range(6)]


def write_deck(corner: Corner, encoder: str = "cosim") -> Path:
    """A deck of the whole converter with every pin driven by a source."""
    view = {"cosim": ROOT / "build/encoder/encoder_cosim.spice", "cells": ROOT / "build/encoder/encoder_cells.spice"}[encoder]
    if not view.is_file():
        raise SimulationError(f"{view} is missing; run make encoder")
    pins = trim_pins()
    lines = [
        "driflash converter",
        "",
        "* include",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits/driflash.spice'}",
        f".include {view}",
        "",
        "* options",
        "* ngspice drops trtol to 1 for every XSPICE device, which doubles the",
        "* time points of the whole converter. The encoder's bridges need no more.",
        "* KLU factors this matrix in a fifth of the time that Sparse takes.",
        ".option xtrtol=7 klu",
        "",
        "* supplies",
        "* The supply node is not called vdd, because ngspice reads a node of a long",
        "* instance line that shares a .param's name as that parameter.",
        "vsupply  vpwr  0  {vdd}",
        "vground  vss   0  0",
        "",
        "* clock, reset and range",
        f"vclock   clks  0  pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        f"rclock   clks  clk  {SOURCE_OHMS}",
        "vreset   rsts  0  pwl(0 0 2n 0 2.1n {vdd})",
        "rreset   rsts  rst_n  1k",
        "vrange   rngs  0  0",
        "rrange   rngs  rng  1k",
        "",
        "* input, 100 ohm differential source",
        f"vinputp  inps  0  dc {COMMON_MODE}",
        f"vinputn  inns  0  dc {COMMON_MODE}",
        f"rinputp  inps  vinp  {SOURCE_OHMS}",
        f"rinputn  inns  vinn  {SOURCE_OHMS}",
        "",
        "* trim words",
        *(f"vt{pin[4:]}  {pin}  0  0" for pin in pins),
        "",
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

def edge(cycle: int) -> float:
    """Time of the rising clock edge that samples cycle."""
    return FIRST_EDGE + cycle * PERIOD


class Converter:
    """The converter in one transient that never restarts.

    d_cosim cannot start its Icarus model a second time in one process, so
    every pass and record continues the same transient. The run pauses where a
    source must change, the source is altered, and the run resumes. The input
    steps during the reset phase and reaches the pins through the 50 ohm source
    resistors and the input line.
    """

    def __init__(self, corner: Corner, encoder: str = "cosim"):
        self.corner = corner
        self.vdd = corner.vdd
        deck = write_deck(corner, encoder)
        self.session = Session(deck, corner.workdir, seed=corner.seed or 1)
        self.session.command("save time " + " ".join(f"v(xadc.t{k})" for k in range(1, COMPARATORS + 1))
                             + " v(code0) v(code1) v(code2) v(code3)")
        self.next_cycle = 0
        self.time = 0.0
        self.started = False
        self.range_b = False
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

    def advance(self, time: float) -> None:
        """Runs the transient on to time."""
        if time <= self.time:
            raise SimulationError(f"cannot run back to {time:.4g} s from {self.time:.4g} s")
        if self.started:
            self.session.command("delete all")
        self.session.command(f"stop when time = {time:.6e}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command(f"tran {MAX_STEP:.3e} {RUN_END:.3e} 0 {MAX_STEP:.3e}")
            self.started = True
        reached = self.session.vector("time")[-1]
        if reached < time * (1 - 1e-9):
            raise SimulationError(f"the transient stopped at {reached:.6g} s before {time:.6g} s")
        self.time = reached

    def set_input(self, level_mv: float) -> None:
        self.session.alter("vinputp", "dc", COMMON_MODE + level_mv / 2000.0)
        self.session.alter("vinputn", "dc", COMMON_MODE - level_mv / 2000.0)

    def set_range(self, range_b: bool) -> None:
        self.session.alter("vrange", "dc", self.vdd if range_b else 0.0)
        self.range_b = range_b

    def set_trims(self, trims: Sequence[int]) -> None:
        for k, code in enumerate(trim_words(trims), start=1):
            for bit in range(6):
                self.session.alter(f"vt{k:02d}_{bit}", "dc", self.vdd if code >> bit & 1 else 0.0)

    def cycles(self, levels_mv: Sequence[float], trims: Sequence[int], cycles_after: int = 0) -> int:
        """Holds levels_mv[i] at the sampling edge of cycle first + i; returns first."""
        self.set_trims(trims)
        first = self.next_cycle
        for i, level in enumerate(levels_mv):
            change = edge(first + i) - INPUT_LEAD
            if change > self.time:
                self.advance(change)
            self.set_input(level)
        self.next_cycle = first + len(levels_mv) + cycles_after
        self.advance(edge(self.next_cycle - 1) + READ_AFTER_EDGE + 0.1e-9)
        return first

    def level_at(self, node: str, time: float) -> bool:
        times = self.session.vector("time")
        volts = np.interp(time, times, self.session.vector(f"v({node})"))
        if abs(volts - self.vdd / 2) < 0.2 * self.vdd:
            raise SimulationError(f"{node} is at {volts:.3f} V at {time * 1e9:.3f} ns, neither 0 nor 1")
        return bool(volts > self.vdd / 2)

    def bit_at(self, node: str, time: float) -> bool | None:
        """The logic level of node, or None between 20 % and 80 % of the supply."""
        times = self.session.vector("time")
        volts = np.interp(time, times, self.session.vector(f"v({node})"))
        if abs(volts - self.vdd / 2) < 0.3 * self.vdd:
            return None
        return bool(volts > self.vdd / 2)

    def thermometer(self, cycle: int) -> list[bool]:
        return [self.level_at(f"xadc.t{k}", edge(cycle) + READ_AFTER_EDGE) for k in range(1, COMPARATORS + 1)]

    def code(self, cycle: int):
        """code[3:0] 1.5 cycles after the sampling edge, or UNKNOWN if a bit is undefined."""
        time = edge(cycle) + CODE_LATENCY + CODE_SETTLE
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
        return [self.thermometer(first + k - 1)[k - 1] for k in range(1, COMPARATORS + 1)]

    def record(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[int]:
        """Codes of a run of samples, each read 1.5 cycles after its sampling edge."""
        first = self.cycles([0.0, *levels_mv], trims, cycles_after=2)
        return [self.code(first + 1 + i) for i in range(len(levels_mv))]
