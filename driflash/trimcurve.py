# ==============================================================================
# trimcurve.py  Trip point against trim code, comparators 8 and 15
# ==============================================================================

from __future__ import annotations

import sys
import time

import numpy as np

from driflash.converter import COMMON_MODE, EDGE, PERIOD, ROOT, Corner, corner_from_environment
from driflash.ngspice import Session, SimulationError
from driflash.search import TRIM_CODES

COMPARATORS_UNDER_TEST = (8, 15)
FIRST_EDGE  = 5e-9
READ_AFTER  = 4.0e-9
MAX_STEP    = 100e-12
RESOLUTION  = 0.1
MEASURED    = sorted({0, 1, TRIM_CODES - 2, TRIM_CODES - 1} | {code for carry in range(8, TRIM_CODES, 8) for code in (carry - 1, carry)})
START_MV    = {"a": -160.0, "b": -160.0}
STEP_WINDOW = 12.0


def write_deck(corner: Corner):
    lines = [
        "trim curve of comparators 8 and 15",
        "",
        "* include",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits/comparator_top.spice'}",
        f".include {ROOT / 'circuits/sr_latch.spice'}",
        f".include {ROOT / 'circuits/clock_tree.spice'}",
        "",
        "* supplies",
        "vsupply  vpwr  0  {vdd}",
        "vground  vss   0  0",
        "",
        "* clock through the converter's own tree",
        f"vclock   clks  0  pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        "rclock   clks  clk  50",
        "xclock   clk " + " ".join(f"ck{k:02d}" for k in range(1, 16)) + " ckb vpwr vss clock_tree",
        *(f"cleaf{k:02d}  ck{k:02d}  vss  45f" for k in range(1, 16) if k not in COMPARATORS_UNDER_TEST),
        "cckb     ckb   vss  68f",
        "",
        "* range and trim words",
        "vrange   rng   0  0",
        *(f"vt{k:02d}_{b}  trim{k:02d}_{b}  0  0" for k in COMPARATORS_UNDER_TEST for b in range(6)),
        "",
        "* inputs, 100 ohm differential sources",
    ]
    for k in COMPARATORS_UNDER_TEST:
        lines += [f"vinp{k:02d}  inp{k:02d}s  0  dc {COMMON_MODE}", f"vinn{k:02d}  inn{k:02d}s  0  dc {COMMON_MODE}",
                  f"rinp{k:02d}  inp{k:02d}s  inp{k:02d}  50", f"rinn{k:02d}  inn{k:02d}s  inn{k:02d}  50",
                  f"cinp{k:02d}  inp{k:02d}  vss  300f", f"cinn{k:02d}  inn{k:02d}  vss  300f"]
    trims = {k: " ".join(f"trim{k:02d}_{b}" for b in range(6)) for k in COMPARATORS_UNDER_TEST}
    lines += [
        "",
        "* comparators and their latches",
        f"xcmp08  inp08 inn08 ck08 outp08 outn08 vrp08 vrn08 {trims[8]} vpwr vss comparator",
        "xref08  vrp08 vrn08 rng vpwr vss reference_bank_0",
        f"xcmp15  inp15 inn15 ck15 outp15 outn15 rng {trims[15]} vpwr vss comparator_top",
        "xsr08   outp08 outn08 t08 tb08 vpwr vss sr_latch",
        "xsr15   outp15 outn15 t15 tb15 vpwr vss sr_latch",
        "ct08    t08   vss  7f",
        "ct15    t15   vss  7f",
        "",
        ".end",
    ]
    deck = corner.workdir / "trim_curve.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Bench:
    def __init__(self, corner: Corner):
        self.vdd = corner.vdd
        self.session = Session(write_deck(corner), corner.workdir, seed=corner.seed or 1)
        self.session.command("save time v(t08) v(t15)")

    def decide(self, levels: dict[int, float]) -> dict[int, bool]:
        """One evaluation of each comparator at its level in mV, after a reset cycle."""
        for k, level in levels.items():
            self.session.alter(f"vinp{k:02d}", "dc", COMMON_MODE + level / 2000.0)
            self.session.alter(f"vinn{k:02d}", "dc", COMMON_MODE - level / 2000.0)
        # Every node starts at 0 V, and the reset phase before the first edge
        # charges the comparator, so no operating point is needed.
        self.session.command("destroy all")
        self.session.command(f"tran {MAX_STEP:.3e} {FIRST_EDGE + PERIOD + READ_AFTER:.4e} 0 {MAX_STEP:.3e} uic")
        times = self.session.vector("time")
        result = {}
        for k in levels:
            volts = float(np.interp(FIRST_EDGE + PERIOD + READ_AFTER, times, self.session.vector(f"v(t{k:02d})")))
            if abs(volts - self.vdd / 2) < 0.2 * self.vdd:
                raise SimulationError(f"t{k:02d} is at {volts:.3f} V, neither 0 nor 1")
            result[k] = volts > self.vdd / 2
        return result

    def set_code(self, code: int) -> None:
        for k in COMPARATORS_UNDER_TEST:
            for b in range(6):
                self.session.alter(f"vt{k:02d}_{b}", "dc", self.vdd if code >> b & 1 else 0.0)

    def trips(self, low: dict[int, float], high: dict[int, float]) -> dict[int, float]:
        """Bisects both comparators at once between low and high, widening a window that misses."""
        low, high = dict(low), dict(high)
        for _ in range(8):
            below, above = self.decide(low), self.decide(high)
            missed = False
            for k in COMPARATORS_UNDER_TEST:
                if below[k]:
                    low[k] -= 2 * (high[k] - low[k])
                    missed = True
                if not above[k]:
                    high[k] += 2 * (high[k] - low[k])
                    missed = True
            if not missed:
                break
        else:
            raise SimulationError(f"the trip points are not bracketed by {low} and {high}")
        while max(high[k] - low[k] for k in COMPARATORS_UNDER_TEST) > RESOLUTION:
            middle = {k: (low[k] + high[k]) / 2 for k in COMPARATORS_UNDER_TEST}
            decided = self.decide(middle)
            for k in COMPARATORS_UNDER_TEST:
                (high if decided[k] else low)[k] = middle[k]
        return {k: (low[k] + high[k]) / 2 for k in COMPARATORS_UNDER_TEST}


