# ==============================================================================
# store.py  Results shared by the benches of one corner, keyed by their inputs
# ==============================================================================

"""The settled tail level and the trim words of a process depend only on the
circuits, the models and the code that found them. Several benches of one
corner need the same ones, and signoff runs those benches at the same time,
so the first bench to ask computes a result while the others wait on a lock
and then read it. A result is stored under a hash of every input that made
it, so a changed circuit, model, sample or program never reads an old one.
"""

from __future__ import annotations

import fcntl
import hashlib
import json
import math
import os
from pathlib import Path
from typing import Any, Callable, Iterable

from driflash.clocked import ROOT

STORE = Path(os.environ.get("DRIFLASH_STORE", ROOT / "build/store"))


def key_of(parts: Iterable[str | bytes]) -> str:
    """A hash of the parts in order; each part is length-prefixed, so no two lists collide."""
    digest = hashlib.sha256()
    for part in parts:
        data = part.encode() if isinstance(part, str) else bytes(part)
        digest.update(f"{len(data)}:".encode())
        digest.update(data)
    return digest.hexdigest()


def without_comments(text: str) -> str:
    """SPICE text without its comment lines, which name the bench or sample that wrote it, for a key."""
    return "".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith("*"))


def program_text() -> str:
    """The source of every module of the package, so that a changed search is never read from the store."""
    return "".join(path.read_text() for path in sorted((ROOT / "driflash").glob("*.py")))


def _finite(value: Any, where: str) -> None:
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{where} holds a value that is not finite: {value!r}")
    if isinstance(value, dict):
        for name, item in value.items():
            _finite(item, f"{where}.{name}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")


def shared(kind: str, key: str, compute: Callable[[], Any], store: Path | None = None) -> tuple[Any, bool]:
    """The stored result of kind under key, or compute()'s, stored; and whether it was read from the store.

    The lock is held while compute() runs, so two benches never compute one
    result twice. A stored file that cannot be read fails, rather than being
    computed again in silence.
    """
    if not kind.isidentifier():
        raise ValueError(f"kind must be a plain name, got {kind!r}")
    if len(key) != 64 or any(c not in "0123456789abcdef" for c in key):
        raise ValueError(f"key must be a sha256 hex digest, got {key!r}")
    folder = STORE if store is None else store
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kind}_{key[:24]}.json"
    with open(folder / f"{kind}_{key[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                entry = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise ValueError(f"stored result {path} is not valid JSON: {error}") from None
            if not isinstance(entry, dict) or entry.get("key") != key or "value" not in entry:
                raise ValueError(f"stored result {path} does not hold the result of key {key[:12]}")
            return entry["value"], True
        value = compute()
        _finite(value, kind)
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps({"key": key, "value": value}))
        partial.replace(path)
        return value, False
