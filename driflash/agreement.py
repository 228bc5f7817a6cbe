# ==============================================================================
# agreement.py  Model trip points against the whole transistor converter
# ==============================================================================

"""The agreement bench.

The model's comparator k decides on a static input against its trip_mv
parameter (model/comparator_model.sv), so its trip points are the ones that
the model bench takes from the fifteen comparators alone, each on its own
input, after their own trim search (driflash/characterize.py). This bench
holds the same trim words on the whole converter at the same corner, with
the encoder through d_cosim, bisects its fifteen trip points to 0.5 mV from
a window centred on the model's, and prints the worst difference of either
range. Holding the model's trim words keeps the trim search's own
quantization out of the figure. The comparators alone already share the
clock tree and tail_bias's line, as in the converter, so what remains is
what they leave out: the one input line that the fifteen share, with its
wire load and its common-mode kick, and the encoder on t[15:1].
"""

from __future__ import annotations

import time
from typing import Sequence

from driflash import benches
from driflash.characterize import shared_characterization
from driflash.clocked import Corner, corner_from_environment
from driflash.converter import Converter, cosim_messages
from driflash.search import COMPARATORS, LSB_MV, bisect_trip_points
from driflash.workers import run_jobs

RANGES      = ("b", "a")   # range B first: range A is usually being made by the model bench meanwhile
RESOLUTION  = 0.5

# At the trim condition the converter's trip points lay within 15 mV of the
# model's at tt, and windows of +-4 mV widened there in a pass or two. Away
# from it, windows of +-4 mV stopped at comparator 8, which tripped at the
# lower edge but not at the upper one, at ss_cold in range A and at ff_hot in
# range B; the cause was not found. With the linearity bench's windows every
# trip point was bracketed at both, comparator 8's at -7.74 mV at ss_cold,
# outside the first window (doc/design_notes.rst, section 25).
TRIM_WINDOW = 4.0
WIDENINGS   = 4


def converter_trips(corner: Corner, range_name: str, centres_mv: Sequence[float], trims: Sequence[int]) -> dict:
    """Trip points of the whole converter with trims held, bisected from centres_mv; one process a range."""
    corner = benches.range_corner(corner, range_name)
    bias = benches.converter_start(corner, range_name == "b")
    with cosim_messages(corner.workdir), Converter(corner, range_name == "b", bias=bias) as converter:
        window = TRIM_WINDOW if corner.at_trim_condition else benches.CORNER_WINDOW[range_name]
        found = bisect_trip_points(converter, centres_mv, window, RESOLUTION, limit_mv=10 * LSB_MV[range_name],
                                   trims=trims, max_widenings=WIDENINGS)
        return {"trips_mv": list(found.trip_points_mv), "widened": list(found.widened),
                "drift": converter.level_drift(), "cycles": converter.cycles_run}


def range_lines(corner: Corner, range_name: str) -> tuple[list[str], float, float]:
    """The lines of one range, its worst difference in mV and the CPU seconds of its runs."""
    model, stored = shared_characterization(corner, range_name)
    name = range_name.upper()
    lines = [f"trim_{range_name}: {' '.join(str(code) for code in model['trims'])} (the model's, comparators alone)"]
    cpu = 0.0
    if stored:
        lines.append(f"note: range {name} comparator runs read from the store, made by another bench of this "
                     "corner; their CPU is counted there")
    else:
        cpu += sum(model["cpu_s"].values())
    [(converter, converter_cpu)] = run_jobs(converter_trips, [(corner, range_name, model["trips_mv"], model["trims"])],
                                            workers=1)
    cpu += converter_cpu
    errors = [whole - alone for whole, alone in zip(converter["trips_mv"], model["trips_mv"])]
    worst = max(range(COMPARATORS), key=lambda i: abs(errors[i]))
    lines += [
        f"model_trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in model['trips_mv'])}",
        f"converter_trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in converter['trips_mv'])}",
        f"errors_{range_name}_mv: {' '.join(f'{error:+.2f}' for error in errors)}",
        f"range {name}: worst {errors[worst]:+.2f} mV at comparator {worst + 1}",
    ]
    if converter["widened"]:
        lines.append(f"note: range {name}: windows widened for comparators {tuple(converter['widened'])}")
    lines += [converter["drift"], f"range {name} converter cycles: {converter['cycles']}",
              f"range {name} cpu_s: {cpu:.1f}"]
    return lines, abs(errors[worst]), cpu


def main() -> None:
    corner = corner_from_environment()
    start = time.process_time()
    worst, cpu = 0.0, 0.0
    for range_name in RANGES:
        lines, error, range_cpu = range_lines(corner, range_name)
        print("\n".join(lines), flush=True)
        worst, cpu = max(worst, error), cpu + range_cpu
    print("note: trip points of the model against the whole transistor converter, both with the model's trim "
          f"words, bisected to {RESOLUTION:g} mV on the converter", flush=True)
    print(benches.figure("trip_error_mv", worst), flush=True)
    print(f"cpu_s: {time.process_time() - start + cpu:.1f}", flush=True)


if __name__ == "__main__":
    main()