def main() -> None:
    start = time.process_time()
    corner = corner_from_environment()
    bench = Bench(corner)
    nominal = {"a": {8: 0.0, 15: 175.0}, "b": {8: 0.0, 15: 350.0}}
    reach, steps = [], []
    for range_name in ("a", "b"):
        bench.session.alter("vrange", "dc", bench.vdd if range_name == "b" else 0.0)
        curve = {}
        previous, last = None, 0
        for code in MEASURED:
            bench.set_code(code)
            if previous is None:
                low = {k: nominal[range_name][k] - 150.0 for k in COMPARATORS_UNDER_TEST}
                high = {k: nominal[range_name][k] - 60.0 for k in COMPARATORS_UNDER_TEST}
            else:
                low = {k: previous[k] - 1.0 for k in COMPARATORS_UNDER_TEST}
                high = {k: previous[k] + STEP_WINDOW * (code - last) for k in COMPARATORS_UNDER_TEST}
            previous = curve[code] = bench.trips(low, high)
            last = code

        # The largest steps sit at the carries of the upper bits, where most of
        # the word changes, so steps are taken there and at both ends only.
        for k in COMPARATORS_UNDER_TEST:
            trips = {code: curve[code][k] for code in MEASURED}
            middle = (trips[31] + trips[32]) / 2
            reach += [trips[TRIM_CODES - 1] - middle, middle - trips[0]]
            steps += [abs(trips[code + 1] - trips[code]) for code in MEASURED if code + 1 in trips]
            print(f"curve_{range_name}_{k:02d}_mv: " + " ".join(f"{code}:{trips[code]:.2f}" for code in MEASURED), flush=True)
    print(f"range_mv = {min(reach):.4g}")
    print(f"step_mv = {max(steps):.4g}")
    print(f"cpu_s: {time.process_time() - start:.1f}")
    bench.session.close()


if __name__ == "__main__":
    sys.exit(main())
