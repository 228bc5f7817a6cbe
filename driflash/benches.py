# ==============================================================================
# benches.py  Ramp, linearity and kickback benches
# ==============================================================================

from __future__ import annotations

import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from typing import Mapping, Sequence

from driflash import dnl, ramp
from driflash.bank import Measure, bank_run
from driflash.clocked import COMMON_MODE, PERIOD, Corner, corner_from_environment
from driflash.converter import Converter, cosim_messages
from driflash.search import COMPARATORS, LSB_MV, bisect
from driflash.workers import run_jobs

TRIM_WINDOW     = 8.0
RESOLUTION      = 0.25
SOURCE_OHMS     = 50
LOW_SOURCE_OHMS = 5
WIDENINGS       = 4
LIMIT_MV        = 500.0


def figure(name: str, value: float) -> str:
    return f"{name} = {value:.6g}"


# ------------------------------------------------------------------------------
# Converter sessions, one a process
# ------------------------------------------------------------------------------

def converter_session(job, corner: Corner, range_name: str, *arguments, common_mode: float = COMMON_MODE,
                      period: float = PERIOD) -> tuple[list[str], float]:
    """A settled start of the whole converter and job(converter, *arguments) from it, each in its own process.

    d_cosim starts Icarus once a process, so the start run and the measuring
    session take one each. Both run at the same input common mode and clock
    period, so that their netlists differ by the .ic lines alone.
    """
    folder = corner.workdir / f"range_{range_name}"
    [(start, start_cpu)] = run_jobs(converter_start_job, [(replace(corner, workdir=folder / "start"), range_name,
                                                           common_mode, period)], workers=1)
    [(lines, cpu)] = run_jobs(converter_job, [(job, replace(corner, workdir=folder), range_name, start, arguments,
                                               common_mode, period)], workers=1)
    return lines, start_cpu + cpu


def converter_start_job(corner: Corner, range_name: str, common_mode: float = COMMON_MODE,
                        period: float = PERIOD) -> dict[str, float]:
    corner.workdir.mkdir(parents=True, exist_ok=True)
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", common_mode=common_mode,
                                                   period=period) as run:
        return run.settled_start("xadc.")


def converter_job(job, corner: Corner, range_name: str, start: Mapping[str, float], arguments: tuple,
                  common_mode: float = COMMON_MODE, period: float = PERIOD) -> list[str]:
    corner.workdir.mkdir(parents=True, exist_ok=True)
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", start=start, common_mode=common_mode,
                                                   period=period) as converter:
        lines = job(converter, *arguments)
        lines += [f"note: range {range_name.upper()} converter: level line {converter.start_distance(start, 'xadc.'):.3f} "
                  "mV from its settled wave at the first decision",
                  converter.level_drift(), f"range {range_name.upper()} converter cycles: {converter.cycles_run}"]
    return lines


def single_trip(converter: Converter, comparator: int, previous_mv: float, trims: Sequence[int], centre_mv: float,
                window_mv: float) -> float:
    """Trip point of one comparator, each trial a cycle at previous_mv and a cycle at the level."""
    def decide(levels: list[float]) -> list[bool]:
        first = converter.cycles([previous_mv, levels[0]], trims)
        return [converter.decision(comparator, first + 1)]

    found = bisect(decide, [centre_mv], window_mv, RESOLUTION, limit_mv=LIMIT_MV, max_widenings=WIDENINGS,
                   names=[f"comparator {comparator} after {previous_mv:+.0f} mV"])
    return found.trip_points_mv[0]


def record_job(converter: Converter, range_name: str, words: Sequence[int]) -> list[str]:
    codes = converter.record(ramp.record_levels_mv(LSB_MV[range_name]), words)
    errors = ramp.record_errors(codes)
    return [f"codes_{range_name}: {' '.join('x' if code is ramp.UNKNOWN else str(code) for code in codes)}",
            figure(f"errors_{range_name}", errors.total)]


