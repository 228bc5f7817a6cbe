# ==============================================================================
# model.py  Icarus runs of the real-number model and their spectrum
# ==============================================================================

from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path
from typing import Any, Mapping

import numpy as np

from driflash.search import COMPARATORS, MID_COMPARATOR
from driflash.spectrum import CoherenceError, RecordError, Spectrum, measure, read_codes
from driflash.workers import cpu_seconds

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "model_parameters.sv",
           ROOT / "model" / "comparator_model.sv",
           ROOT / "model" / "driflash_model.sv",
           ROOT / "model" / "model_tb.sv",
           ROOT / "rtl" / "encoder.sv")
TOP     = "model_tb"
MINUTES = 5

SAMPLE_RATE_MHZ = 200.0
SAMPLES         = 4096
TARGET_MHZ      = 97.0
LEVEL_DBFS      = -0.5
LSB_MV          = {"A": 25.0, "B": 50.0}

MAX_DELAYS      = 16
MAX_OFFSET_PS   = 500.0
MAX_SEED        = 1 << 26
IDEAL_DELAY     = ((1.0, 0.5),)

COMPARATOR_KEYS = {"trip_mv", "offset_ps", "noise_mv"}
TOP_KEYS        = {"comparators", "delay_table", "seed"}


class ParameterError(ValueError):
    """A model parameter set is incomplete or out of range."""


class ModelError(RuntimeError):
    """The model could not be built or run, or its record is unusable."""


@dataclass(frozen=True)
class Comparator:
    trip_mv:     float
    offset_ps:   float
    noise_mv:    float
    delay_table: tuple[tuple[float, float], ...]


@dataclass(frozen=True)
class Parameters:
    comparators: tuple[Comparator, ...]
    seed:        int


@dataclass(frozen=True)
class Stimulus:
    samples:         int
    cycles:          int
    sample_rate_mhz: float
    amplitude_mv:    float
    phase_deg:       float

    @property
    def frequency_mhz(self) -> float:
        return self.cycles / self.samples * self.sample_rate_mhz


@dataclass(frozen=True)
class ModelRun:
    stimulus:      Stimulus
    full_scale_mv: float
    codes:         np.ndarray
    spectrum:      Spectrum
    cpu_s:         float


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def _number(value: Any, name: str) -> float:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real) or not math.isfinite(float(value)):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _delay_table(value: Any, name: str) -> tuple[tuple[float, float], ...]:
    if not isinstance(value, (list, tuple)) or not 1 <= len(value) <= MAX_DELAYS:
        raise ParameterError(f"{name} must be a list of 1 to {MAX_DELAYS} [overdrive_mv, delay_ns] pairs")
    rows = []
    for i, row in enumerate(value):
        if not isinstance(row, (list, tuple)) or len(row) != 2:
            raise ParameterError(f"{name} row {i} is not an [overdrive_mv, delay_ns] pair: {row!r}")
        overdrive, delay = (_number(item, f"{name} row {i}") for item in row)
        if overdrive <= 0.0 or delay <= 0.0:
            raise ParameterError(f"{name} row {i} must hold a positive overdrive and delay: {row!r}")
        if rows and overdrive <= rows[-1][0]:
            raise ParameterError(f"{name} row {i}: overdrives must rise from row to row")
        if rows and delay > rows[-1][1]:
            raise ParameterError(f"{name} row {i}: a decision may not slow down as its overdrive rises")
        rows.append((overdrive, delay))
    return tuple(rows)


