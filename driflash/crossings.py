# ==============================================================================
# crossings.py  Shortest benches at the corner crossings
# ==============================================================================

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from driflash.clocked import ROOT, kit_header
from driflash.workers import run_jobs

CROSSINGS = (("ss_cold_high_vdd", "ss", "low", -40.0, 1.89), ("ff_hot_low_vdd", "ff", "high", 85.0, 1.71))
DECKS     = ("noise", "stability", "startup")
WORKDIR   = ROOT / "build/crossings"
SETTINGS  = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*([-+.\deE]+)\s*$")
FAILURE   = re.compile(r"\bError\b|(?i:error:|timestep too small|aborted|cannot recover)")


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def deck_job(name: str, process: str, passives: str, temp: float, vdd: float, deck: str) -> list[str]:
    """One bench deck behind a crossing's header; returns its printed figures."""
    folder = WORKDIR / name / deck
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / f"benches/{deck}.cir").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ../", f".include {ROOT}/")
    (folder / ".spiceinit").write_text(SETTINGS)
    (folder / "run.sp").write_text(f"{title}\n{kit_header(process, passives, temp, vdd)}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or failed:
        raise RuntimeError(f"{deck} at {name} failed: {(failed or ['exit ' + str(done.returncode)])[0]}; "
                           f"see {folder / 'run.log'}")
    figures = [f"{deck}.{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, log.splitlines()) if match]
    if not figures:
        raise RuntimeError(f"{deck} at {name} printed no figure; see {folder / 'run.log'}")
    return figures


def command_job(name: str, process: str, temp: float, vdd: float, header: str, module: str, bench: str,
                seed: int | None = None) -> list[str]:
    """A command bench run as signoff runs it, behind the given header."""
    folder = WORKDIR / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header)
    environment = os.environ | {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": f"{vdd:g}",
                                "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_HEADER": str(path),
                                "SIGNOFF_SEED": "" if seed is None else str(seed),
                                "SIGNOFF_NETLIST": str(ROOT / "circuits/comparator_top.spice"),
                                "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", module, bench], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{bench} at {name} failed (exit {done.returncode}); see {folder / 'run.log'}")
    return [f"{bench}.{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, done.stdout.splitlines()) if match]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    start = time.process_time()
    jobs, labels = [], []
    for name, process, passives, temp, vdd in CROSSINGS:
        for deck in DECKS:
            jobs.append((deck_job, (name, process, passives, temp, vdd, deck)))
            labels.append(name)
        jobs.append((command_job, (name, process, temp, vdd, kit_header(process, passives, temp, vdd),
                                   "driflash.comparators", "trim")))
        labels.append(name)
    run_labelled(jobs, labels, start)


def run_labelled(jobs: list, labels: list[str], start: float) -> None:
    """Runs (function, arguments) jobs in worker processes and prints their figures under their labels."""
    results = run_jobs(call, jobs)
    for label, (figures, _) in zip(labels, results):
        for figure in figures:
            print(f"{label}: {figure}", flush=True)
    print(f"cpu_s: {time.process_time() - start + sum(cpu for _, cpu in results):.1f}", flush=True)


def call(function, arguments):
    return function(*arguments)


if __name__ == "__main__":
    main()
