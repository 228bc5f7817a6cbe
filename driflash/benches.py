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
from driflash.comparators import Comparators
from driflash.converter import Converter, cosim_messages
from driflash.search import (COMPARATORS, DEFAULT_TRIM, MID_COMPARATOR, bisect, bisect_trip_points, nominal_trip_points,
                             trim_search)
from driflash.workers import run_jobs

LSB_MV          = {"a": 25.0, "b": 50.0}
TRIM_WINDOW     = 8.0
CORNER_WINDOW   = 1.0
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
    found = trim_search(converter, LSB_MV[range_name], direction=+1)
    lines = [f"note: range {range_name.upper()}: {message}" for message in found.messages]
    lines.append(f"trim_{range_name}: {' '.join(str(code) for code in found.codes)}")
    return found.codes, lines


def held_trims(corner: Corner, range_name: str) -> list[int]:
    """Trim words found at 27 C and 1.8 V at the corner's process, in a process of their own."""
    trim = trim_condition(corner)
    result = trim.workdir / f"trims_{range_name}.json"
    command = [sys.executable, "-m", "driflash.benches", "trims", "--header", str(trim.header),
               "--netlist", str(trim.netlist), "--workdir", str(trim.workdir / f"range_{range_name}"),
               "--out", str(result), "--range", range_name]
    if corner.seed:
        command += ["--seed", str(corner.seed)]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)})
    if done.returncode:
        raise SystemExit(f"the trim search at the trim condition failed (exit {done.returncode}); see {trim.workdir}")
    return json.loads(result.read_text())


def trims_for(corner: Corner, converter: Converter, range_name: str) -> tuple[list[int], list[str]]:
    if corner.at_trim_condition:
        return search_trims(converter, range_name)
    words = held_trims(corner, range_name)
    return words, [f"trim_{range_name}: {' '.join(str(code) for code in words)} (held from 27 C and 1.8 V)"]


# ------------------------------------------------------------------------------
# Benches, one range a process
# ------------------------------------------------------------------------------

def settled_bias(corner: Corner, range_b: bool) -> dict[str, float]:
    """tail_bias and its line settled under the clocked tails, from comparators 8 and 15 alone.

    The loop of tail_bias takes a few hundred cycles to settle from its
    operating point under the clocked load, which would cost minutes on the
    whole converter. The single-comparator bench carries the same load on
    the line and settles it in a fifth of the time.
    """
    with Comparators(corner, range_b, corner.workdir / "level") as bench:
        bench.settle()
        return bench.bias_snapshot()


def range_corner(corner: Corner, range_name: str) -> Corner:
    folder = corner.workdir / f"range_{range_name}"
    folder.mkdir(parents=True, exist_ok=True)
    return replace(corner, workdir=folder)


def ramp_range(corner: Corner, range_name: str) -> list[str]:
    corner = range_corner(corner, range_name)
    bias = settled_bias(corner, range_name == "b")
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
    width = TRIM_WINDOW if corner.at_trim_condition else CORNER_WINDOW * lsb
    bias = settled_bias(corner, range_name == "b")
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", bias=bias) as converter:
        words, lines = trims_for(corner, converter, range_name)
        found = bisect_trip_points(converter, nominal_trip_points(lsb), width, RESOLUTION,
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
    bias = settled_bias(corner, False)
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


def trims_command(arguments: argparse.Namespace) -> None:
    corner = Corner("trim", "", 1.8, 27.0, arguments.seed, Path(arguments.header), Path(arguments.netlist),
                    Path(arguments.workdir))
    corner.workdir.mkdir(parents=True, exist_ok=True)
    bias = settled_bias(corner, arguments.range == "b")
    with cosim_messages(corner.workdir), Converter(corner, arguments.range == "b", bias=bias) as converter:
        words, lines = search_trims(converter, arguments.range)
    print("\n".join(lines), flush=True)
    Path(arguments.out).write_text(json.dumps(words))


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        commands.add_parser(name)
    trims = commands.add_parser("trims")
    trims.add_argument("--header", required=True)
    trims.add_argument("--netlist", required=True)
    trims.add_argument("--workdir", required=True)
    trims.add_argument("--out", required=True)
    trims.add_argument("--seed", type=int)
    trims.add_argument("--range", default="a", choices=["a", "b"])
    arguments = parser.parse_args()

    if arguments.bench == "trims":
        trims_command(arguments)
        return
    run_bench(arguments.bench, corner_from_environment())


if __name__ == "__main__":
    main()
