# ==============================================================================
# scale.py  Reference scale of comparator 15 over supply and temperature
# ==============================================================================

from __future__ import annotations

import argparse
import time
from pathlib import Path
from typing import Mapping, Sequence

from driflash.clocked import ROOT, TRIM_TEMP, TRIM_VDD, Corner, kit_header
from driflash.comparators import NOMINAL_MV, Comparators, trim_word, trip_point
from driflash.ngspice import SimulationError
from driflash.search import BracketError
from driflash.workers import run_jobs

COMPARATOR     = 15
PROCESSES      = (("tt", "nom"), ("ss", "high"), ("ff", "low"))
CROSSINGS      = (("ss", "low", -40.0, 1.89), ("ff", "high", 85.0, 1.71))
TEMPS          = (-40.0, 27.0, 85.0)
VDDS           = (1.71, 1.8, 1.89)
RANGES         = ("a", "b")
TARGET_PERCENT = {"a": 3.5, "b": 4.5}
RESOLUTION     = 0.25
TRIM_WINDOW    = 8.0
SCALE_WINDOW   = 0.04
WORKDIR        = ROOT / "build/scale"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def scale_errors(trips: Mapping[tuple[float, float], float]) -> dict[tuple[float, float], float]:
    """Scale error in % of every point against the point at 27 C and 1.8 V."""
    reference = trips.get((TRIM_TEMP, TRIM_VDD))
    if reference is None:
        raise ValueError("the trip point at 27 C and 1.8 V is missing")
    if reference == 0.0:
        raise ValueError("the trip point at 27 C and 1.8 V is 0 mV, so it has no scale")
    return {point: 100.0 * (trip / reference - 1.0) for point, trip in trips.items()}


def worst(errors: Mapping[tuple[float, float], float]) -> tuple[tuple[float, float], float]:
    """The point of largest magnitude and its signed error."""
    if not errors:
        raise ValueError("no scale errors given")
    point = max(errors, key=lambda key: abs(errors[key]))
    return point, errors[point]


# ------------------------------------------------------------------------------
# Worker
# ------------------------------------------------------------------------------

def process_job(process: str, passives: str, points: Sequence[tuple[float, float]], folder: Path) -> dict:
    """Trim words at 27 C and 1.8 V, then trip points at each point with the words held, both ranges.

    One session serves the whole process. A change of range, temperature or
    supply starts a new transient from its operating point, which runs until
    the level line settles.
    """
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(process, passives, TRIM_TEMP, TRIM_VDD))
    corner = Corner(process, process, TRIM_VDD, TRIM_TEMP, None, header, ROOT / "circuits/comparator_top.spice", folder)
    result = {"trims": {}, "trim_mv": {}, "in_reach": {}, "trips": {}, "errors": {}}
    with Comparators(corner, False, folder) as bench:
        for range_name in RANGES:
            try:
                bench.set_range(range_name == "b")
                bench.set_temp(TRIM_TEMP)
                bench.set_vdd(TRIM_VDD)
                bench.settle()
                target = NOMINAL_MV[range_name][COMPARATOR]
                code, trip, in_reach = trim_word(bench, COMPARATOR, target, TRIM_WINDOW, RESOLUTION)
                result["trims"][range_name], result["trim_mv"][range_name] = code, trip
                result["in_reach"][range_name] = in_reach

                trips = result["trips"][range_name] = {}
                condition = (TRIM_TEMP, TRIM_VDD)
                for temp, vdd in sorted(points, key=lambda point: point != condition):
                    if (temp, vdd) != condition:
                        condition = (temp, vdd)
                        bench.set_temp(temp)
                        bench.set_vdd(vdd)
                        bench.settle()
                    window = max(SCALE_WINDOW * abs(trip), 2.0)
                    trips[temp, vdd] = trip_point(bench, COMPARATOR, trip, window, RESOLUTION)
            except (SimulationError, BracketError) as error:
                result["errors"][range_name] = str(error)
        result["cycles"] = bench.cycles_run
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(label: str, result: dict, cpu: float) -> list[str]:
    lines = [f"{label}: {result['cycles']} cycles, cpu_s {cpu:.1f}"]
    for range_name in RANGES:
        name = range_name.upper()
        if range_name in result["trims"]:
            reach = "" if result["in_reach"][range_name] else " (target out of trim reach)"
            lines.append(f"  range {name}: trim {result['trims'][range_name]}, "
                         f"{result['trim_mv'][range_name]:.2f} mV at 27 C and 1.8 V{reach}")
        if range_name in result["errors"]:
            lines.append(f"  range {name} failed: {result['errors'][range_name]}")
            continue
        trips = result["trips"][range_name]
        errors = scale_errors(trips)
        lines.append(f"  {'temp':>6} {'vdd':>5} {'trip_mv':>9} {'scale_%':>8}")
        for (temp, vdd), trip in sorted(trips.items()):
            lines.append(f"  {temp:6.0f} {vdd:5.2f} {trip:9.2f} {errors[temp, vdd]:+8.2f}")
        (temp, vdd), error = worst(errors)
        verdict = "within" if abs(error) <= TARGET_PERCENT[range_name] else "outside"
        lines.append(f"  worst range {name}: {error:+.2f} % at {temp:.0f} C, {vdd:.2f} V, "
                     f"{verdict} +-{TARGET_PERCENT[range_name]} %")
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.scale")
    parser.add_argument("--crossings", action="store_true",
                        help="ss at -40 C, 1.89 V and ff at 85 C, 1.71 V, passives opposite the transistors")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()

    start = time.process_time()
    points = [(temp, vdd) for temp in TEMPS for vdd in VDDS]
    if arguments.crossings:
        jobs = [(process, passives, [(TRIM_TEMP, TRIM_VDD), (temp, vdd)], WORKDIR / f"{process}_{passives}_crossing")
                for process, passives, temp, vdd in CROSSINGS]
    else:
        jobs = [(process, passives, points, WORKDIR / f"{process}_{passives}") for process, passives in PROCESSES]
    results = run_jobs(process_job, jobs, workers=arguments.workers)

    failed = False
    for (process, passives, _, _), (result, cpu) in zip(jobs, results):
        print("\n".join(report(f"{process}, res and cap {passives}", result, cpu)), flush=True)
        failed |= bool(result["errors"])
    total = time.process_time() - start + sum(cpu for _, cpu in results)
    print(f"cpu_s: {total:.1f}", flush=True)
    if failed:
        raise SystemExit("make scale: a process failed to run; see its folder under build/scale")


if __name__ == "__main__":
    main()
