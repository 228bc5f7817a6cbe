# ==============================================================================
# test_model.py  Real-number model runs against a Python reference
# ==============================================================================

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from driflash import model
from driflash.model import ModelError, ParameterError, ideal_parameters, parameters, run_ideal, run_model

WARMUP_CYCLES = 8
HIGH_PHASE_NS = 2.5


def delay_ns(table, overdrive):
    overdrives, delays = zip(*table)
    if len(table) == 1 or overdrive >= overdrives[-1]:
        return delays[-1]
    i = 0
    while i < len(table) - 2 and overdrive >= overdrives[i + 1]:
        i += 1
    slope = (delays[i + 1] - delays[i]) / math.log(overdrives[i + 1] / overdrives[i])
    if slope == 0.0:
        return delays[i]
    return delays[i] + slope * math.log(overdrive / overdrives[i]) if overdrive > 0.0 else math.inf


def encoded(t):
    """The encoder's code of thermometer word t[1..15], bubbles included."""
    extended = list(t) + [False, False]
    gray = 0
    for i in range(1, 16):
        if extended[i - 1] and not extended[i] and not extended[i + 1]:
            gray |= i ^ (i >> 1)
    code = 0
    for bit in range(3, -1, -1):
        code |= (((code >> (bit + 1)) & 1) ^ ((gray >> bit) & 1)) << bit
    return code


def reference_codes(data, samples=model.SAMPLES):
    """Codes of a noiseless parameter set with whole-picosecond offsets, from the model's equations."""
    given = parameters(data)
    sine = model.stimulus(given, samples)
    frequency_ghz = sine.frequency_mhz * 1e-3
    t = [False] * 15
    codes = []
    for n in range(-WARMUP_CYCLES, samples):
        turn = (sine.cycles * n) % samples
        for k, comparator in enumerate(given.comparators):
            phase = (2 * math.pi * turn / samples + 2 * math.pi * frequency_ghz * round(comparator.offset_ps) * 1e-3
                     + math.radians(sine.phase_deg))
            value = sine.amplitude_mv * math.sin(phase)
            if delay_ns(comparator.delay_table, abs(value - comparator.trip_mv)) <= HIGH_PHASE_NS:
                t[k] = value > comparator.trip_mv
        if n >= 0:
            codes.append(encoded(t))
    return np.array(codes)


def perturbed():
    # A slow table: decisions under 0.316 mV of overdrive are still regenerating at 2.5 ns
    data = ideal_parameters("A")
    data["delay_table"] = [[1.0, 2.0], [10.0, 1.0]]
    data["comparators"][3]["trip_mv"] += 12.5
    data["comparators"][3]["offset_ps"] = 200.0
    data["comparators"][8]["offset_ps"] = -150.0
    return data


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_model_is_ideal_quantizer(tmp_path):
    run = run_ideal("A", tmp_path)

    assert np.array_equal(run.codes, reference_codes(ideal_parameters("A")))
    assert run.stimulus.cycles == 1987
    assert run.full_scale_mv == pytest.approx(400.0)
    assert run.spectrum.sndr_db == pytest.approx(25.895, abs=0.01)


def test_offsets_trips_and_held_decisions_follow_reference(tmp_path):
    data = perturbed()
    expected = reference_codes(data)

    ideal_delays = dict(data, delay_table=[[1.0, 0.5]])
    assert np.count_nonzero(expected != reference_codes(ideal_delays)) > 10
    assert np.array_equal(run_model(data, tmp_path).codes, expected)


def test_moved_trip_lowers_sndr(tmp_path):
    data = ideal_parameters("A")
    data["comparators"][3]["trip_mv"] += 12.5

    assert run_model(data, tmp_path).spectrum.sndr_db < run_ideal("A", tmp_path).spectrum.sndr_db - 0.3


