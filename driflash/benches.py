# ==============================================================================
# benches.py  Ramp, linearity and kickback runs of the whole converter
# ==============================================================================

from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

from driflash import dnl, ramp
from driflash.clocked import ROOT, Corner, corner_from_environment, trim_condition
from driflash.level import settled_level, shifted_start
from driflash.converter import Converter, cosim_messages
from driflash.search import (COMPARATORS, DEFAULT_TRIM, LSB_MV, MID_COMPARATOR, bisect, bisect_trip_points,
                             nominal_trip_points, trim_search)
from driflash.store import key_of, program_text, shared
from driflash.workers import run_jobs

TRIM_WINDOW     = 8.0
CORNER_WINDOW   = {"a": 10.0, "b": 16.0}

# The nearest-code test of the trim search decides between the highest code
# below the target and the next at HALF_STEP below the target. The lvt
# comparator's trim steps are 4.2 to 6 mV, so half of a middle step keeps the
# chosen code within about half a step; 1.5 mV, half of the first
# comparator's step, let a trip point end up to 4.5 mV above its target.
HALF_STEP_MV    = 2.5

# After the trim search a trip point lies between HALF_STEP below its target
# and one trim step less HALF_STEP above it, so the bisection at the trim
# condition takes [target - 3, target + 5] mV.
TRIMMED_SHIFT   = 1.0
TRIMMED_WINDOW  = 4.0
RESOLUTION      = 0.25
OFFSET_WINDOW   = 16.0
SOURCE_OHMS     = 50
LOW_SOURCE_OHMS = 5
WIDENINGS       = 4
LIMIT_MV        = 500.0


def figure(name: str, value: float) -> str:
    return f"{name} = {value:.6g}"


# ------------------------------------------------------------------------------
# Trim words
# ------------------------------------------------------------------------------

def search_trims(converter: Converter, range_name: str) -> tuple[list[int], list[str]]:
    """Trim words of the converter's range, found on the converter as loaded, and the lines to print."""
    found = trim_search(converter, LSB_MV[range_name], direction=+1, half_step_mv=HALF_STEP_MV)
    lines = [f"note: range {range_name.upper()}: {message}" for message in found.messages]
    lines.append(f"trim_{range_name}: {' '.join(str(code) for code in found.codes)}")
    return found.codes, lines


def in_own_process(command: str, corner: Corner, out: Path, range_name: str) -> object:
    """Runs "python3 -m driflash.benches command" on corner in a process of its own; returns what it wrote to out.

    d_cosim starts Icarus once a process, so every further converter session
    of a bench runs in a process of its own.
    """
    arguments = [sys.executable, "-m", "driflash.benches", command, "--header", str(corner.header),
                 "--netlist", str(corner.netlist), "--workdir", str(corner.workdir), "--out", str(out),
                 "--range", range_name, "--temp", f"{corner.temp:g}", "--vdd", f"{corner.vdd:g}"]
    if corner.seed:
        arguments += ["--seed", str(corner.seed)]
    done = subprocess.run(arguments, cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)})
    if done.returncode:
        raise SystemExit(f"{command} failed (exit {done.returncode}); see {corner.workdir}")
    return json.loads(out.read_text())


def held_trims(corner: Corner, range_name: str) -> list[int]:
    """Trim words found at 27 C and 1.8 V at the corner's process, in a process of their own."""
    trim = trim_condition(corner)
    folder = trim.workdir / f"range_{range_name}"
    return in_own_process("trims", replace(trim, workdir=folder), trim.workdir / f"trims_{range_name}.json", range_name)


def trims_key(corner: Corner, range_name: str) -> str:
    """Every input of the trim words of corner's process and sample at the trim condition."""
    trim = trim_condition(corner)
    sources = sorted((ROOT / "circuits").glob("*.spice")) + [ROOT / "build/encoder/encoder_cosim.spice",
                                                             ROOT / "build/encoder/encoder_synth.v"]
    return key_of([trim.header.read_text(), Path(corner.netlist).read_text(), f"range {range_name}",
                   *(path.read_text() for path in sources), program_text()])


def trims_for(corner: Corner, converter: Converter, range_name: str) -> tuple[list[int], list[str]]:
    """The trim words of the range at the trim condition, found once for every bench of the corner."""
    def compute() -> dict:
        if corner.at_trim_condition:
            words, lines = search_trims(converter, range_name)
            return {"codes": words, "lines": lines, "cycles": converter.cycles_run}
        words = held_trims(corner, range_name)
        return {"codes": words, "lines": [f"trim_{range_name}: {' '.join(str(code) for code in words)} "
                                          "(held from 27 C and 1.8 V)"], "cycles": None}

    found, stored = shared("trims", trims_key(corner, range_name), compute)
    lines = list(found["lines"])
    if stored:
        lines.append(f"note: range {range_name.upper()} trim words read from the store, found by another bench "
                     f"of this corner" + (f" in {found['cycles']} cycles" if found["cycles"] else ""))
    return [int(code) for code in found["codes"]], lines