def kickback_job(converter: Converter, words: Sequence[int]) -> list[str]:
    lsb = LSB_MV["a"]
    full_scale = 8 * lsb
    trips, lines = {}, []
    for ohms in (SOURCE_OHMS, LOW_SOURCE_OHMS):
        converter.session.alter("rinputp", "r", ohms)
        converter.session.alter("rinputn", "r", ohms)
        for previous in (-full_scale, full_scale):
            trips[ohms, previous] = single_trip(converter, COMPARATORS, previous, words, 7 * lsb, TRIM_WINDOW)
            lines.append(f"trip_{2 * ohms}ohm_after_{previous:+.0f}mV: {trips[ohms, previous]:.3f} mV")
    shifts = [abs(trips[SOURCE_OHMS, full_scale] - trips[SOURCE_OHMS, -full_scale]),
              *(abs(trips[LOW_SOURCE_OHMS, previous] - trips[SOURCE_OHMS, previous])
                for previous in (-full_scale, full_scale))]
    return [*lines, figure("shift_lsb", max(shifts) / lsb)]


# ------------------------------------------------------------------------------
# Benches, one range each
# ------------------------------------------------------------------------------

def ramp_range(corner: Corner, range_name: str) -> tuple[list[str], float]:
    """The ramp on the whole converter with the trim words of the bank."""
    trims = bank_run(corner, range_name)
    lines, cpu = converter_session(record_job, corner, range_name, range_name, trims.result["codes"])
    return [*trims.lines, *lines], trims.cpu_s + cpu


def linearity_range(corner: Corner, range_name: str) -> tuple[list[str], float]:
    """Trip points of the bank after its trim search, with the offset of comparator 8 before trim in range A."""
    run = bank_run(corner, range_name, Measure(trips=True, offset=range_name == "a"))
    found = run.result
    figures = dnl.linearity(found["trips_mv"], LSB_MV[range_name])
    lines = [*run.lines, f"trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in found['trips_mv'])}"]
    if found["widened"]:
        lines.append(f"note: range {range_name.upper()}: windows widened for comparators {tuple(found['widened'])}")
    lines.append(figure(f"dnl_{range_name}_lsb", figures.worst_dnl))
    if range_name == "a" and corner.at_trim_condition:
        lines.append(figure("residual_a_mv", figures.residual_mv))
    elif range_name == "a":
        # residual_a is the error at the trim condition; here the trip points
        # lie at this corner's own supply and temperature.
        lines.append(f"note: residual trip-point error {figures.residual_mv:.3f} mV at {corner.vdd:g} V and "
                     f"{corner.temp:g} C, with the trim words found at 27 C and 1.8 V")
    if range_name == "a":
        lines.append(figure("offset_mv", found["offset_mv"]))
    return lines, run.cpu_s


def kickback_range(corner: Corner, range_name: str) -> tuple[list[str], float]:
    """Comparator 15 on the whole converter behind 100 and 10 ohm, after each full-scale sample."""
    trims = bank_run(corner, range_name)
    lines, cpu = converter_session(kickback_job, corner, range_name, trims.result["codes"])
    return [*trims.lines, *lines], trims.cpu_s + cpu


BENCHES = {
    "ramp":      (ramp_range, ("a", "b"), 1),
    "linearity": (linearity_range, ("a", "b"), 2),
    "kickback":  (kickback_range, ("a",), 1),
}


def run_bench(name: str, corner: Corner) -> None:
    """Runs the ranges of a bench and prints their lines.

    A converter session holds about 1.6 GB and signoff runs many corners and
    samples at once, so the converter benches take their ranges one after
    the other; the bank's ranges run side by side.
    """
    function, ranges, parallel = BENCHES[name]
    start = time.process_time()
    with ThreadPoolExecutor(parallel) as pool:
        results = list(pool.map(lambda range_name: function(corner, range_name), ranges))
    for range_name, (lines, cpu) in zip(ranges, results):
        print("\n".join(lines), flush=True)
        print(f"range {range_name.upper()} cpu_s: {cpu:.1f}", flush=True)
    print(f"cpu_s: {time.process_time() - start + sum(cpu for _, cpu in results):.1f}", flush=True)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    run_bench(arguments.bench, corner_from_environment())


if __name__ == "__main__":
    main()
