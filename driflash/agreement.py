# ==============================================================================
# agreement.py  Model trip points against the whole transistor converter
# ==============================================================================

"""The agreement bench.

The model's comparator k decides on a static input against its trip_mv
parameter (model/comparator_model.sv), and the model bench takes those trip
points from the fifteen comparators alone, each on its own source, after
their own trim search (driflash/bank.py). This bench makes the same bank run,
holds its trim words on the whole converter at the same corner with the
encoder through d_cosim, bisects the converter's fifteen trip points to
0.5 mV from windows centred on the bank's, and prints the worst difference
of either range. Holding one set of trim words keeps the trim search's own
quantization out of the figure. What remains is what the bank leaves out:
the one input line that the fifteen share, with its common-mode kick, and
the encoder on t[15:1].
"""

from __future__ import annotations

import time
from typing import Sequence

from driflash import benches
from driflash.bank import CORNER_WINDOW, Measure, bank_run
from driflash.clocked import corner_from_environment
from driflash.converter import Converter
from driflash.search import COMPARATORS, LSB_MV, bisect_trip_points

RANGES      = ("a", "b")
RESOLUTION  = 0.5
TRIM_WINDOW = 4.0
WIDENINGS   = 4


def bisection_job(converter: Converter, range_name: str, centres_mv: Sequence[float], trims: Sequence[int],
                  window_mv: float) -> list[str]:
    found = bisect_trip_points(converter, centres_mv, window_mv, RESOLUTION, limit_mv=10 * LSB_MV[range_name],
                               trims=trims, max_widenings=WIDENINGS)
    lines = [f"converter_trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in found.trip_points_mv)}"]
    if found.widened:
        lines.append(f"note: range {range_name.upper()}: windows widened for comparators {found.widened}")
    return lines


def range_lines(corner, range_name: str) -> tuple[list[str], float, float]:
    """The lines of one range, its worst difference in mV and the CPU seconds of its runs."""
    bank = bank_run(corner, range_name, Measure(trips=True))
    alone = bank.result["trips_mv"]
    window = TRIM_WINDOW if corner.at_trim_condition else CORNER_WINDOW[range_name]
    lines, cpu = benches.converter_session(bisection_job, corner, range_name, range_name, alone,
                                           bank.result["codes"], window)
    [whole] = [[float(value) for value in line.split(":", 1)[1].split()] for line in lines
               if line.startswith(f"converter_trips_{range_name}_mv:")]
    errors = [converter - comparator for converter, comparator in zip(whole, alone)]
    worst = max(range(COMPARATORS), key=lambda i: abs(errors[i]))
    name = range_name.upper()
    lines = [*bank.lines, f"model_trips_{range_name}_mv: {' '.join(f'{trip:.2f}' for trip in alone)}", *lines,
             f"errors_{range_name}_mv: {' '.join(f'{error:+.2f}' for error in errors)}",
             f"range {name}: worst {errors[worst]:+.2f} mV at comparator {worst + 1}",
             f"range {name} cpu_s: {bank.cpu_s + cpu:.1f}"]
    return lines, abs(errors[worst]), bank.cpu_s + cpu


def main() -> None:
    corner = corner_from_environment()
    start = time.process_time()
    worst, cpu = 0.0, 0.0
    for range_name in RANGES:
        lines, error, range_cpu = range_lines(corner, range_name)
        print("\n".join(lines), flush=True)
        worst, cpu = max(worst, error), cpu + range_cpu
    print("note: trip points of the comparators alone, as the model takes them, against the whole transistor "
          f"converter, both with the bank's trim words, bisected to {RESOLUTION:g} mV on the converter", flush=True)
    print(benches.figure("trip_error_mv", worst), flush=True)
    print(f"cpu_s: {time.process_time() - start + cpu:.1f}", flush=True)


if __name__ == "__main__":
    main()
