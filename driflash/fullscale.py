# ==============================================================================
# fullscale.py  Full scale against input common mode and clock
# ==============================================================================

from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from numbers import Real
from typing import Mapping, Sequence

from driflash import agreement, benches
from driflash.bank import bank_run, trip_centres
from driflash.clocked import COMMON_MODE, PERIOD, ROOT, TRIM_TEMP, TRIM_VDD, Corner, kit_header
from driflash.search import COMPARATORS, per_comparator_mv

PROCESS     = "tt"
PASSIVES    = "nom"
RANGES      = ("a", "b")
WORKERS     = 3
STEP_MV     = 10.0
WORKDIR     = ROOT / "build/fullscale"


@dataclass(frozen=True)
class Setting:
    name:        str
    common_mode: float
    period:      float

    @property
    def label(self) -> str:
        return f"{self.common_mode:.2f} V, {1e-6 / self.period:.0f} MHz"


SETTINGS = (
    Setting("cm880_200mhz", 0.88, PERIOD),
    Setting("cm900_200mhz", COMMON_MODE, PERIOD),
    Setting("cm920_200mhz", 0.92, PERIOD),
    Setting("cm900_100mhz", COMMON_MODE, 2 * PERIOD),
)
NOMINAL     = SETTINGS[1]
SLOW_CLOCK  = SETTINGS[3]
COMMON_MODE_SETTINGS = SETTINGS[:3]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def full_scale_mv(trips_mv: Sequence[float]) -> float:
    """(T15 - T1) x 16/14, the span of sixteen codes, from the fifteen trip points in mV."""
    trips = per_comparator_mv(trips_mv, "trip point")
    span = trips[-1] - trips[0]
    if span <= 0.0:
        raise ValueError(f"trip point {COMPARATORS} ({trips[-1]:+.2f} mV) does not lie above trip point 1 "
                         f"({trips[0]:+.2f} mV)")
    return span * (COMPARATORS + 1) / (COMPARATORS - 1)


def change_per_step_percent(full_scales_mv: Mapping[float, float], nominal: float) -> float:
    """Slope of full scale against common mode (least squares, V keys), in % of the nominal's full scale per 10 mV."""
    points = {}
    for common_mode, full_scale in full_scales_mv.items():
        for name, value in (("common mode", common_mode), ("full scale", full_scale)):
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ValueError(f"{name} {value!r} is not a finite number")
        if full_scale <= 0.0:
            raise ValueError(f"full scale {full_scale!r} mV at {common_mode:g} V is not positive")
        points[float(common_mode) * 1e3] = float(full_scale)
    if len(points) < 2:
        raise ValueError(f"{len(points)} common modes given, at least two are needed for a slope")
    reference = full_scales_mv.get(nominal)
    if reference is None:
        raise ValueError(f"the full scale at the nominal common mode {nominal:g} V is missing")

    mean_x = sum(points) / len(points)
    mean_y = sum(points.values()) / len(points)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points.items())
             / sum((x - mean_x) ** 2 for x in points))
    return 100.0 * slope * STEP_MV / reference


def change_percent(value: float, reference: float) -> float:
    """value against reference, in %."""
    for name, number in (("value", value), ("reference", reference)):
        if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number):
            raise ValueError(f"{name} {number!r} is not a finite number")
    if reference <= 0.0:
        raise ValueError(f"reference {reference!r} is not positive")
    return 100.0 * (value / reference - 1.0)


