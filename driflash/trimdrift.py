# ==============================================================================
# trimdrift.py  Mismatch samples at the extremes with held trims
# ==============================================================================

from __future__ import annotations

import argparse
import time

from driflash.clocked import kit_header
from driflash.crossings import command_job, run_labelled

EXTREMES = ((-40.0, 1.71), (85.0, 1.89))
SAMPLES  = 8


def sample_header(temp: float, vdd: float, seed: int) -> str:
    """The typical corner with mismatch on, as signoff writes its sample runs."""
    header = kit_header("tt", "nom", temp, vdd, seed=seed)
    if ".param MC_MM_SWITCH=0" not in header:
        raise ValueError("the kit header holds no MC_MM_SWITCH line to switch mismatch on")
    return header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.trimdrift")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to N, as signoff numbers its samples")
    arguments = parser.parse_args()
    if arguments.samples < 1:
        parser.error("--samples must be at least 1")

    start = time.process_time()
    jobs, labels = [], []
    for seed in range(1, arguments.samples + 1):
        for temp, vdd in EXTREMES:
            name = f"sample_{seed}_{temp:g}C_{vdd:g}V"
            jobs.append((command_job, (name, "tt", temp, vdd, sample_header(temp, vdd, seed),
                                       "driflash.benches", "linearity", seed)))
            labels.append(name)
    run_labelled(jobs, labels, start)


if __name__ == "__main__":
    main()
