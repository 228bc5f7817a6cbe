# ==============================================================================
# encoderbench.py  Icarus run of the encoder's self-checking bench
# ==============================================================================

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from driflash.model import SOURCES, ideal_parameters, parameters, stimulus, write_model_parameters

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "encoder_tb.sv"
MODEL   = tuple(path for path in SOURCES if path.name != "model_tb.sv")
TOP     = "encoder_tb"
MINUTES = 5

# Words of 15 bits at Hamming distance 0, 1 and 2 from the nearest thermometer word
WORDS   = {"thermometer_words":   16,
           "single_bubble_words": 196,
           "double_bubble_words": 1080}
COUNTS  = (*WORDS, "checked_words", "checked_cycles", "reset_cycles", "failures", "unknown_outputs")
FIGURES = ("failures", "unknown_outputs")

COUNT    = re.compile(r"([a-z_]+) = (\d+)")
MISMATCH = re.compile(r"mismatch at \d+\.\d ns: t = [01xz]{15}, code = [01xz]{4}, expected [01]{4}")
UNKNOWN  = re.compile(r"unknown output at \d+\.\d ns: code = [01xz]{4}")


class BenchError(RuntimeError):
    """The bench did not run to its end, or printed a line that it has no use for."""


# ------------------------------------------------------------------------------
# Output of the bench
# ------------------------------------------------------------------------------

def read_counts(text: str) -> tuple[dict[str, int], list[str]]:
    """The counts that the bench printed and its lines on single cycles, from the whole of vvp's output."""
    counts: dict[str, int] = {}
    cycles: list[str] = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if MISMATCH.fullmatch(line) or UNKNOWN.fullmatch(line):
            cycles.append(line)
            continue
        match = COUNT.fullmatch(line)
        if not match or match[1] not in COUNTS:
            raise BenchError(f"line {number} is none that the bench prints: {line!r}")
        if match[1] in counts:
            raise BenchError(f"line {number} repeats {match[1]}")
        counts[match[1]] = int(match[2])

    if missing := [name for name in COUNTS if name not in counts]:
        raise BenchError(f"the run ended before the bench printed {', '.join(missing)}")
    last = [COUNT.fullmatch(line) for line in lines[-2:]]
    if [match[1] if match else None for match in last] != list(FIGURES):
        raise BenchError(f"the last two lines are not {' and '.join(FIGURES)}")

    # A bench that applied fewer words, or checked fewer than it applied, proves less than its figures say.
    for name, expected in WORDS.items():
        if counts[name] != expected:
            raise BenchError(f"{name} is {counts[name]}, where the 15-bit words number {expected}")
    if counts["checked_words"] != sum(WORDS.values()):
        raise BenchError(f"{counts['checked_words']} of the {sum(WORDS.values())} words applied were checked")
    if counts["reset_cycles"] == 0:
        raise BenchError("no cycle was checked with rst_n low")
    return counts, cycles


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


def run(folder: Path) -> tuple[dict[str, int], list[str]]:
    """Compiles and runs the bench around the model in folder; returns what read_counts gives for its output.

    The model's comparators get ideal parameters; the bench forces their
    thermometer, so their decisions never reach the encoder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    log     = folder / f"{TOP}.log"
    setup   = folder / "model_parameters.txt"
    for stale in (program, log, setup):
        stale.unlink(missing_ok=True)
    ideal = parameters(ideal_parameters("A"))
    write_model_parameters(setup, ideal, stimulus(ideal))

    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(program), *map(str, MODEL),
                               str(BENCH)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    messages = folder / "iverilog.log"
    messages.write_text(compiled.stdout)
    if compiled.returncode or not program.is_file():
        first = "\n".join(compiled.stdout.strip().splitlines()[:10])
        raise BenchError(f"iverilog failed (exit {compiled.returncode}); see {messages}:\n{first}")

    try:
        done = subprocess.run([tool("vvp"), "-n", str(program), f"+parameters={setup}"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish in {MINUTES} minutes") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise BenchError(f"vvp exited with {done.returncode}; see {log}")
    try:
        return read_counts(done.stdout)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from None


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "encoder_bench"
    try:
        counts, cycles = run(folder)
    except BenchError as error:
        raise SystemExit(f"encoder bench: {error}") from None

    for line in cycles:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
