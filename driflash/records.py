# ==============================================================================
# records.py  Checks shared by the record readers
# ==============================================================================

from __future__ import annotations

from typing import Any


def items_of(values: Any, count: int, error: type[Exception], what: str, unit: str) -> list:
    """values as a list of exactly count items, or error with what and unit named in its message."""
    if isinstance(values, (str, bytes)):
        raise error(f"{what} is a string, not a sequence of {unit}")
    try:
        items = list(values)
    except TypeError:
        raise error(f"{what} {values!r} is not a sequence") from None
    if len(items) != count:
        raise error(f"{what} holds {len(items)} {unit}, expected {count}")
    return items
