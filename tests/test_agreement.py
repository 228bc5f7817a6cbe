# ==============================================================================
# test_agreement.py  Comparator runs shared by the model and agreement benches
# ==============================================================================

from pathlib import Path

from driflash.characterize import characterization_key
from driflash.store import without_comments
from driflash.clocked import Corner


def corner_with(tmp_path: Path, header: str, netlist: str, seed=None) -> Corner:
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    return Corner("tt", "tt", 1.8, 27.0, seed, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_comment_lines_are_left_out():
    assert without_comments("* bench model\n.temp 27\n  * indented\nr1 a b 1\n") == ".temp 27\nr1 a b 1\n"


def test_two_benches_of_one_corner_share_a_key(tmp_path):
    (tmp_path / "m").mkdir()
    (tmp_path / "g").mkdir()
    model = corner_with(tmp_path / "m", "* model\n.temp 27\n", "* The cells of bench model\nx1 a b c\n")
    agreement = corner_with(tmp_path / "g", "* agreement\n.temp 27\n", "* The cells of bench agreement\nx1 a b c\n")

    assert characterization_key(model, "a") == characterization_key(agreement, "a")


def test_the_key_changes_with_range_models_netlist_and_sample(tmp_path):
    base = characterization_key(corner_with(tmp_path, ".temp 27\n", "x1 a b c\n"), "a")

    assert characterization_key(corner_with(tmp_path, ".temp 27\n", "x1 a b c\n"), "b") != base
    assert characterization_key(corner_with(tmp_path, ".temp 85\n", "x1 a b c\n"), "a") != base
    assert characterization_key(corner_with(tmp_path, ".temp 27\n", "x1 a b d\n"), "a") != base
    assert characterization_key(corner_with(tmp_path, ".temp 27\n", "x1 a b c\n", seed=3), "a") != base