def test_noise_repeats_with_its_seed(tmp_path):
    data = ideal_parameters("B")
    for comparator in data["comparators"]:
        comparator["noise_mv"] = 5.0
    first  = run_model(data, tmp_path / "first", samples=1024)
    second = run_model(data, tmp_path / "second", samples=1024)
    other  = run_model(dict(data, seed=2), tmp_path / "other", samples=1024)
    ideal  = run_model(ideal_parameters("B"), tmp_path / "ideal", samples=1024)

    assert np.array_equal(first.codes, second.codes)
    assert not np.array_equal(first.codes, other.codes)
    assert first.spectrum.sndr_db < ideal.spectrum.sndr_db - 0.2


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def fake_vvp(folder, body):
    folder.mkdir()
    script = folder / "vvp"
    script.write_text("#!/bin/sh\n"
                      "for argument; do case $argument in +codes=*) codes=${argument#+codes=};; esac; done\n"
                      + body)
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        run_ideal("A", tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire ; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", (*model.SOURCES, broken))

    with pytest.raises(ModelError, match="iverilog failed"):
        run_ideal("A", tmp_path)


def test_garbled_parameter_file_stops_the_model(tmp_path, monkeypatch):
    original = model.write_model_parameters

    def without_end(path, given, sine):
        original(path, given, sine)
        path.write_text(path.read_text().replace("end\n", ""))

    monkeypatch.setattr(model, "write_model_parameters", without_end)
    with pytest.raises(ModelError, match="(?s)vvp exited with 1.*no end line"):
        run_ideal("A", tmp_path)


def test_run_that_ends_early_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_vvp(tmp_path / "bin", "printf '3\\n3\\n' > \"$codes\"\n"))

    with pytest.raises(ModelError, match="ended before it wrote its record"):
        run_ideal("A", tmp_path)


def test_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_vvp(tmp_path / "bin", "printf '3\\n3\\n' > \"$codes\"\n"
                                                            "echo \"model_tb: 4096 codes written to $codes\"\n"))

    with pytest.raises(ModelError, match="holds 2 codes, expected 4096"):
        run_ideal("A", tmp_path)


def test_command_prints_no_figure_on_failure(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(dict(ideal_parameters("A"), seed=-1)))
    done = subprocess.run([sys.executable, "-m", "driflash.model", str(path)], cwd=model.ROOT,
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))

    assert done.returncode != 0
    assert "seed must be an integer" in done.stderr
    assert "sndr_db" not in done.stdout


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def edited(change):
    data = ideal_parameters("A")
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (edited(lambda d: d["comparators"].pop()), "list of 15"),
    (edited(lambda d: d.update(range="A")), "unknown keys: range"),
    (edited(lambda d: d["comparators"][2].pop("noise_mv")), "comparator 3 has no noise_mv"),
    (edited(lambda d: d["comparators"][4].update(trip_mv=float("nan"))), "comparator 5 trip_mv"),
    (edited(lambda d: d["comparators"][0].update(offset_ps=900.0)), "beyond"),
    (edited(lambda d: d.pop("delay_table")), "no shared one"),
    (edited(lambda d: d.update(delay_table=[[1.0, 0.5], [2.0, 0.6]])), "slow down"),
    (edited(lambda d: d.update(delay_table=[[2.0, 0.6], [1.0, 0.5]])), "must rise"),
    (edited(lambda d: d.update(delay_table=[[0.0, 0.6]])), "positive"),
])
def test_bad_parameter_set_is_rejected(data, message):
    with pytest.raises(ParameterError, match=message):
        parameters(data)


def test_comparator_table_replaces_shared_one():
    data = ideal_parameters("A")
    data["comparators"][6]["delay_table"] = [[0.5, 1.5], [50.0, 0.7]]
    given = parameters(data)

    assert given.comparators[6].delay_table == ((0.5, 1.5), (50.0, 0.7))
    assert given.comparators[5].delay_table == model.IDEAL_DELAY
