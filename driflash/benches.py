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
from pathlib import Path

from driflash import dnl, ramp
from driflash.converter import ROOT, Converter, Corner, corner_from_environment, cosim_messages, trim_condition
from driflash.search import COMPARATORS, DEFAULT_TRIM, MID_COMPARATOR, bisect_trip_points, nominal_trip_points, trim_search

LSB_MV          = {"a": 25.0, "b": 50.0}
TRIM_WINDOW     = 8.0
CORNER_WINDOW   = 1.0
RESOLUTION      = 0.25
OFFSET_WINDOW   = 16.0
SOURCE_OHMS     = 50
LOW_SOURCE_OHMS = 5
WIDENINGS       = 4


def report(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Trim words
# ------------------------------------------------------------------------------

def search_trims(converter: Converter, ranges: str = "ab") -> dict[str, list[int]]:
    """Trim words of each range, found on the converter as loaded."""
    words = {}
    for range_name in ranges:
        converter.set_range(range_name == "b")
        found = trim_search(converter, LSB_MV[range_name], direction=+1)
        for message in found.messages:
            print(f"note: range {range_name.upper()}: {message}", flush=True)
        words[range_name] = found.codes
        print(f"trim_{range_name}: {' '.join(str(code) for code in found.codes)}", flush=True)
    return words


def held_trims(corner: Corner, ranges: str = "ab") -> dict[str, list[int]]:
    """Trim words found at 27 C and 1.8 V at the corner's process, in a process of their own."""
    trim = trim_condition(corner)
    result = trim.workdir / "trims.json"
    command = [sys.executable, "-m", "driflash.benches", "trims", "--header", str(trim.header),
               "--netlist", str(trim.netlist), "--workdir", str(trim.workdir), "--out", str(result), "--ranges", ranges]
    if corner.seed:
        command += ["--seed", str(corner.seed)]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)})
    if done.returncode:
        raise SystemExit(f"the trim search at the trim condition failed (exit {done.returncode}); see {trim.workdir}")
    return json.loads(result.read_text())


def trims_for(corner: Corner, converter: Converter, ranges: str = "ab") -> dict[str, list[int]]:
    return search_trims(converter, ranges) if corner.at_trim_condition else held_trims(corner, ranges)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def ramp_bench(corner: Corner) -> None:
    with Converter(corner) as converter:
        words = trims_for(corner, converter)
        for range_name in ("a", "b"):
            converter.set_range(range_name == "b")
            codes = converter.record(ramp.record_levels_mv(LSB_MV[range_name]), words[range_name])
            errors = ramp.record_errors(codes)
            print(f"codes_{range_name}: {' '.join('x' if code is ramp.UNKNOWN else str(code) for code in codes)}", flush=True)
            report(f"errors_{range_name}", errors.total)
        print(f"cycles: {converter.cycles_run}", flush=True)


def linearity_bench(corner: Corner) -> None:
    window = TRIM_WINDOW if corner.at_trim_condition else CORNER_WINDOW * LSB_MV["a"]
    with Converter(corner) as converter:
        words = trims_for(corner, converter)
        for range_name in ("a", "b"):
            lsb = LSB_MV[range_name]
            converter.set_range(range_name == "b")
            width = window if corner.at_trim_condition else CORNER_WINDOW * lsb
            found = bisect_trip_points(converter, nominal_trip_points(lsb), width, RESOLUTION,
                                       limit_mv=10 * lsb, trims=words[range_name])
            figures = dnl.linearity(found.trip_points_mv, lsb)
            print(f"trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in found.trip_points_mv)}", flush=True)
            if found.widened:
                print(f"note: range {range_name.upper()}: windows widened for comparators {found.widened}", flush=True)
            report(f"dnl_{range_name}_lsb", figures.worst_dnl)
            if range_name == "a":
                report("residual_a_mv", figures.residual_mv)

        converter.set_range(False)
        offset = single_trip(converter, MID_COMPARATOR, 0.0, [DEFAULT_TRIM] * COMPARATORS, 0.0, OFFSET_WINDOW)
        report("offset_mv", offset)
        print(f"cycles: {converter.cycles_run}", flush=True)


def single_trip(converter: Converter, comparator: int, previous_mv: float, trims: list[int], centre_mv: float,
                window_mv: float) -> float:
    """Trip point of one comparator, each trial a cycle at previous_mv and a cycle at the level."""
    def tripped(level: float) -> bool:
        first = converter.cycles([previous_mv, level], trims)
        return converter.thermometer(first + 1)[comparator - 1]

    half = window_mv
    for _ in range(WIDENINGS):
        low, high = centre_mv - half, centre_mv + half
        if not tripped(low) and tripped(high):
            break
        half *= 2.0
    else:
        raise SystemExit(f"comparator {comparator} trip point after {previous_mv:+.0f} mV lies outside "
                         f"{centre_mv:+.1f} +- {half / 2:.1f} mV")
    while high - low > RESOLUTION:
        middle = (low + high) / 2.0
        if tripped(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2.0


def kickback_bench(corner: Corner) -> None:
    lsb = LSB_MV["a"]
    full_scale = 8 * lsb
    with Converter(corner) as converter:
        trims = trims_for(corner, converter, "a")["a"]
        converter.set_range(False)
        trips = {}
        for ohms in (SOURCE_OHMS, LOW_SOURCE_OHMS):
            converter.session.alter("rinputp", "r", ohms)
            converter.session.alter("rinputn", "r", ohms)
            for previous in (-full_scale, full_scale):
                trips[ohms, previous] = single_trip(converter, COMPARATORS, previous, trims, 7 * lsb, TRIM_WINDOW)
                print(f"trip_{2 * ohms}ohm_after_{previous:+.0f}mV: {trips[ohms, previous]:.3f} mV", flush=True)
        shifts = [abs(trips[SOURCE_OHMS, full_scale] - trips[SOURCE_OHMS, -full_scale]),
                  *(abs(trips[LOW_SOURCE_OHMS, previous] - trips[SOURCE_OHMS, previous]) for previous in (-full_scale, full_scale))]
        report("shift_lsb", max(shifts) / lsb)
        print(f"cycles: {converter.cycles_run}", flush=True)


def trims_command(arguments: argparse.Namespace) -> None:
    corner = Corner("trim", "", 1.8, 27.0, arguments.seed, Path(arguments.header), Path(arguments.netlist),
                    Path(arguments.workdir))
    with cosim_messages(corner.workdir), Converter(corner) as converter:
        words = search_trims(converter, arguments.ranges)
    Path(arguments.out).write_text(json.dumps(words))


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("ramp")
    commands.add_parser("linearity")
    trims = commands.add_parser("trims")
    trims.add_argument("--header", required=True)
    trims.add_argument("--netlist", required=True)
    trims.add_argument("--workdir", required=True)
    trims.add_argument("--out", required=True)
    trims.add_argument("--seed", type=int)
    trims.add_argument("--ranges", default="ab", choices=["a", "b", "ab"])
    commands.add_parser("kickback")
    arguments = parser.parse_args()

    start = time.process_time()
    if arguments.bench == "trims":
        trims_command(arguments)
        return
    corner = corner_from_environment()
    with cosim_messages(corner.workdir):
        {"ramp": ramp_bench, "linearity": linearity_bench, "kickback": kickback_bench}[arguments.bench](corner)
    print(f"cpu_s: {time.process_time() - start:.1f}", flush=True)


if __name__ == "__main__":
    main()
