# ==============================================================================
# test_trimdrift.py  Sample headers of the trim-drift runs
# ==============================================================================

import pytest

from driflash import trimdrift


def test_sample_header_switches_mismatch_on_with_its_seed():
    header = trimdrift.sample_header(-40.0, 1.71, 3)

    assert ".param MC_MM_SWITCH=1" in header
    assert ".param MC_MM_SWITCH=0" not in header
    assert ".option seed=3" in header
    assert ".temp -40" in header
    assert ".param vdd=1.71" in header


def test_samples_differ_only_in_their_seed():
    first = trimdrift.sample_header(85.0, 1.89, 1).splitlines()
    second = trimdrift.sample_header(85.0, 1.89, 2).splitlines()

    assert [line for line in first if line not in second] == [".option seed=1"]


def test_header_without_a_mismatch_switch_fails(monkeypatch):
    monkeypatch.setattr(trimdrift, "kit_header", lambda *arguments, **keywords: ".temp 27\n.param vdd=1.8\n")

    with pytest.raises(ValueError, match="MC_MM_SWITCH"):
        trimdrift.sample_header(27.0, 1.8, 1)
