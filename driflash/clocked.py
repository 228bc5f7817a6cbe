# ==============================================================================
# clocked.py  Clocked decks and transients continued across alterations
# ==============================================================================

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np

from driflash.ngspice import Session, SimulationError
from driflash.search import COMPARATORS

ROOT        = Path(__file__).resolve().parent.parent
PERIOD      = 5e-9
FIRST_EDGE  = 5e-9
EDGE        = 50e-12
INPUT_LEAD  = 2.2e-9
COMMON_MODE = 0.9
SOURCE_OHMS = 50
TRIM_TEMP   = 27.0
TRIM_VDD    = 1.8
MAX_STEP    = 50e-12
INTEGRATION = "method=gear"
RUN_END     = 50e-6
KIT         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Loads of the clocked benches that hold part of the converter. A leaf whose
# comparator is left out drives a tail dummy, which holds the tails, plus a
# capacitor for that comparator's reset gates and the leaf's wire; a leaf whose
# comparator is present carries the wire alone. cke carries the encoder's
# flops and its wire, and every pin is driven through 1 kohm.
PIN_OHMS    = 1000
LEAF_LOAD   = "20f"
LEAF_WIRE   = "10f"
CKE_LOAD    = "68f"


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


def retarget_header(text: str, temp: float, vdd: float, source: str = "header") -> str:
    """A corner header with its .temp and .param vdd lines replaced."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, vdds = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise SimulationError(f"{source} has {temps} .temp and {vdds} .param vdd lines, expected one each")
    return text


def trim_condition(corner: Corner) -> Corner:
    """The same process and sample at 27 C and 1.8 V, with a header of its own."""
    if corner.at_trim_condition:
        return corner
    text = retarget_header(corner.header.read_text(), TRIM_TEMP, TRIM_VDD, f"header {corner.header}")
    folder = corner.workdir / "trim_condition"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return Corner(f"{corner.name}_trim", corner.process, TRIM_VDD, TRIM_TEMP, corner.seed, header, corner.netlist,
                  folder)


def kit_header(process: str, passives: str, temp: float, vdd: float, seed: int = 1) -> str:
    """Continuous models of one process with res and cap at nom, high or low, as signoff writes them."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"process must be one of tt, ss, ff, sf, fs, got {process!r}")
    if passives not in ("nom", "high", "low"):
        raise ValueError(f"passives must be nom, high or low, got {passives!r}")
    rescap = "typical__cap_typical" if passives == "nom" else f"{passives}__cap_{passives}"
    continuous = KIT / "continuous"
    lines = [
        f"* {process}, res {passives}, cap {passives}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous / f'parameters_fet_{process}.spice'}",
        f".include {continuous / f'parameters_res_{passives}.spice'}",
        f".include {continuous / f'parameters_cap_{passives}.spice'}",
        *(f".include {continuous / f'models_{part}.spice'}"
          for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {KIT / f'corners/{process}.spice'}",
        f".include {KIT / f'corners/{process}/specialized_cells.spice'}",
        f".include {KIT / f'rescap/res_{rescap}.spice'}",
        f".include {KIT / f'rescap/res_{rescap}__lin.spice'}",
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise SimulationError(f"kit file {line.split(None, 1)[1]} is missing")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock_pulse(vdd: float, period: float = PERIOD) -> list[float]:
    """Parameters of the clock source's pulse, its first rising edge centred on FIRST_EDGE."""
    return [0.0, vdd, FIRST_EDGE - EDGE / 2, EDGE, EDGE, period / 2 - EDGE, period]


def deck_preamble(title: str, corner: Corner, includes: Sequence[Path], options: Sequence[str] = (),
                  period: float = PERIOD) -> list[str]:
    """Title, includes, options, supplies and the clock source of a clocked deck."""
    for path in includes:
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    lines = [
        title,
        "",
        "* include",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {path}" for path in includes),
        "",
    ]
    lines += [
        "* options",
        "* The trapezoidal rule rings on the input line behind its source after",
        "* every fast edge, which faked a memory of the previous sample, so",
        "* every transient integrates with Gear.",
        f".option {INTEGRATION}",
        *options,
        "",
    ]
    lines += [
        "* supplies",
        "* The supply node is not called vdd, because ngspice reads a node of a long",
        "* instance line that shares a .param's name as that parameter.",
        "vsupply  vpwr  0  {vdd}",
        "vground  vss   0  0",
        "",
        "* clock",
        f"vclock   clks  0  pulse(0 {{vdd}} {' '.join(f'{value:.4g}' for value in clock_pulse(0.0, period)[2:])})",
        f"rclock   clks  clk  {SOURCE_OHMS}",
        "",
    ]
    return lines


def clock_and_level_lines(left_out: Sequence[int], present: Sequence[int] = ()) -> list[str]:
    """The clock tree with its leaf loads, tail_bias, and a tail dummy for every comparator left out."""
    if sorted([*left_out, *present]) != list(range(1, COMPARATORS + 1)):
        raise ValueError(f"comparators present {list(present)} and left out {list(left_out)} "
                         f"must name 1 to {COMPARATORS} once each")
    return [
        "* clock tree; a left-out comparator's leaf drives its tail dummy and a",
        "* capacitor for its reset gates and wire, a present one's carries the wire",
        "xclock   clk " + " ".join(f"ck{k:02d}" for k in range(1, COMPARATORS + 1)) + " cke vpwr vss clock_tree",
        f"ccke     cke   vss  {CKE_LOAD}",
        *(f"cwck{k:02d}   ck{k:02d}  vss  {LEAF_WIRE}" for k in present),
        *(f"cleaf{k:02d}  ck{k:02d}  vss  {LEAF_LOAD}" for k in left_out),
        "",
        "* tail level and the tails of the comparators left out",
        "xbias    rng vtail vpwr vss tail_bias",
        *(f"xdummy{k:02d} ck{k:02d} vtail vpwr vss comparator_tail_dummy" for k in left_out),
        "",
    ]


def range_pin_lines(range_b: bool) -> list[str]:
    """The range pin, driven through PIN_OHMS; a bench alters vrange to change the range."""
    return ["vrange   rngs  0  {vdd}" if range_b else "vrange   rngs  0  0", f"rrange   rngs  rng  {PIN_OHMS}"]


def initial_lines(start: Mapping[str, float] | None) -> list[str]:
    """.ic lines that start the named nodes at the given voltages.

    .ic lines draw no random numbers, so they leave a mismatch sample alone.
    """
    if not start:
        return []
    names = list(start)
    lines = ["* settled start of the level line, tail_bias and the tail switch nodes"]
    for i in range(0, len(names), 4):
        lines.append(".ic " + " ".join(f"v({name})={start[name]:.6f}" for name in names[i:i + 4]))
    return lines + [""]


# ------------------------------------------------------------------------------
# Continued transient
# ------------------------------------------------------------------------------

def edge(cycle: int, period: float = PERIOD) -> float:
    """Time of the rising clock edge that samples cycle."""
    return FIRST_EDGE + cycle * period


def volts_at(times: np.ndarray, volts: np.ndarray, time: float) -> float:
    if times.size == 0 or not times[0] <= time <= times[-1]:
        raise SimulationError(f"no simulated value at {time * 1e9:.3f} ns")
    return float(np.interp(time, times, volts))


class ClockedRun:
    """One transient that pauses where a source must change and then resumes.

    The first pause starts the transient from its operating point, and a later
    start() begins a new one, for example after a change of temperature.
    """

    period = PERIOD

    def __init__(self, session: Session, vdd: float, max_step: float = MAX_STEP, period: float = PERIOD):
        self.session = session
        self.vdd = vdd
        self.max_step = max_step
        self.period = period
        self.time = 0.0
        self.started = False
        self.saved: list[str] = []

    def save(self, vectors: Sequence[str]) -> None:
        """Keeps only these vectors of every transient that starts from now on.

        Each pause first deletes the stops before it, and ngspice's delete all
        drops the save list as well, so the list is given again just before
        every transient starts. Without it every node is kept, which held a
        whole-converter session at about 1.6 GB.
        """
        self.saved = list(vectors)
        self.session.command("save " + " ".join(self.saved))

    def start(self) -> None:
        """Drops the running transient, so that the next pause begins a new one from its operating point."""
        self.session.command("destroy all")
        self.time = 0.0
        self.started = False

    def advance(self, time: float) -> None:
        """Runs the transient on to time."""
        if time <= self.time:
            raise SimulationError(f"cannot run back to {time:.4g} s from {self.time:.4g} s")
        self.session.command("delete all")
        # ngspice sets a breakpoint at the pause, but drops it when an
        # accepted point lies within 5e-5 of the largest step of it; then
        # "time = T" never holds and the run went on towards RUN_END, which
        # looked like a stall. "time ge T" is met at the breakpoint or one
        # point after it.
        self.session.command(f"stop when time ge {time:.6e}")
        if self.started:
            self.session.command("resume")
        else:
            if self.saved:
                self.session.command("save " + " ".join(self.saved))
            self.session.command(f"tran {self.max_step:.3e} {RUN_END:.3e} 0 {self.max_step:.3e}")
            self.started = True
        reached = self.session.vector("time")[-1]
        if reached < time * (1 - 1e-9):
            raise SimulationError(f"the transient stopped at {reached:.6g} s before {time:.6g} s")
        self.time = reached

    def volts(self, node: str, time: float) -> float:
        return volts_at(self.session.vector("time"), self.session.vector(f"v({node})"), time)

    def settled_start(self, prefix: str) -> dict[str, float]:
        """Runs START_CYCLES cycles from the operating point, every node kept; returns the settled start.

        prefix is the instance path of tail_bias's parent ("" or "xadc.").
        """
        self.saved = []
        self.advance(edge(START_CYCLES, self.period) - PRE_EDGE)
        bias, switches = start_names(self.session.vector_names(), prefix)
        times = self.session.vector("time")
        waves = {name: self.session.vector(name) for name in [*bias, *switches]}
        return start_from_waves(times, waves, prefix, switches, self.period)

    def start_distance(self, start: Mapping[str, float], prefix: str) -> float:
        """How far the line sits from its settled wave just before the first sampling edge, in mV."""
        line = f"{prefix}vtail"
        return abs(self.volts(line, edge(0) - PRE_EDGE) - start[line]) * 1e3

    def level_at(self, node: str, time: float) -> bool:
        """The logic level of node; fails between 30 % and 70 % of the supply."""
        volts = self.volts(node, time)
        if abs(volts - self.vdd / 2) < 0.2 * self.vdd:
            raise SimulationError(f"{node} is at {volts:.3f} V at {time * 1e9:.3f} ns, neither 0 nor 1")
        return volts > self.vdd / 2

    def bit_at(self, node: str, time: float) -> bool | None:
        """The logic level of node, or None between 20 % and 80 % of the supply."""
        volts = self.volts(node, time)
        if abs(volts - self.vdd / 2) < 0.3 * self.vdd:
            return None
        return volts > self.vdd / 2


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

# The level line carries a wave each cycle (the tails draw at the rising edge
# of ck and the buffer restores the line), and tail_bias holds the wave's
# average at its operating-point value. A run started from the operating point
# starts about 2 mV off the wave and its slow loop takes 200 to 300 cycles to
# recover. A few cycles form the wave, and the run that measures then starts
# with the line and the buffer's feedback node moved by the wave's offset from
# its average, every other node of tail_bias at its operating point, and each
# tail switch node as read just before a sampling edge.
START_CYCLES = 3
PRE_EDGE     = 0.1e-9
SWITCH_NODE  = re.compile(r"(?:^|\.)x(?:cmp|dummy)\d\d\.ts[pn]$")


def start_names(names: Sequence[str], prefix: str) -> tuple[list[str], list[str]]:
    """The nodes of tail_bias with its line, and the tail switch nodes, among a transient's vector names."""
    bias = [name for name in names if "#" not in name
            and (name == f"{prefix}vtail" or name.startswith(f"{prefix}xbias."))]
    switches = [name for name in names if "#" not in name and SWITCH_NODE.search(name)]
    if f"{prefix}vtail" not in bias or f"{prefix}xbias.vfb" not in bias:
        raise SimulationError(f"the run holds no {prefix}vtail or {prefix}xbias.vfb to start from")
    if not switches:
        raise SimulationError("the run holds no tail switch node to start from")
    return bias, switches


def start_from_waves(times: np.ndarray, waves: Mapping[str, np.ndarray], prefix: str,
                     switches: Sequence[str], period: float = PERIOD) -> dict[str, float]:
    """The settled start from a run of START_CYCLES cycles begun at the operating point.

    waves holds every node of tail_bias and its line, whose first values are
    the operating point.
    """
    read = edge(START_CYCLES, period) - PRE_EDGE
    if times.size < 2 or times[-1] < read * (1 - 1e-9) or times[0] > 0.0:
        raise SimulationError(f"the start run does not reach {read * 1e9:.3f} ns")
    span = (times >= read - period) & (times <= read)
    if np.count_nonzero(span) < 2:
        raise SimulationError("the start run holds too few time points in its last cycle")
    start = {name: float(wave[0]) for name, wave in waves.items()}
    for name in (f"{prefix}vtail", f"{prefix}xbias.vfb"):
        wave = waves[name]
        average = float(np.trapezoid(wave[span], times[span]) / (times[span][-1] - times[span][0]))
        start[name] = float(wave[0]) + volts_at(times, wave, read) - average
    for name in switches:
        start[name] = volts_at(times, waves[name], read)
    return start


# ------------------------------------------------------------------------------
# Settled level line
# ------------------------------------------------------------------------------

SETTLE_SPAN   = 20
SETTLE_SPANS  = 3
SETTLE_MV     = 0.03
SETTLE_CYCLES = 800
SLOW_MV       = 0.1


def settle_level(one_cycle: Callable[[], int], level_of: Callable[[int], float]) -> int:
    """Runs cycles until the level line has settled; returns how many.

    The line is read before every SETTLE_SPAN-th sampling edge, and it has
    settled once it moved less than SETTLE_MV in each of the last SETTLE_SPANS
    spans. One span is not enough, because the loop of tail_bias overshoots
    and a reading near the peak would pass.

    A mismatch sample can start the 20 pF filter of tail_bias off its own
    solution, and that pole takes about 2 us. A line still moving after
    SETTLE_CYCLES, by less than SLOW_MV a span and less in every span, is
    accepted with a note, and the bench prints its drift over the run.
    """
    readings = []
    for count in range(1, SETTLE_CYCLES + 1):
        cycle = one_cycle()
        if count % SETTLE_SPAN:
            continue
        readings.append(level_of(cycle))
        recent = readings[-SETTLE_SPANS - 1:]
        if len(recent) > SETTLE_SPANS and all(abs(b - a) * 1e3 < SETTLE_MV for a, b in zip(recent, recent[1:])):
            return count
    moves = [(b - a) * 1e3 for a, b in zip(readings[-SETTLE_SPANS - 1:], readings[-SETTLE_SPANS:])]
    shown = ", ".join(f"{move:+.3f}" for move in moves)
    dying = all(abs(move) < SLOW_MV for move in moves) and all(abs(b) < abs(a) for a, b in zip(moves, moves[1:]))
    if not dying:
        raise SimulationError(f"the level line has not settled after {SETTLE_CYCLES} cycles; it moved "
                              f"{shown} mV in its last spans of {SETTLE_SPAN} cycles")
    print(f"note: the level line still moved {shown} mV in its last spans of {SETTLE_SPAN} cycles after "
          f"{SETTLE_CYCLES} cycles, a slow decay that the run carries on through", flush=True)
    return SETTLE_CYCLES


def crossing(times: np.ndarray, volts: np.ndarray, level: float, after: float, rising: bool) -> float | None:
    """The first time after `after` at which volts crosses level in the given direction, or None."""
    start = int(np.searchsorted(times, after))
    span_times, span_volts = times[start:], volts[start:]
    above = span_volts > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    if found.size == 0:
        return None
    i = int(found[0])
    t0, t1, v0, v1 = span_times[i], span_times[i + 1], span_volts[i], span_volts[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
