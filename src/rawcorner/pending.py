# ----------------------------------------------------------------------
# pending.py  Pending list rows and the own-gate guard
# ----------------------------------------------------------------------

import re

# signoff itself fails a run whose list holds a row on its reference or
# arcs check, so only the project's own gates are guarded here (the wire
# model per layer, setup and hold at unseen points, timed paths)
OWN_GATE = ("own", "gate")
KEY = re.compile(r"^[A-Za-z0-9_*.\-]+:[A-Za-z0-9_*.\-]+(:\S+)?$")


class PendingError(ValueError):
    pass


def rows(text):
    """(key, reason) for each row; a row without a reason is refused."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"pending line {number} is not a key and a reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def gate_rows(text):
    """Rows that put one of the project's own accuracy gates on the list."""
    return [key for key, _ in rows(text) if tuple(key.split(":")[:2]) == OWN_GATE]
