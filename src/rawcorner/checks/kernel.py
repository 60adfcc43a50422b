# ----------------------------------------------------------------------
# kernel.py  ngspice runs and edge measurement of the own checks
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from ..raw import RawFileError, read_raw

# ngspice exits 0 after a failed alter or an aborted transient
LOG_PROBLEMS = re.compile(r"error|abort|timestep too small|singular matrix|no such|unknown|cannot|fatal|warning",
                          re.IGNORECASE)
# BSIM4's check of the kit's ss and ff model cards reports a negative Eta0
# in some bins on every run; no other warning is let through
MODEL_WARNING = re.compile(r"^warning: eta0 = [-+0-9.e]+ is negative\.$", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> (.*)$")
STEP_MARK = "pipe-step"


class CheckError(RuntimeError):
    pass


def _environment():
    return dict(os.environ, OMP_NUM_THREADS="1")


def check_stop(plot, tstop, where):
    if plot["time"][-1] < tstop * (1 - 1e-9):
        raise CheckError(f"{where}: the plot ends before {tstop:.4g} s")


# ---- batch runs --------------------------------------------------------

def run_deck(name, text, root, tstops, mark):
    """Plots of one deck, one per block, run by ngspice in batch in a folder of its own.

    Each block of the deck's control section must echo the mark and its number
    before its transient, so a problem in the log names the block.
    """
    folder = Path(root) / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("out.raw", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                                env=_environment(), stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    log = folder / "ngspice.log"
    if not log.exists():
        raise CheckError(f"deck {name}: ngspice wrote no log")
    current = None
    for line in (log.read_text() + result.stderr).splitlines():
        if line.startswith(mark):
            current = line.split()[-1]
        elif LOG_PROBLEMS.search(line) and not MODEL_WARNING.match(line.strip()):
            where = f", run {current}" if current is not None else ""
            raise CheckError(f"deck {name}{where}: ngspice reports: {line.strip()}")
    if result.returncode != 0:
        raise CheckError(f"deck {name}: ngspice exit status {result.returncode}")
    try:
        plots = read_raw(folder / "out.raw")
    except (OSError, RawFileError) as error:
        raise CheckError(f"deck {name}: {error}") from None
    if len(plots) != len(tstops):
        raise CheckError(f"deck {name}: {len(plots)} plots for {len(tstops)} runs")
    for number, (plot, tstop) in enumerate(zip(plots, tstops)):
        check_stop(plot, tstop, f"deck {name}, run {number}")
    return plots


# ---- pipe runs ---------------------------------------------------------

class Pipe:
    """One ngspice process in pipe mode that runs a search step by step on one loaded deck.

    A step is finished when the mark echoed after its write comes back, so no
    step waits on a clock. The first failed step closes the process.
    """

    def __init__(self, name, text, root):
        self.name = name
        self.folder = Path(root) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("step_*.raw"):
            stale.unlink()
        (self.folder / "deck.sp").write_text(text)
        self.log = (self.folder / "ngspice.log").open("w")
        self.steps = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=_environment(),
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise CheckError("ngspice is not on PATH") from None
        self._send("load", ["set num_threads=1", "set filetype=binary"])

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def step(self, label, commands, vectors, tstop):
        """The plot of one step: its commands, then a write of the vectors to a raw file of its own."""
        raw = self.folder / f"step_{self.steps}.raw"
        self._send(label, [*commands, f"write {raw.name} {' '.join(vectors)}"])
        where = f"deck {self.name}, step {label}"
        try:
            plots = read_raw(raw)
        except (OSError, RawFileError) as error:
            self._fail(f"{where}: {error}")
        if len(plots) != 1:
            self._fail(f"{where}: {len(plots)} plots in {raw.name}")
        try:
            check_stop(plots[0], tstop, where)
        except CheckError as error:
            self._fail(str(error))
        return plots[0]

    def _send(self, label, commands):
        where = f"deck {self.name}, step {label}"
        if self.log.closed:
            raise CheckError(f"{where}: ngspice is closed")
        mark = f"{STEP_MARK} {self.steps}"
        self.steps += 1
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass

        # ngspice echoes each command, after its prompt from the second on
        sent = set(commands) | {f"echo {mark}"}
        problem, finished = None, False
        for line in self.process.stdout:
            self.log.write(line)
            line = line.strip()
            if line == mark:
                finished = True
                break
            prompt = PROMPT.match(line)
            command = prompt.group(1).strip() if prompt else line
            if (problem is None and command not in sent and LOG_PROBLEMS.search(line)
                    and not MODEL_WARNING.match(command)):
                problem = line
        if problem is not None:
            self._fail(f"{where}: ngspice reports: {problem}")
        if not finished:
            self.close()
            raise CheckError(f"{where}: ngspice ended with exit status {self.process.returncode}")

    def _fail(self, message):
        self.close()
        raise CheckError(message)

    def close(self):
        if self.log.closed:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.log.write(self.process.stdout.read())
        self.process.stdout.close()
        self.process.wait()
        self.log.close()


# ---- measurement -------------------------------------------------------

def first_crossing(time, wave, level, rising, after=0.0):
    """Time at which the wave first passes the level in the given direction, from after on."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise CheckError("a waveform is empty, uneven or not finite")
    beyond = wave >= level if rising else wave <= level
    steps = np.nonzero(beyond[1:] & ~beyond[:-1])[0] + 1
    steps = steps[time[steps] >= after]
    if not len(steps):
        raise CheckError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    k = steps[0]
    share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def transition(time, wave, lower, upper, rising, derate, after=0.0):
    """Time between the two slew trip points, in volts, divided by the derate."""
    first, second = (lower, upper) if rising else (upper, lower)
    entered = first_crossing(time, wave, first, rising, after)
    left = first_crossing(time, wave, second, rising, entered)
    return (left - entered) / derate
