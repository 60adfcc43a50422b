# ----------------------------------------------------------------------
# ngspice_pipe.py  Stand-in for ngspice -p that writes bad raw files
# ----------------------------------------------------------------------

import os
import sys

# HELDOUT_RAW=missing writes no raw file, HELDOUT_RAW=garbled writes text
MODE = os.environ.get("HELDOUT_RAW", "missing")

for line in sys.stdin:
    command = line.strip()
    if command == "quit":
        break
    if command.startswith("echo "):
        print(command[len("echo "):], flush=True)
    elif command.startswith("write ") and MODE == "garbled":
        with open(command.split()[1], "w") as raw:
            raw.write("Title: not a raw file\nthe rest is garbled\n")
