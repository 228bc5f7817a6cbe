# ==============================================================================
# level.py  Tail level settled under the clocked tails, shared by every bench
# ==============================================================================

"""tail_bias with the tails of all 15 comparators clocked at 200 MHz.

From the operating point, with the clock stopped, the level line takes about
300 cycles to settle once the tails start to draw current. This bench costs a
fraction of a comparator bench a cycle, and its settled node voltages start
every clocked bench of the same corner and range through .ic lines, so that
no bench spends its own cycles on the line. The result is stored per corner,
range and circuit text (store.py).

The line alone is not a settled start. Each tail's switch node (tsp, tsn)
sits at its periodic value just before the sampling edge, but at the
operating point, with ck low, at the switch's leakage balance; started from
the line alone, the first evaluation took about 0.75 mV off the line, which
the buffer loop then restored over some 200 cycles. The bench therefore also
stores each dummy's switch nodes, which start the switch nodes of the
comparators and dummies of a comparator bench (tail_lines in clocked.py).

A mismatch sample draws its own bandgap and buffer offsets, which the
nominal line does not hold. Such a run starts from its own operating point
moved by the settled line's shift from the nominal operating point
(shifted_start), so that the 20 pF filter of tail_bias never has to decay
from a value of another draw.
"""

from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path
from typing import Mapping

from driflash.clocked import (ROOT, TAIL_NODES, ClockedRun, Corner, clock_and_level_lines, deck_preamble, edge,
                              range_pin_lines, settle_level)
from driflash.ngspice import Session, SimulationError
from driflash.search import COMPARATORS
from driflash.store import key_of, program_text, shared, without_comments

CIRCUITS  = ROOT / "circuits"
MAX_STEP  = 100e-12
READ_AFTER_EDGE = 4.1e-9


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def nominal_header(text: str) -> str:
    """A mismatch header turned into the nominal header of its process: switch off, seed 1, no comments.

    The comment lines name the corner or sample, so two headers of the same
    models would otherwise differ.
    """
    text = without_comments(text)
    text, switches = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", text)
    text, seeds = re.subn(r"(?im)^(\.option\s+(?:.*\s)?seed\s*=\s*)\d+", r"\g<1>1", text)
    if switches != 1 or seeds != 1:
        raise SimulationError(f"the header has {switches} MC_MM_SWITCH and {seeds} seed lines, expected one each")
    return text


def subcircuit_text(path: Path, name: str) -> str:
    """The text of one .subckt block of a file, from its .subckt line to its .ends."""
    text = path.read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise SimulationError(f"{path} holds no subcircuit {name}")
    return found.group(0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(corner: Corner, range_b: bool) -> Path:
    """tail_bias, the clock tree and 15 tail dummies in one range."""
    includes = [CIRCUITS / name for name in ("clock_tree.spice", "tail_bias.spice")]
    lines = deck_preamble("tail level under 15 clocked tail pairs", corner, includes)
    lines += [
        *clock_and_level_lines(range(1, COMPARATORS + 1)),
        "* range pin",
        *range_pin_lines(range_b),
        "",
        ".end",
    ]
    corner.workdir.mkdir(parents=True, exist_ok=True)
    deck = corner.workdir / f"level_{'b' if range_b else 'a'}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class LevelBench(ClockedRun):
    def __init__(self, corner: Corner, range_b: bool):
        session = Session(write_deck(corner, range_b), corner.workdir, seed=1)
        super().__init__(session, corner.vdd, MAX_STEP)
        session.command("op")
        self.nodes = ["vtail", *(name for name in session.vector_names()
                                 if name.startswith("xbias.") and "#" not in name)]
        self.operating_point = {node: float(session.vector(node)[0]) for node in self.nodes}
        session.command("destroy all")
        self.tail_nodes = [f"xdummy{k:02d}.{node}" for k in range(1, COMPARATORS + 1) for node in TAIL_NODES]
        self.save(["time", *(f"v({node})" for node in [*self.nodes, *self.tail_nodes])])
        self.next_cycle = 0

    def __enter__(self) -> "LevelBench":
        return self

    def __exit__(self, *exc) -> None:
        self.session.close()

    def one_cycle(self) -> int:
        """Runs to just past the decisions of cycle, as the comparator benches do."""
        cycle = self.next_cycle
        self.advance(edge(cycle) + READ_AFTER_EDGE)
        self.next_cycle += 1
        return cycle

    def line(self, cycle: int) -> float:
        """The level line just before the sampling edge of cycle, in V."""
        return self.volts("vtail", edge(cycle) - 0.1e-9)

    def settle(self) -> dict:
        cycles = settle_level(self.one_cycle, self.line)
        time = edge(self.next_cycle - 1) - 0.1e-9
        tails = {f"{k:02d}": {node: self.volts(f"xdummy{k:02d}.{node}", time) for node in TAIL_NODES}
                 for k in range(1, COMPARATORS + 1)}
        return {"settled": {node: self.volts(node, time) for node in self.nodes},
                "operating_point": self.operating_point, "cycles": cycles, "tails": tails}


# ------------------------------------------------------------------------------
# Stored result
# ------------------------------------------------------------------------------

def settled_level(corner: Corner, range_b: bool) -> dict:
    """{"settled", "operating_point", "cycles", "tails"} of the nominal devices of corner's process, from the store.

    The nodes are named as in tail_bias under its instance xbias, with the
    line as vtail; "tails" holds each dummy's switch nodes by its comparator
    number ("01" to "15").
    """
    header = nominal_header(corner.header.read_text())
    key = key_of([header, "range b" if range_b else "range a",
                  subcircuit_text(CIRCUITS / "comparator.spice", "comparator_tail_dummy"),
                  (CIRCUITS / "clock_tree.spice").read_text(), (CIRCUITS / "tail_bias.spice").read_text(),
                  program_text()])
    folder = corner.workdir / f"level_{'b' if range_b else 'a'}"
    folder.mkdir(parents=True, exist_ok=True)

    def compute() -> dict:
        header_path = folder / "header.spice"
        header_path.write_text(header)
        nominal = replace(corner, seed=None, header=header_path, netlist=CIRCUITS / "comparator.spice", workdir=folder)
        with LevelBench(nominal, range_b) as bench:
            return bench.settle()

    result, stored = shared("level", key, compute)
    print(f"note: level line {result['settled']['vtail'] * 1e3:.3f} mV in range {'B' if range_b else 'A'}, "
          f"settled in {result['cycles']} cycles of the tail level bench"
          + (" (read from the store)" if stored else ""), flush=True)
    return result


def shifted_start(settled: Mapping[str, float], nominal_op: Mapping[str, float],
                  own_op: Mapping[str, float]) -> dict[str, float]:
    """A sample's start: its own operating point plus the nominal line's shift from its operating point."""
    missing = sorted(set(settled) - set(own_op)) + sorted(set(settled) - set(nominal_op))
    if missing:
        raise SimulationError(f"operating point lacks nodes {', '.join(missing[:5])}")
    return {node: own_op[node] + settled[node] - nominal_op[node] for node in settled}
