# ----------------------------------------------------------------------
# spice.py  ngspice decks, batch runs and the deck cache
# ----------------------------------------------------------------------

import hashlib
import os
import re
import resource
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import kit
from .raw import RawFileError, read_raw

# ngspice prints these on a failed alter, a bad node or an aborted
# transient, and still exits 0
LOG_FAILURES = re.compile(
    r"error|abort|timestep too small|singular matrix|no such vector|"
    r"no such device|unknown parameter|cannot|fatal",
    re.IGNORECASE,
)


class DeckError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    points: list
    tstops: list
    includes: list = field(default_factory=list)
    raw_name: str = "out.raw"
    stops: list = None         # per plot, whether a stop condition may end it before tstop
    ramp_ends: list = None     # per plot, the time the input ramp ends


# ---- templates ---------------------------------------------------------

def template(name):
    source = resources.files("rawcorner").joinpath("decks", name)
    return string.Template(source.read_text())


def render(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as missing:
        raise DeckError(f"deck template {name} needs field {missing}") from None


def number(value):
    return f"{value:.6g}"


def pwl(pairs):
    """PWL (time, level) pairs as a source's text; times to 0.01 fs, well below any step or search resolution."""
    return " ".join(f"{time:.9g} {number(level)}" for time, level in pairs)


# ---- cache key ---------------------------------------------------------

_file_digests = {}


def file_digest(path):
    path = Path(path)
    if path.is_dir():
        digest = hashlib.sha256()
        for member in sorted(path.rglob("*")):
            if member.is_file():
                digest.update(str(member.relative_to(path)).encode())
                digest.update(file_digest(member).encode())
        return digest.hexdigest()
    stat = path.stat()
    token = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if token not in _file_digests:
        _file_digests[token] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[token]


def deck_key(deck):
    # The key covers every file the deck reads, not just its text, because
    # the text names the corner netlist by path only.
    digest = hashlib.sha256(deck.text.encode())
    for include in deck.includes:
        digest.update(file_digest(include).encode())
    return digest.hexdigest()[:32]


# ---- checks ------------------------------------------------------------

# each grid point's block of a deck starts by echoing this and its number
POINT_MARK = "rawcorner-point"


STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b")


def check_log(deck, log_text):
    """Failures by grid point; the numbers of the blocks whose stop condition ended them."""
    current = None
    stopped = set()
    for line in log_text.splitlines():
        if line.startswith(POINT_MARK):
            fields = line.split()
            if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) >= len(deck.points):
                raise DeckError(f"deck {deck.name}: garbled point mark in the log: {line.strip()}")
            current = int(fields[1])
        elif STOP_MET.match(line):
            if current is None:
                raise DeckError(f"deck {deck.name}: a stop condition met before any point: {line.strip()}")
            stopped.add(current)
        elif LOG_FAILURES.search(line):
            where = f", grid point {deck.points[current]}" if current is not None else ""
            raise DeckError(f"deck {deck.name}{where}: ngspice reports: {line.strip()}")
    return stopped


def check_plots(deck, plots, stopped=frozenset()):
    """One plot per point, each to its tstop or, where the log reports its stop, past its ramp."""
    if len(plots) != len(deck.points):
        raise DeckError(
            f"deck {deck.name}: {len(plots)} plots for {len(deck.points)} grid points; "
            f"the first point without a plot is {deck.points[min(len(plots), len(deck.points) - 1)]}"
        )
    for number, (point, plot, tstop) in enumerate(zip(deck.points, plots, deck.tstops)):
        time = plot["time"]
        if len(time) < 2:
            raise DeckError(f"deck {deck.name}: the plot of point {point} holds fewer than two samples")
        if time[-1] >= tstop * (1 - 1e-9):
            continue
        if number not in stopped:
            raise DeckError(
                f"deck {deck.name}: the plot of point {point} ends at {time[-1]:.4g} s "
                f"before its tstop {tstop:.4g} s, and the log reports no stop"
            )
        if not (deck.stops and deck.stops[number]):
            raise DeckError(f"deck {deck.name}: the plot of point {point} was stopped, but it holds no stop")
        if time[-1] < deck.ramp_ends[number]:
            raise DeckError(f"deck {deck.name}: the plot of point {point} stops at {time[-1]:.4g} s, "
                            f"before its input ramp ends at {deck.ramp_ends[number]:.4g} s")


# ---- runs --------------------------------------------------------------