# ------------------------------------------------------------------------------
# Benches, one range a process
# ------------------------------------------------------------------------------

def converter_start(corner: Corner, range_b: bool) -> dict[str, float]:
    """Node voltages of tail_bias and its line that start a converter session settled.

    A nominal run starts from the tail level bench's settled line. A
    mismatch sample starts from its own operating point, found in a process
    of its own because d_cosim starts Icarus once a process, moved by the
    nominal line's shift from its operating point.
    """
    level = settled_level(corner, range_b)
    if not corner.seed:
        return level["settled"]
    folder = corner.workdir / "operating_point"
    folder.mkdir(parents=True, exist_ok=True)
    own = in_own_process("operating-point", replace(corner, workdir=folder), folder / "operating_point.json",
                         "b" if range_b else "a")
    print(f"note: range {'B' if range_b else 'A'} starts from its own operating point, line "
          f"{own['vtail'] * 1e3:.3f} mV against {level['operating_point']['vtail'] * 1e3:.3f} mV nominal", flush=True)
    return shifted_start(level["settled"], level["operating_point"], own)


def converter_operating_point(corner: Corner, range_b: bool) -> dict[str, float]:
    """The converter's operating point at tail_bias and its line, clock stopped, named as in the level bench."""
    with Converter(corner, range_b) as converter:
        # The session's save list names the transient's vectors only; save all
        # adds every node, so the operating point holds tail_bias's nodes too.
        converter.session.command("save all")
        converter.session.command("op")
        prefix = "xadc."
        return {name[len(prefix):]: float(converter.session.vector(name)[0])
                for name in converter.session.vector_names()
                if name.startswith(prefix) and "#" not in name
                and (name == "xadc.vtail" or name.startswith("xadc.xbias."))}


def range_corner(corner: Corner, range_name: str) -> Corner:
    folder = corner.workdir / f"range_{range_name}"
    folder.mkdir(parents=True, exist_ok=True)
    return replace(corner, workdir=folder)


def ramp_range(corner: Corner, range_name: str) -> list[str]:
    corner = range_corner(corner, range_name)
    bias = converter_start(corner, range_name == "b")
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", bias=bias) as converter:
        words, lines = trims_for(corner, converter, range_name)
        codes = converter.record(ramp.record_levels_mv(LSB_MV[range_name]), words)
        errors = ramp.record_errors(codes)
        lines.append(f"codes_{range_name}: {' '.join('x' if code is ramp.UNKNOWN else str(code) for code in codes)}")
        lines.append(figure(f"errors_{range_name}", errors.total))
        lines.append(converter.level_drift())
        lines.append(f"range {range_name.upper()} cycles: {converter.cycles_run}")
    return lines


def linearity_range(corner: Corner, range_name: str) -> list[str]:
    corner = range_corner(corner, range_name)
    lsb = LSB_MV[range_name]
    if corner.at_trim_condition:
        centres, width = [trip + TRIMMED_SHIFT for trip in nominal_trip_points(lsb)], TRIMMED_WINDOW
    else:
        centres, width = nominal_trip_points(lsb), CORNER_WINDOW[range_name]
    bias = converter_start(corner, range_name == "b")
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", bias=bias) as converter:
        words, lines = trims_for(corner, converter, range_name)
        found = bisect_trip_points(converter, centres, width, RESOLUTION,
                                   limit_mv=10 * lsb, trims=words)
        figures = dnl.linearity(found.trip_points_mv, lsb)
        lines.append(f"trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in found.trip_points_mv)}")
        if found.widened:
            lines.append(f"note: range {range_name.upper()}: windows widened for comparators {found.widened}")
        lines.append(figure(f"dnl_{range_name}_lsb", figures.worst_dnl))
        if range_name == "a":
            lines.append(figure("residual_a_mv", figures.residual_mv))
            offset = single_trip(converter, MID_COMPARATOR, 0.0, [DEFAULT_TRIM] * COMPARATORS, 0.0, OFFSET_WINDOW)
            lines.append(figure("offset_mv", offset))
        lines.append(converter.level_drift())
        lines.append(f"range {range_name.upper()} cycles: {converter.cycles_run}")
    return lines


