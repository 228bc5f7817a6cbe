# ==============================================================================
# test_level.py  Headers, subcircuit text and the start of a mismatch sample
# ==============================================================================

import pytest

from driflash.level import nominal_header, shifted_start, subcircuit_text
from driflash.ngspice import SimulationError

SAMPLE = """* tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include models_fet.spice
.option seed=7 klu
.temp 27
.param vdd=1.8
"""


def test_a_sample_header_becomes_the_nominal_header_of_its_process():
    text = nominal_header(SAMPLE)

    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1 klu" in text
    assert ".param MC_PR_SWITCH=0" in text and ".temp 27" in text
    assert "*" not in text


def test_a_sample_and_its_nominal_corner_give_one_header():
    nominal = SAMPLE.replace("* tt\n", "* tt sample 3\n").replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")

    assert nominal_header(nominal) == nominal_header(SAMPLE)
    assert nominal_header(SAMPLE.replace(".temp 27", ".temp 85")) != nominal_header(SAMPLE)


def test_a_header_without_the_switch_or_seed_fails():
    with pytest.raises(SimulationError, match="0 MC_MM_SWITCH"):
        nominal_header(SAMPLE.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(SimulationError, match="0 seed"):
        nominal_header(SAMPLE.replace(".option seed=7 klu\n", ""))


def test_one_subcircuit_is_cut_from_its_file(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt comparator a b\nm1 a b\n.ends comparator\n\n"
                    ".subckt comparator_tail_dummy ck vtail\nm2 ck vtail\n.ends comparator_tail_dummy\n")

    assert subcircuit_text(path, "comparator_tail_dummy") == (".subckt comparator_tail_dummy ck vtail\nm2 ck vtail\n"
                                                              ".ends comparator_tail_dummy")
    assert subcircuit_text(path, "comparator") == ".subckt comparator a b\nm1 a b\n.ends comparator"
    with pytest.raises(SimulationError, match="no subcircuit tail_bias"):
        subcircuit_text(path, "tail_bias")


def test_a_sample_starts_from_its_own_point_moved_by_the_nominal_shift():
    settled = {"vtail": 0.7990, "xbias.vref": 0.8030}
    nominal = {"vtail": 0.8010, "xbias.vref": 0.8030}
    own = {"vtail": 0.8060, "xbias.vref": 0.8090, "xbias.other": 1.0}

    start = shifted_start(settled, nominal, own)

    assert start == pytest.approx({"vtail": 0.8040, "xbias.vref": 0.8090})


def test_a_sample_point_that_lacks_a_node_fails():
    with pytest.raises(SimulationError, match="lacks nodes xbias.vref"):
        shifted_start({"vtail": 0.8, "xbias.vref": 0.8}, {"vtail": 0.8, "xbias.vref": 0.8}, {"vtail": 0.8})