def parameters(data: Mapping[str, Any]) -> Parameters:
    """Checks a parameter set read from JSON.

    The object holds "comparators", 15 objects with comparator 1 first, each with trip_mv, offset_ps and
    noise_mv (mV rms); "delay_table", [overdrive_mv, delay_ns] pairs with overdrive rising, which a
    comparator's own "delay_table" replaces; and an integer "seed" for the comparators' noise.
    """
    if not isinstance(data, Mapping):
        raise ParameterError("parameter set is not a JSON object")
    if unknown := set(data) - TOP_KEYS:
        raise ParameterError(f"parameter set has unknown keys: {', '.join(sorted(unknown))}")
    for key in ("comparators", "seed"):
        if key not in data:
            raise ParameterError(f"parameter set has no {key!r}")

    seed = data["seed"]
    if isinstance(seed, bool) or not isinstance(seed, Integral) or not 0 <= seed < MAX_SEED:
        raise ParameterError(f"seed must be an integer in 0..{MAX_SEED - 1}, got {seed!r}")

    shared = _delay_table(data["delay_table"], "delay_table") if "delay_table" in data else None
    entries = data["comparators"]
    if not isinstance(entries, list) or len(entries) != COMPARATORS:
        raise ParameterError(f"comparators must be a list of {COMPARATORS} objects")

    comparators = []
    for k, entry in enumerate(entries, start=1):
        name = f"comparator {k}"
        if not isinstance(entry, Mapping):
            raise ParameterError(f"{name} is not an object")
        if missing := COMPARATOR_KEYS - set(entry):
            raise ParameterError(f"{name} has no {', '.join(sorted(missing))}")
        if unknown := set(entry) - COMPARATOR_KEYS - {"delay_table"}:
            raise ParameterError(f"{name} has unknown keys: {', '.join(sorted(unknown))}")

        trip   = _number(entry["trip_mv"], f"{name} trip_mv")
        offset = _number(entry["offset_ps"], f"{name} offset_ps")
        noise  = _number(entry["noise_mv"], f"{name} noise_mv")
        if abs(offset) > MAX_OFFSET_PS:
            raise ParameterError(f"{name} offset_ps is {offset:g}, beyond +-{MAX_OFFSET_PS:g} ps")
        if noise < 0.0:
            raise ParameterError(f"{name} noise_mv is negative: {noise:g}")
        if "delay_table" in entry:
            table = _delay_table(entry["delay_table"], f"{name} delay_table")
        elif shared is not None:
            table = shared
        else:
            raise ParameterError(f"{name} has no delay_table, and the set has no shared one")
        comparators.append(Comparator(trip, offset, noise, table))

    return Parameters(tuple(comparators), int(seed))


def read_parameters(path: str | Path) -> Parameters:
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def ideal_parameters(range_name: str = "A") -> dict[str, Any]:
    """Trip points exactly (k - 8) LSB, no noise, no sampling offsets, and every decision done in 0.5 ns."""
    if range_name.upper() not in LSB_MV:
        raise ParameterError(f"range is {range_name!r}, not one of {', '.join(sorted(LSB_MV))}")
    lsb = LSB_MV[range_name.upper()]
    return {"comparators": [{"trip_mv": (k - MID_COMPARATOR) * lsb, "offset_ps": 0.0, "noise_mv": 0.0}
                            for k in range(1, COMPARATORS + 1)],
            "delay_table": [list(row) for row in IDEAL_DELAY],
            "seed": 1}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def full_scale_mv(given: Parameters) -> float:
    """Peak-to-peak full scale (T15 - T1) x 16 / 14."""
    span = given.comparators[-1].trip_mv - given.comparators[0].trip_mv
    if span <= 0.0:
        raise ParameterError(f"T15 - T1 is {span:g} mV, so the parameter set has no full scale")
    return span * (COMPARATORS + 1) / (COMPARATORS - 1)


