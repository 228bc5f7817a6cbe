# ==============================================================================
# cycletime.py  CPU time and accuracy of solver options
# ==============================================================================

from __future__ import annotations

import argparse
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from driflash.clocked import FIRST_EDGE, PERIOD, ROOT, Corner, kit_header
from driflash.comparators import Comparators, trip_point
from driflash.converter import SOLVER_OPTIONS, write_deck
from driflash.ngspice import SETTINGS, SimulationError
from driflash.search import BracketError
from driflash.workers import run_jobs

RESOLUTION  = 0.05
WINDOW      = 32.0
ACCURACY_MV = 0.25
COMPARATOR  = 15
NOMINAL_MV  = 175.0
WORKDIR     = ROOT / "build/cycletime"


@dataclass(frozen=True)
class Setting:
    name:     str
    options:  str
    max_step: float


SETTINGS_TRIED = (
    Setting("reference",           SOLVER_OPTIONS,               50e-12),
    Setting("device bypass",       SOLVER_OPTIONS + " bypass=1", 50e-12),
    Setting("trtol 10",            "xtrtol=10 trtol=10 klu",     50e-12),
    Setting("largest step 25 ps",  SOLVER_OPTIONS,               25e-12),
    Setting("largest step 100 ps", SOLVER_OPTIONS,               100e-12),
    Setting("largest step 150 ps", SOLVER_OPTIONS,               150e-12),
)


def header(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(kit_header("tt", "nom", 27.0, 1.8))
    return path


# ------------------------------------------------------------------------------
# Converter cycles
# ------------------------------------------------------------------------------

def converter_cycle(setting: Setting, index: int, cycles: int) -> tuple[float, float]:
    """CPU seconds of loading the converter and of one cycle, from ngspice's own rusage."""
    folder = WORKDIR / f"converter_{index}"
    corner = Corner("tt", "tt", 1.8, 27.0, None, header(folder), ROOT / "circuits/comparator_top.spice", folder)
    deck = write_deck(corner, options=setting.options).read_text().replace("\n.end\n", "")
    stop = FIRST_EDGE + cycles * PERIOD
    deck += (f"\n.control\nsave v(xadc.t8)\ntran {setting.max_step:.3e} {stop:.4e} 0 {setting.max_step:.3e}\n"
             "rusage all\n.endc\n.end\n")
    path = folder / "cycletime.cir"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")

    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "cycletime.log").write_text(text)
    analysis = re.search(r"Transient analysis time = (\S+)", text)
    loading = [float(value) for value in
               re.findall(r"(?:Netlist loading|Subckt and Param expansion|Netlist parsing) time = (\S+)", text)]
    if done.returncode or not analysis or len(loading) != 3 or "Compatibility modes selected: hs a" not in text:
        raise SystemExit(f"ngspice did not finish the run under signoff's settings; see {folder / 'cycletime.log'}")
    return sum(loading), float(analysis.group(1)) / (cycles + FIRST_EDGE / PERIOD)


# ------------------------------------------------------------------------------
# Trip point on comparator 15 alone
# ------------------------------------------------------------------------------

def comparator_trip(setting: Setting, index: int) -> float | str:
    """Trip point of comparator 15, range A, code 32, with the level line settled, in mV, or why it failed."""
    folder = WORKDIR / f"comparator_{index}"
    corner = Corner("tt", "tt", 1.8, 27.0, None, header(folder), ROOT / "circuits/comparator_top.spice", folder)
    with Comparators(corner, False, folder, setting.options, setting.max_step) as bench:
        bench.set_trims({8: 32, 15: 32})
        try:
            bench.settle()
            return trip_point(bench, COMPARATOR, NOMINAL_MV, WINDOW, RESOLUTION)
        except (SimulationError, BracketError) as error:
            return str(error)


def measure(kind: str, index: int, cycles: int):
    setting = SETTINGS_TRIED[index]
    return converter_cycle(setting, index, cycles) if kind == "converter" else comparator_trip(setting, index)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.cycletime")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()

    jobs = [(kind, index, arguments.cycles) for index in range(len(SETTINGS_TRIED))
            for kind in ("converter", "comparator")]
    results = dict(zip(jobs, run_jobs(measure, jobs, workers=arguments.workers)))
    reference = results["comparator", 0, arguments.cycles][0]
    if isinstance(reference, str):
        raise SystemExit(f"the reference setting failed on comparator 15: {reference}")
    print(f"{'setting':<20} {'options':<26} {'step_ps':>7} {'load_s':>6} {'cycle_s':>7} {'trip_mv':>8} {'moved_mv':>8}")
    for index, setting in enumerate(SETTINGS_TRIED):
        (load, cycle), _ = results["converter", index, arguments.cycles]
        trip, _ = results["comparator", index, arguments.cycles]
        row = f"{setting.name:<20} {setting.options:<26} {setting.max_step * 1e12:7.0f} {load:6.1f} {cycle:7.2f}"
        if isinstance(trip, str):
            print(f"{row}   fails: {trip}")
            continue
        moved = trip - reference
        verdict = "" if abs(moved) <= ACCURACY_MV else "  moves the trip point"
        print(f"{row} {trip:8.2f} {moved:+8.2f}{verdict}")


if __name__ == "__main__":
    main()
