# ==============================================================================
# test_store.py  Results shared by the benches of one corner
# ==============================================================================

import json
import threading

import pytest

from driflash.store import key_of, shared


def test_keys_differ_with_any_part_and_with_how_the_parts_are_cut():
    assert key_of(["ab", "c"]) != key_of(["a", "bc"])
    assert key_of(["ab", "c"]) != key_of(["ab", "d"])
    assert key_of(["ab", "c"]) == key_of(["ab", "c"])


def test_the_first_call_computes_and_a_later_one_reads(tmp_path):
    calls = []
    key = key_of(["tt", "range a"])

    first = shared("trims", key, lambda: calls.append(1) or {"codes": [3, 40]}, tmp_path)
    second = shared("trims", key, lambda: calls.append(2) or {"codes": [9, 9]}, tmp_path)

    assert first == ({"codes": [3, 40]}, False)
    assert second == ({"codes": [3, 40]}, True)
    assert calls == [1]


def test_another_key_computes_again(tmp_path):
    shared("trims", key_of(["tt"]), lambda: 1, tmp_path)

    assert shared("trims", key_of(["ss"]), lambda: 2, tmp_path) == (2, False)


def test_two_benches_at_once_compute_once(tmp_path):
    key = key_of(["ff"])
    calls, results = [], []
    started = threading.Event()

    def slow():
        calls.append(1)
        started.set()
        threading.Event().wait(0.2)
        return 7

    first = threading.Thread(target=lambda: results.append(shared("level", key, slow, tmp_path)))
    first.start()
    started.wait()
    results.append(shared("level", key, slow, tmp_path))
    first.join()

    assert calls == [1]
    assert sorted(results) == [(7, False), (7, True)]


def test_a_failed_computation_stores_nothing(tmp_path):
    key = key_of(["tt"])

    def broken():
        raise RuntimeError("the trim search failed")

    with pytest.raises(RuntimeError, match="trim search failed"):
        shared("trims", key, broken, tmp_path)
    assert shared("trims", key, lambda: 5, tmp_path) == (5, False)


def test_a_garbled_or_foreign_stored_file_fails(tmp_path):
    key = key_of(["tt"])
    shared("level", key, lambda: 1, tmp_path)
    [path] = tmp_path.glob("level_*.json")

    path.write_text("{not json")
    with pytest.raises(ValueError, match="not valid JSON"):
        shared("level", key, lambda: 1, tmp_path)

    path.write_text(json.dumps({"key": key_of(["ss"]), "value": 1}))
    with pytest.raises(ValueError, match="does not hold the result"):
        shared("level", key, lambda: 1, tmp_path)


def test_a_value_that_is_not_finite_is_refused(tmp_path):
    with pytest.raises(ValueError, match="not finite"):
        shared("level", key_of(["tt"]), lambda: {"settled": {"vtail": float("nan")}}, tmp_path)
    assert not list(tmp_path.glob("level_*.json"))


def test_bad_kind_or_key_is_refused(tmp_path):
    with pytest.raises(ValueError, match="plain name"):
        shared("../level", key_of(["tt"]), lambda: 1, tmp_path)
    with pytest.raises(ValueError, match="sha256"):
        shared("level", "abc", lambda: 1, tmp_path)
