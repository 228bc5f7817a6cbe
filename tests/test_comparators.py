# ==============================================================================
# test_comparators.py  Trim curve figures and the single-comparator deck
# ==============================================================================

import re

import numpy as np
import pytest

from driflash.clocked import Corner
from driflash.comparators import LEFT_OUT, in_reach, nearest_code, reach_and_step, write_deck

STEP_MV = 3.5


def linear(step_mv=STEP_MV, start_mv=-110.0):
    return [start_mv + step_mv * code for code in range(64)]


def curves(a8, a15, b8, b15):
    return {"a": {8: a8, 15: a15}, "b": {8: b8, 15: b15}}


# ------------------------------------------------------------------------------
# Reach and step
# ------------------------------------------------------------------------------

def test_linear_curve_gives_its_reach_and_step():
    reach, step = reach_and_step(curves(linear(), linear(), linear(), linear()))

    assert reach == pytest.approx(31.5 * STEP_MV)
    assert step == pytest.approx(STEP_MV)


def test_worst_reach_and_step_in_either_order():
    narrow = linear(step_mv=1.5)
    carry = linear()
    carry[32:] = [trip + 3.0 for trip in carry[32:]]
    for pair in ((narrow, carry), (carry, narrow)):
        reach, step = reach_and_step(curves(linear(), linear(), *pair))
        assert reach == pytest.approx(31.5 * 1.5)
        assert step == pytest.approx(STEP_MV + 3.0)


def test_reach_is_signed():
    falling = linear(step_mv=-STEP_MV)
    reach, _ = reach_and_step(curves(linear(), linear(), linear(), falling))
    assert reach == pytest.approx(-31.5 * STEP_MV)


def test_reach_takes_the_smaller_side():
    lopsided = linear()
    lopsided[0] = lopsided[31] - 20.0
    reach, _ = reach_and_step(curves(linear(), linear(), linear(), lopsided))
    assert reach == pytest.approx(20.0 + STEP_MV / 2)


def test_short_or_garbled_curve_fails():
    with pytest.raises(ValueError, match="comparator 15 holds 63"):
        reach_and_step(curves(linear(), linear()[:63], linear(), linear()))
    broken = linear()
    broken[10] = float("nan")
    with pytest.raises(ValueError, match="range B curve of comparator 8"):
        reach_and_step(curves(linear(), linear(), broken, linear()))
    with pytest.raises(ValueError, match="no trim curve"):
        reach_and_step({})


def test_nearest_code():
    assert nearest_code(linear(), 0.0) == 31
    assert nearest_code(linear(), 1.8) == 32
    assert nearest_code(linear(), 1000.0) == 63


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_every_load(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    corner = Corner("tt", "tt", 1.8, 27.0, None, header, header, tmp_path)
    for range_b in (False, True):
        text = write_deck(corner, range_b).read_text()
        lines = text.splitlines()

        dummies = [line for line in lines if line.startswith("xdummy")]
        assert len(dummies) == len(LEFT_OUT) == 13
        assert {line.split()[1] for line in dummies} == {f"ck{k:02d}" for k in LEFT_OUT}
        assert any(re.fullmatch(r"xclock\s+clk( ck\d\d){15} cke vpwr vss clock_tree", line) for line in lines)
        assert any(line.split()[-1:] == ["tail_bias"] and "vtail" in line.split() for line in lines)
        assert sum(line.startswith("rt") for line in lines) == 12
        assert any(line.startswith("rrange") for line in lines)
        assert sum(line.startswith("xsr") for line in lines) == 2
        assert not any(re.search(r"\bm\s*=", line) for line in lines if line.startswith("x"))
        assert text.startswith("comparators 8 and 15 with their loads\n")
        assert ("vrange   rngs  0  {vdd}" in lines) == range_b


def test_target_in_reach():
    assert in_reach({31: 171.3, 32: 175.1}, 175.0, 0.25)
    assert in_reach({32: 175.12, 33: 178.9}, 175.0, 0.25)
    assert not in_reach({0: 190.0, 1: 194.0}, 175.0, 0.25)
    assert not in_reach({63: 160.0}, 175.0, 0.25)
    assert in_reach({63: 174.9}, 175.0, 0.25)


class _LinearBench:
    """Comparators whose trip point is base + step x code, with a kink at the 31 to 32 carry."""

    range_name = "a"

    def __init__(self, carry_mv: float = 0.0):
        self.codes = {8: 0, 15: 0}
        self.carry_mv = carry_mv
        self.calls = 0

    def trip(self, k: int) -> float:
        code = self.codes[k]
        return {8: -130.0, 15: 45.0}[k] + 4.2 * code + (self.carry_mv if code >= 32 else 0.0)

    def set_trims(self, codes):
        self.codes.update(codes)

    def decide_in_one_cycle(self, levels):
        self.calls += 1
        return [level > self.trip(k) for k, level in zip((8, 15), levels)]


def test_trim_curve_finds_every_code_in_one_cycle_trials():
    from driflash.comparators import trim_curve

    bench = _LinearBench()
    curve = trim_curve(bench)

    for k in (8, 15):
        assert len(curve[k]) == 64
        assert curve[k][0] == pytest.approx(bench.trip(k) - 4.2 * bench.codes[k], abs=0.25)
        steps = np.diff(curve[k])
        assert np.all(np.abs(steps - 4.2) <= 0.25 + 1e-9)
    assert bench.calls < 64 * 5


def test_trim_curve_follows_a_step_that_falls_at_a_carry():
    from driflash.comparators import reach_and_step, trim_curve

    curve = trim_curve(_LinearBench(carry_mv=-30.0))

    assert curve[15][32] - curve[15][31] == pytest.approx(4.2 - 30.0, abs=0.5)
    assert reach_and_step({"a": curve})[1] == pytest.approx(25.8, abs=0.5)


def test_start_becomes_ic_lines_and_leaves_the_devices_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    corner = Corner("tt", "tt", 1.8, 27.0, None, header, header, tmp_path)
    start = {"vtail": 0.8014, "xbias.vfb": 0.8012, "xbias.xr0.rb": 0.5, "xcmp08.tsp": 0.108, "xdummy01.tsn": 0.201}
    started = write_deck(corner, False, tmp_path / "measure", start=start).read_text().splitlines()
    plain = write_deck(corner, False, tmp_path / "start").read_text().splitlines()

    ic = [line for line in started if line.startswith(".ic")]
    assert ic == [".ic v(vtail)=0.801400 v(xbias.vfb)=0.801200 v(xbias.xr0.rb)=0.500000 v(xcmp08.tsp)=0.108000",
                  ".ic v(xdummy01.tsn)=0.201000"]
    assert not any(line.startswith(".ic") for line in plain)
    assert [line for line in started if line and not line.startswith((".ic", "*"))] == \
        [line for line in plain if line and not line.startswith("*")]
    assert ".option method=gear" in started and ".option klu" in started
