# ==============================================================================
# characterize.py  Model parameters from the fifteen comparators alone
# ==============================================================================

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

from driflash.bank import Measure, bank_run
from driflash.clocked import ROOT, Corner
from driflash.ngspice import Session, SimulationError
from driflash.search import LSB_MV
from driflash.workers import run_jobs

NOISE_DECK      = ROOT / "benches" / "noise.cir"
NOISE_FIGURE    = re.compile(r"^\s*vn_rms_mv\s*=\s*([-+0-9.eE]+)\s*$")


def noise_job(corner: Corner) -> dict:
    """The noise bench's estimate at the corner, from benches/noise.cir with the corner's models."""
    folder = corner.workdir / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    body = [line for line in NOISE_DECK.read_text().splitlines() if not line.lower().startswith(".include")]
    includes = [f".include {corner.header}", f".include {corner.netlist}",
                *(f".include {ROOT / 'circuits' / name}" for name in
                  ("comparator_top.spice", "tail_bias.spice", "sr_latch.spice"))]
    deck = folder / "noise.cir"
    deck.write_text("\n".join([body[0], *includes, *body[1:]]) + "\n")
    with Session(deck, folder, seed=corner.seed or 1) as session:
        lines = session.source_lines
    values = [float(match.group(1)) for line in lines if (match := NOISE_FIGURE.match(line))]
    if len(values) != 1:
        raise SimulationError(f"the noise deck printed {len(values)} vn_rms_mv lines, expected one "
                              f"(see {folder / 'ngspice.log'})")
    return {"noise_mv": values[0]}


def characterize(corner: Corner, range_name: str = "a") -> dict:
    """Every model parameter of one range at the corner, the lines to print and the CPU seconds of each part.

    The noise deck runs beside the bank's sessions.
    """
    with ThreadPoolExecutor(2) as pool:
        noise = pool.submit(run_jobs, noise_job, [(corner,)], 1)
        run = bank_run(corner, range_name, Measure(trips=True, delays=True))
        [(found, noise_cpu)] = noise.result()
    return {"range": range_name, "lsb_mv": LSB_MV[range_name], "noise_mv": found["noise_mv"], **run.result,
            "lines": run.lines, "cpu_s": {"bank": run.cpu_s, "noise": noise_cpu}}