def run_deck(deck, run_root, cache_dir=None, usage=None):
    """Plots of one deck; usage, if given, receives the ngspice CPU seconds."""
    usage = {} if usage is None else usage
    usage.update(cpu_seconds=0.0, cached=False)
    key = deck_key(deck)
    cached = Path(cache_dir) / f"{key}.raw" if cache_dir else None
    cached_log = cached.with_suffix(".log") if cached is not None else None

    # a cached plot that its stop ended is checked against the cached log
    if cached is not None and cached.exists() and cached_log.exists():
        plots = read_raw(cached)
        check_plots(deck, plots, check_log(deck, cached_log.read_text()))
        usage["cached"] = True
        return plots

    # one folder a deck: chunks of one arc run side by side
    run_dir = Path(run_root) / f"{deck.name}-{key[:10]}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck.text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # -o keeps messages and errors in one file in the order they happened,
        # which names the failing grid point
        result = subprocess.run(
            ["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=run_dir, env=environment,
            capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    log_path = run_dir / "ngspice.log"
    if not log_path.exists():
        raise DeckError(f"deck {deck.name}: ngspice wrote no log")
    log_text = log_path.read_text()
    if result.returncode != 0:
        raise DeckError(f"deck {deck.name}: ngspice exit status {result.returncode}")
    stopped = check_log(deck, log_text + result.stderr)

    raw_path = run_dir / deck.raw_name
    if not raw_path.exists():
        raise DeckError(f"deck {deck.name}: no raw file written")
    try:
        plots = read_raw(raw_path)
    except RawFileError as error:
        raise DeckError(f"deck {deck.name}: {error}") from None
    check_plots(deck, plots, stopped)

    if cached is not None:
        cached.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(log_path, cached_log)
        shutil.copyfile(raw_path, cached)

    # the raw file is in the cache, so the run folder goes
    shutil.rmtree(run_dir)
    return plots


INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)", re.IGNORECASE | re.MULTILINE)
_external = {}


def external_includes(folder):
    """Files outside a model folder that its files include, followed through."""
    folder = Path(folder).resolve()
    if folder not in _external:
        found = set()
        pending = [path for path in folder.rglob("*") if path.is_file()]
        seen = set(pending)
        while pending:
            path = pending.pop()
            for name in INCLUDE_LINE.findall(path.read_text(errors="replace")):
                target = (path.parent / name).resolve()
                if target in seen or not target.is_file():
                    continue
                seen.add(target)
                pending.append(target)
                if folder not in target.parents:
                    found.add(target)
        _external[folder] = sorted(found)
    return _external[folder]


def model_includes(netlist):
    """Every file a deck may read: the combined models, what they include, the netlist."""
    folder = kit.combined_models().parent
    return [folder, *external_includes(folder), Path(netlist)]


# ---- pipe sessions -------------------------------------------------------

# ngspice 45 only warns on a PWL whose times do not increase, and runs the
# transient with the source held flat
PIPE_FAILURES = re.compile(LOG_FAILURES.pattern + r"|non-increasing PWL|warning", re.IGNORECASE)

# The one warning a step may print: BSIM4's check of a model card, which
# finds a negative Eta0 in some bins of the kit's ss and ff sections at
# their temperatures (-0.0286127 at ss_100C_1v60; -0.0261666, -0.0328129 and
# -0.0344511 at ff_n40C_1v95) and reports it on every transient.
MODEL_CHECK = re.compile(r"^warning: eta0 = [-+0-9.e]+ is negative\.$", re.IGNORECASE)
PIPE_PROMPT = re.compile(r"^ngspice \d+ -> ?")
STEP_MARK = "rawcorner-step"


class Session:
    """One ngspice process in pipe mode that runs a search's steps on one loaded deck.

    Each step's commands end with a write of its own raw file and an echoed
    mark; the step is read once the mark comes back. A step that fails
    closes the process.
    """

    def __init__(self, name, text, run_root, includes=()):
        self.name = name
        self.folder = Path(run_root) / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "deck.sp").write_text(text)
        self.log = (self.folder / "ngspice.log").open("w")
        self.steps = 0
        self.cpu_seconds = 0.0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.sp"], cwd=self.folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise DeckError("ngspice is not on PATH") from None
        self.send("load", ["set num_threads=1", "set filetype=binary"])

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close(keep=any(exception))

    def send(self, label, commands):
        """Send commands and wait for the step's mark; any problem line fails the step."""
        where = f"session {self.name}, step {label}"
        if self.log.closed:
            raise DeckError(f"{where}: ngspice is closed")
        mark = f"{STEP_MARK} {self.steps}"
        self.steps += 1
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass
        echoed = {command.strip() for command in commands} | {f"echo {mark}"}
        problem, finished = None, False
        for line in self.process.stdout:
            self.log.write(line)
            text = PIPE_PROMPT.sub("", line.strip()).strip()
            if text == mark:
                finished = True
                break
            if (problem is None and text not in echoed and PIPE_FAILURES.search(text)
                    and not MODEL_CHECK.match(text)):
                problem = text
        if problem is not None:
            self.fail(f"{where}: ngspice reports: {problem}")
        if not finished:
            self.close(keep=True)
            raise DeckError(f"{where}: ngspice ended with status {self.process.returncode}")

    def run(self, label, commands, vectors, tstop):
        """The one plot of a step, checked to reach its tstop."""
        raw = self.folder / f"step_{self.steps}.raw"
        self.send(label, ["destroy all", *commands, f"write {raw.name} {' '.join(vectors)}"])
        where = f"session {self.name}, step {label}"
        try:
            plots = read_raw(raw)
        except (OSError, RawFileError) as error:
            self.fail(f"{where}: {error}")
        raw.unlink()
        if len(plots) != 1:
            self.fail(f"{where}: {len(plots)} plots in one step")
        try:
            time = plots[0]["time"]
        except KeyError as error:
            self.fail(f"{where}: {error}")
        if len(time) < 2:
            self.fail(f"{where}: the plot holds fewer than two samples")
        if time[-1] < tstop * (1 - 1e-9):
            self.fail(f"{where}: the plot ends at {time[-1]:.4g} s before its tstop {tstop:.4g} s")
        return plots[0]

    def fail(self, message):
        self.close(keep=True)
        raise DeckError(message)

    def close(self, keep=False):
        """End ngspice; the folder stays for a look only when a step failed."""
        if self.log.closed:
            return
        self.cpu_seconds = process_cpu(self.process.pid)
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
        if not keep:
            shutil.rmtree(self.folder, ignore_errors=True)


def process_cpu(pid):
    """CPU seconds of a live process; sessions run side by side in threads, so child totals would mix them."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
