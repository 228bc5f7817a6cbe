# ==============================================================================
# modelbench.py  SNDR and SFDR of the model from comparator runs
# ==============================================================================

from __future__ import annotations

import json
import time
from typing import Any, Mapping

import numpy as np

from driflash.characterize import characterize
from driflash.clocked import corner_from_environment
from driflash.model import ModelError, ParameterError, report, run_ideal, run_model
from driflash.search import COMPARATORS

MODEL_SEED = 1


def model_parameters(found: Mapping[str, Any], seed: int = MODEL_SEED) -> dict[str, Any]:
    """The model's parameter set from one range's comparator runs.

    A delay table must not rise with overdrive; a measured one that rises by
    a picosecond of step noise is held at its lower value.
    """
    overdrives = [row[0] for row in found["delays_ns"]]
    comparators = []
    for i in range(COMPARATORS):
        delays = np.minimum.accumulate([row[1][i] for row in found["delays_ns"]])
        comparators.append({"trip_mv": found["trips_mv"][i], "offset_ps": found["offsets_ps"][i],
                            "noise_mv": found["noise_mv"],
                            "delay_table": [[od, float(delay)] for od, delay in zip(overdrives, delays)]})
    return {"seed": seed, "comparators": comparators}


def main() -> None:
    corner = corner_from_environment()
    start = time.process_time()
    found = characterize(corner, "a")
    print("\n".join(found["lines"]), flush=True)
    print("trips_a_mv: " + " ".join(f"{trip:.2f}" for trip in found["trips_mv"]), flush=True)
    for overdrive, delays in found["delays_ns"]:
        print(f"delay_ns at {overdrive:g} mV: {min(delays):.3f} to {max(delays):.3f}", flush=True)
    print("sampling_offsets_ps: " + " ".join(f"{offset:.1f}" for offset in found["offsets_ps"]), flush=True)
    print(f"noise_mv: {found['noise_mv']:.4f} (noise deck at this corner, with the level's share)", flush=True)

    parameters = model_parameters(found)
    (corner.workdir / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    try:
        run = run_model(parameters, corner.workdir / "model")
        ideal = run_ideal("A", corner.workdir / "model_ideal")
    except (ParameterError, ModelError) as error:
        raise SystemExit(f"model bench: {error}") from None
    print("\n".join(report(run)), flush=True)
    print(f"note: the ideal 4-bit model at the same amplitude gives SNDR {ideal.spectrum.sndr_db:.3f} dB and "
          f"SFDR {ideal.spectrum.sfdr_db:.3f} dB", flush=True)
    cpu = found["cpu_s"]
    print("comparator runs cpu_s: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()),
          flush=True)
    print(f"cpu_s: {time.process_time() - start + sum(cpu.values()):.1f}", flush=True)


if __name__ == "__main__":
    main()