def single_trip(converter: Converter, comparator: int, previous_mv: float, trims: list[int], centre_mv: float,
                window_mv: float) -> float:
    """Trip point of one comparator, each trial a cycle at previous_mv and a cycle at the level."""
    def decide(levels: list[float]) -> list[bool]:
        first = converter.cycles([previous_mv, levels[0]], trims)
        return [converter.decision(comparator, first + 1)]

    found = bisect(decide, [centre_mv], window_mv, RESOLUTION, limit_mv=LIMIT_MV, max_widenings=WIDENINGS,
                   names=[f"comparator {comparator} after {previous_mv:+.0f} mV"])
    return found.trip_points_mv[0]


def kickback_range(corner: Corner, range_name: str) -> list[str]:
    corner = range_corner(corner, range_name)
    lsb = LSB_MV["a"]
    full_scale = 8 * lsb
    bias = converter_start(corner, False)
    with cosim_messages(corner.workdir), Converter(corner, False, bias=bias) as converter:
        trims, lines = trims_for(corner, converter, "a")
        trips = {}
        for ohms in (SOURCE_OHMS, LOW_SOURCE_OHMS):
            converter.session.alter("rinputp", "r", ohms)
            converter.session.alter("rinputn", "r", ohms)
            for previous in (-full_scale, full_scale):
                trips[ohms, previous] = single_trip(converter, COMPARATORS, previous, trims, 7 * lsb, TRIM_WINDOW)
                lines.append(f"trip_{2 * ohms}ohm_after_{previous:+.0f}mV: {trips[ohms, previous]:.3f} mV")
        shifts = [abs(trips[SOURCE_OHMS, full_scale] - trips[SOURCE_OHMS, -full_scale]),
                  *(abs(trips[LOW_SOURCE_OHMS, previous] - trips[SOURCE_OHMS, previous])
                    for previous in (-full_scale, full_scale))]
        lines.append(figure("shift_lsb", max(shifts) / lsb))
        lines.append(converter.level_drift())
        lines.append(f"range A cycles: {converter.cycles_run}")
    return lines


BENCHES = {
    "ramp":      (ramp_range, ("a", "b")),
    "linearity": (linearity_range, ("a", "b")),
    "kickback":  (kickback_range, ("a",)),
}


def run_bench(name: str, corner: Corner) -> None:
    """Runs each range of a bench in a process of its own, one after the other, and prints their lines.

    A converter session holds about 1.6 GB, and signoff runs many corners and
    samples at once, so two ranges in parallel ran the machine out of memory.
    """
    function, ranges = BENCHES[name]
    start = time.process_time()
    results = run_jobs(function, [(corner, range_name) for range_name in ranges], workers=1)
    for range_name, (lines, cpu) in zip(ranges, results):
        print("\n".join(lines), flush=True)
        print(f"range {range_name.upper()} cpu_s: {cpu:.1f}", flush=True)
    print(f"cpu_s: {time.process_time() - start + sum(cpu for _, cpu in results):.1f}", flush=True)


def own_process_corner(arguments: argparse.Namespace) -> Corner:
    corner = Corner(f"{arguments.bench}", "", arguments.vdd, arguments.temp, arguments.seed, Path(arguments.header),
                    Path(arguments.netlist), Path(arguments.workdir))
    corner.workdir.mkdir(parents=True, exist_ok=True)
    return corner


def trims_command(arguments: argparse.Namespace) -> None:
    corner = own_process_corner(arguments)
    bias = converter_start(corner, arguments.range == "b")
    with cosim_messages(corner.workdir), Converter(corner, arguments.range == "b", bias=bias) as converter:
        words, lines = search_trims(converter, arguments.range)
        lines.append(f"range {arguments.range.upper()} trim search cycles: {converter.cycles_run}")
    print("\n".join(lines), flush=True)
    Path(arguments.out).write_text(json.dumps(words))


def operating_point_command(arguments: argparse.Namespace) -> None:
    corner = own_process_corner(arguments)
    with cosim_messages(corner.workdir):
        found = converter_operating_point(corner, arguments.range == "b")
    Path(arguments.out).write_text(json.dumps(found))


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        commands.add_parser(name)
    for name in ("trims", "operating-point"):
        own = commands.add_parser(name)
        own.add_argument("--header", required=True)
        own.add_argument("--netlist", required=True)
        own.add_argument("--workdir", required=True)
        own.add_argument("--out", required=True)
        own.add_argument("--temp", type=float, required=True)
        own.add_argument("--vdd", type=float, required=True)
        own.add_argument("--seed", type=int)
        own.add_argument("--range", required=True, choices=["a", "b"])
    arguments = parser.parse_args()

    if arguments.bench == "trims":
        trims_command(arguments)
    elif arguments.bench == "operating-point":
        operating_point_command(arguments)
    else:
        run_bench(arguments.bench, corner_from_environment())


if __name__ == "__main__":
    main()
