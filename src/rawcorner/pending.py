# ----------------------------------------------------------------------
# pending.py  Guard on the pending list: no accuracy gate
# ----------------------------------------------------------------------

import re

# signoff's own accuracy checks, and the project's own gates
SIGNOFF_GATES = ("reference", "arcs")
OWN_GATE_PREFIX = "own:gate:"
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


def gate_rows(text, name="rawcorner"):
    """Rows that put an accuracy gate itself on the list."""
    offending = []
    for key, reason in rows(text):
        fields = key.split(":")
        if key.startswith(OWN_GATE_PREFIX):
            offending.append(key)
        elif fields[0] in (name, "*") and fields[1] in SIGNOFF_GATES:
            offending.append(key)
    return offending