def converter_trips(lines: Sequence[str], range_name: str) -> list[float]:
    """The fifteen trip points that the bisection printed for the range, in mV."""
    label = f"converter_trips_{range_name}_mv:"
    found = [line for line in lines if line.startswith(label)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines start with {label}, expected one")
    text = found[0][len(label):]
    try:
        values = [float(value) for value in text.split()]
    except ValueError:
        raise ValueError(f"unreadable trip points after {label}{text}") from None
    return per_comparator_mv(values, f"converter trip point of range {range_name.upper()}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def typical_corner() -> Corner:
    """tt with nominal passives at 27 C and 1.8 V, the trim condition."""
    WORKDIR.mkdir(parents=True, exist_ok=True)
    header = WORKDIR / "header.spice"
    header.write_text(kit_header(PROCESS, PASSIVES, TRIM_TEMP, TRIM_VDD))
    return Corner(PROCESS, PROCESS, TRIM_VDD, TRIM_TEMP, None, header, ROOT / "circuits/comparator_top.spice",
                  WORKDIR)


def setting_run(corner: Corner, range_name: str, setting: Setting, codes: Sequence[int]) -> tuple[list[str], float]:
    """Trip points of the whole converter at one setting with the bank's trim words held."""
    centres, window = trip_centres(corner, range_name)
    return benches.converter_session(agreement.bisection_job, replace(corner, workdir=WORKDIR / setting.name),
                                     range_name, range_name, centres, list(codes), window,
                                     common_mode=setting.common_mode, period=setting.period)


def range_lines(range_name: str, bank_lines: Sequence[str],
                runs: Mapping[Setting, tuple[list[str], float]]) -> tuple[list[str], dict[Setting, float]]:
    """The printed lines of one range and its full scale at every setting."""
    lines = list(bank_lines)
    full_scales = {}
    for setting in SETTINGS:
        session_lines, cpu = runs[setting]
        trips = converter_trips(session_lines, range_name)
        full_scales[setting] = full_scale_mv(trips)
        lines += [f"range {range_name.upper()} at {setting.label}:",
                  *(line for line in session_lines if not line.startswith("converter_trips_")),
                  f"trips_{range_name}_{setting.name}_mv: {' '.join(f'{trip:.2f}' for trip in trips)}",
                  benches.figure(f"fullscale_{range_name}_{setting.name}_mv", full_scales[setting]),
                  f"range {range_name.upper()} at {setting.label} cpu_s: {cpu:.1f}"]

    by_common_mode = {setting.common_mode: full_scales[setting] for setting in COMMON_MODE_SETTINGS}
    lines += [benches.figure(f"fullscale_{range_name}_per_10mv_percent",
                             change_per_step_percent(by_common_mode, NOMINAL.common_mode)),
              benches.figure(f"fullscale_{range_name}_100mhz_change_percent",
                             change_percent(full_scales[SLOW_CLOCK], full_scales[NOMINAL]))]
    return lines, full_scales


def summary(full_scales: Mapping[str, Mapping[Setting, float]]) -> list[str]:
    lines = ["full scale in mV, tt, 27 C, 1.8 V, trim words found at 0.90 V and 200 MHz and held",
             f"  {'setting':<16} " + " ".join(f"{'range ' + name.upper():>9}" for name in RANGES)]
    for setting in SETTINGS:
        lines.append(f"  {setting.label:<16} " + " ".join(f"{full_scales[name][setting]:9.1f}" for name in RANGES))
    return lines


def main() -> None:
    start = time.process_time()
    corner = typical_corner()

    # trim words on the bank
    with ThreadPoolExecutor(len(RANGES)) as pool:
        banks = dict(zip(RANGES, pool.map(lambda range_name: bank_run(corner, range_name), RANGES)))

    # converter at every setting
    # The 100 MHz sessions start first, because their cycles are twice as long.
    jobs = sorted(((range_name, setting) for range_name in RANGES for setting in SETTINGS),
                  key=lambda job: -job[1].period)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: setting_run(corner, job[0], job[1], banks[job[0]].result["codes"]),
                                jobs))
    runs = {range_name: {} for range_name in RANGES}
    for (range_name, setting), result in zip(jobs, results):
        runs[range_name][setting] = result

    # report
    full_scales = {}
    for range_name in RANGES:
        lines, full_scales[range_name] = range_lines(range_name, banks[range_name].lines, runs[range_name])
        print("\n".join(lines), flush=True)
    print("\n".join(summary(full_scales)), flush=True)
    cpu = sum(bank.cpu_s for bank in banks.values()) + sum(cpu for _, cpu in results)
    print(f"cpu_s: {time.process_time() - start + cpu:.1f}", flush=True)


if __name__ == "__main__":
    main()