def coherent_cycles(samples: int, target_mhz: float, rate_mhz: float) -> int:
    """The bin M nearest target_mhz that is coprime with samples and below samples / 2."""
    ideal = target_mhz / rate_mhz * samples
    candidates = [m for m in range(1, (samples + 1) // 2) if math.gcd(m, samples) == 1]
    if not candidates:
        raise ParameterError(f"no bin is coprime with {samples} samples")
    return min(candidates, key=lambda m: (abs(m - ideal), m))


def stimulus(given: Parameters, samples: int = SAMPLES) -> Stimulus:
    """A coherent sine near 97 MHz at -0.5 dBFS of the parameter set's full scale, at 200 MS/s."""
    # Half a phase step keeps every sample of an ideal record off 0 mV, where comparator 8 trips.
    return Stimulus(samples=samples,
                    cycles=coherent_cycles(samples, TARGET_MHZ, SAMPLE_RATE_MHZ),
                    sample_rate_mhz=SAMPLE_RATE_MHZ,
                    amplitude_mv=full_scale_mv(given) / 2 * 10 ** (LEVEL_DBFS / 20),
                    phase_deg=180.0 / samples)


def write_model_parameters(path: Path, given: Parameters, sine: Stimulus) -> None:
    """Writes the parameter file that model_parameters.sv reads."""
    lines = [f"samples         {sine.samples}",
             f"cycles          {sine.cycles}",
             f"sample_rate_mhz {sine.sample_rate_mhz!r}",
             f"amplitude_mv    {sine.amplitude_mv!r}",
             f"phase_deg       {sine.phase_deg!r}",
             f"seed            {given.seed}"]
    for k, comparator in enumerate(given.comparators, start=1):
        lines.append(f"comparator {k:2d} trip_mv {comparator.trip_mv!r} offset_ps {comparator.offset_ps!r} "
                     f"noise_mv {comparator.noise_mv!r} delays {len(comparator.delay_table)}")
        lines.extend(f"  delay {overdrive!r} {delay!r}" for overdrive, delay in comparator.delay_table)
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise ModelError(f"{name} is not on PATH")
    return found


def work_folder() -> Path:
    return Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "model"


def _tail(text: str, lines: int = 10) -> str:
    return "\n".join(text.strip().splitlines()[-lines:])


def run_model(given: Parameters | Mapping[str, Any] | str | Path, folder: Path | None = None,
              samples: int = SAMPLES) -> ModelRun:
    """Builds and runs the model on a parameter set, and measures its code record."""
    if isinstance(given, (str, Path)):
        given = read_parameters(given)
    elif not isinstance(given, Parameters):
        given = parameters(given)
    sine = stimulus(given, samples)
    folder = (Path(folder) if folder is not None else work_folder()).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    setup   = folder / "model_parameters.txt"
    program = folder / f"{TOP}.vvp"
    record  = folder / "codes.txt"
    log     = folder / f"{TOP}.log"
    for stale in (setup, program, record, log):
        stale.unlink(missing_ok=True)
    write_model_parameters(setup, given, sine)
    start = cpu_seconds()

    # Build
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(program), *map(str, SOURCES)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    messages = folder / "iverilog.log"
    messages.write_text(compiled.stdout)
    if compiled.returncode or not program.is_file():
        raise ModelError(f"iverilog failed (exit {compiled.returncode}); see {messages}:\n{_tail(compiled.stdout)}")

    # Run
    try:
        done = subprocess.run([tool("vvp"), "-n", str(program), f"+parameters={setup}", f"+codes={record}"],
                              cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp did not finish in {MINUTES} minutes") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise ModelError(f"vvp exited with {done.returncode}; see {log}:\n{_tail(done.stdout)}")
    if f"model_tb: {sine.samples} codes written to {record}" not in done.stdout.splitlines():
        raise ModelError(f"the model ended before it wrote its record of {sine.samples} codes; see {log}")

    # Spectrum
    try:
        codes = read_codes(record, sine.samples)
        spectrum = measure(codes, sine.cycles, sine.samples)
    except (OSError, RecordError, CoherenceError) as error:
        raise ModelError(f"model record {record}: {error}") from None
    return ModelRun(sine, full_scale_mv(given), codes, spectrum, cpu_seconds() - start)


def run_ideal(range_name: str = "A", folder: Path | None = None) -> ModelRun:
    return run_model(ideal_parameters(range_name), folder)


def report(run: ModelRun) -> list[str]:
    sine = run.stimulus
    level = 20 * math.log10(2 * sine.amplitude_mv / run.full_scale_mv)
    return [f"model: real-number model in Icarus Verilog, model/ with rtl/encoder.sv",
            f"model stimulus: {sine.frequency_mhz:.9f} MHz ({sine.cycles}/{sine.samples} of "
            f"{sine.sample_rate_mhz:g} MS/s), {sine.amplitude_mv:.3f} mV peak, {level:.2f} dBFS of "
            f"{run.full_scale_mv:.3f} mVpp",
            f"model largest spur: bin {run.spectrum.spur_bin}",
            f"sndr_db = {run.spectrum.sndr_db:.3f}",
            f"sfdr_db = {run.spectrum.sfdr_db:.3f}",
            f"model cpu_s: {run.cpu_s:.2f}"]


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.model")
    chosen = parser.add_mutually_exclusive_group(required=True)
    chosen.add_argument("parameters", nargs="?", help="JSON parameter set")
    chosen.add_argument("--ideal", metavar="RANGE", choices=sorted(LSB_MV), type=str.upper,
                        help="the ideal parameter set of range A or B")
    arguments = parser.parse_args()

    try:
        run = run_ideal(arguments.ideal) if arguments.ideal else run_model(arguments.parameters)
    except (ParameterError, ModelError) as error:
        raise SystemExit(f"model: {error}") from None
    print("\n".join(report(run)), flush=True)


if __name__ == "__main__":
    main()
