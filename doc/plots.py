# ==============================================================================
# plots.py  Datasheet curves from a recorded sign-off run
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driflash.model import SAMPLE_RATE_MHZ, SAMPLES, TARGET_MHZ, coherent_cycles

CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_MV  = {"a": 25.0, "b": 50.0}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class RunError(RuntimeError):
    """A recorded run lacks a line or a file that a curve needs."""


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

def bench_log(run: Path, bench: str, corner: str) -> str:
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise RunError(f"no {path}")
    return path.read_text()


def numbers_after(text: str, label: str, source: str) -> list[float]:
    found = re.search(rf"^{re.escape(label)}: (.+)$", text, re.M)
    if not found:
        raise RunError(f"no '{label}:' line in {source}")
    return [float(value) for value in found.group(1).split()]


def curve(text: str, label: str, source: str) -> list[float]:
    pairs = numbers_after_pairs(text, label, source)
    codes = [code for code, _ in pairs]
    if codes != list(range(len(codes))) or len(codes) != 64:
        raise RunError(f"'{label}' in {source} does not hold codes 0 to 63 in order")
    return [trip for _, trip in pairs]


def numbers_after_pairs(text: str, label: str, source: str) -> list[tuple[int, float]]:
    found = re.search(rf"^{re.escape(label)}: (.+)$", text, re.M)
    if not found:
        raise RunError(f"no '{label}:' line in {source}")
    pairs = []
    for item in found.group(1).split():
        code, trip = item.split(":")
        pairs.append((int(code), float(trip)))
    return pairs


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def save(figure, path: Path, note: str) -> None:
    figure.text(0.01, 0.005, note, fontsize=6, color="0.4")
    figure.savefig(path, dpi=110, metadata={"Comment": note})
    plt.close(figure)


def linearity(run: Path, out: Path, note: str) -> None:
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        text = bench_log(run, "linearity", corner)
        for range_name, axis in (("a", axes[1]), ("b", axes[2])):
            trips = np.array(numbers_after(text, f"trips_{range_name}_mv", f"linearity at {corner}"))
            lsb = LSB_MV[range_name]
            dnl = np.diff(trips) / lsb - 1.0
            axis.plot(range(2, 16), dnl, "o-", ms=3, color=COLOURS[corner], label=corner)
            if range_name == "a":
                levels = np.linspace(-240.0, 240.0, 961)
                codes = np.searchsorted(trips, levels)
                axes[0].step(levels, codes, where="post", color=COLOURS[corner], lw=1, label=corner)
    axes[0].set(xlabel="input (mV, differential)", ylabel="code", title="transfer, range A")
    for axis, range_name in ((axes[1], "A"), (axes[2], "B")):
        axis.axhline(0.5, color="0.6", lw=0.8, ls="--")
        axis.axhline(-0.5, color="0.6", lw=0.8, ls="--")
        axis.set(xlabel="code", ylabel="DNL (LSB)", title=f"DNL after trim, range {range_name}", ylim=(-0.6, 0.6))
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_linearity.png", note)


def trim(run: Path, out: Path, note: str) -> None:
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        text = bench_log(run, "trim", corner)
        for range_name, axis in (("a", axes[0]), ("b", axes[1])):
            for comparator, style in ((8, "-"), (15, "--")):
                label = f"curve_{range_name}_{comparator:02d}_mv"
                trips = curve(text, label, f"trim at {corner}")
                axis.plot(range(64), trips, style, color=COLOURS[corner], lw=1,
                          label=f"{corner}, comparator {comparator}")
    for axis, range_name in ((axes[0], "A"), (axes[1], "B")):
        axis.set(xlabel="trim code", ylabel="trip point (mV)", title=f"trim curves, range {range_name}")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_trim.png", note)


def spectrum(run: Path, out: Path, note: str) -> None:
    figure, axis = plt.subplots(figsize=(7, 3.4))
    cycles = coherent_cycles(SAMPLES, TARGET_MHZ, SAMPLE_RATE_MHZ)
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "model" / "codes.txt"
        if not path.is_file():
            raise RunError(f"no {path}")
        codes = np.array([int(line) for line in path.read_text().split()], dtype=float)
        if codes.size != SAMPLES:
            raise RunError(f"{path} holds {codes.size} codes, expected {SAMPLES}")
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-12))
        frequency = np.arange(power.size) * SAMPLE_RATE_MHZ / SAMPLES
        axis.plot(frequency, power_db, lw=0.7, color=COLOURS[corner], label=corner)
    axis.set(xlabel="frequency (MHz)", ylabel="power (dBc)", title="model output spectrum, 97 MHz at -0.5 dBFS, range A",
             ylim=(-90, 5))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_spectrum.png", note)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("run", type=Path, help="build/signoff/driflash of a whole sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--name", required=True, help="the run's name, printed on every plot")
    arguments = parser.parse_args()
    note = f"generated by doc/plots.py from {arguments.name}"
    try:
        linearity(arguments.run, arguments.out, note + " (schematic, linearity bench)")
        trim(arguments.run, arguments.out, note + " (schematic, trim bench)")
        spectrum(arguments.run, arguments.out, note + " (model, model bench)")
    except (RunError, ValueError) as error:
        raise SystemExit(f"plots.py: {error}") from None


if __name__ == "__main__":
    main()
