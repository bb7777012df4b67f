"""What the characteriser and the benches share: the ngspice runner and its ledger, the wave reader, the PWL
writer, the readers of a netlist's ports and devices, and the specification's corners."""
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np


# NGSPICE

INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set wr_singlescale
set wr_vecnames
"""
# With the default trtol, a copy's crossings moved by about a picosecond with the other copies of its deck, and
# constraint entries at the push-out and pulse limits came out that much early against a 1 ps step. trtol=1 holds
# them to 0.1 ps of it at about the same cost.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
STEP = 10e-12  # tables moved by 6 ps at a 50 ps step

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|could not find a valid modelname|singular matrix|^undefined parameter|"
                   r"too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


class SimulationError(Exception):
    pass


class Ledger:
    """Work done by ngspice: calls, transients, device-nanoseconds and wall time (reported, never a limit), each
    under a label (the cell) and a part (rows, constraints, capacitance, leakage)."""

    def __init__(self):
        self.lock, self.entries = threading.Lock(), []

    def add(self, transients, device_ns, seconds, label="", part=""):
        with self.lock:
            self.entries.append((label, part, transients, device_ns, seconds))

    def totals(self, label=None, part=None):
        """(runs, transients, device-nanoseconds, seconds), of the runs with the given label and part or of all."""
        with self.lock:
            chosen = [entry[2:] for entry in self.entries
                      if (label is None or entry[0] == label) and (part is None or entry[1] == part)]
        return len(chosen), sum(entry[0] for entry in chosen), sum(entry[1] for entry in chosen), sum(entry[2] for entry in chosen)

    def report(self, labels, parts):
        """A table of the work by label and part, then by part over every label: calls, transients, device-us and
        seconds of ngspice."""
        lines = [f"{'cell':18} {'part':12} {'runs':>6} {'transients':>10} {'device-us':>10} {'ngspice s':>10}"]
        rows = [(label, part) for label in labels for part in (*parts, None)] + [(None, part) for part in parts]
        for label, part in rows:
            runs, transients, device_ns, busy = self.totals(label, part)
            if runs or part is None:
                lines.append(f"{label or 'all':18} {part or 'all':12} {runs:6d} {transients:10d} {device_ns / 1e3:10.1f} "
                             f"{busy:10.0f}")
        return "\n".join(lines)

    def write(self, path):
        """One line for each call: label, part, transients, device-nanoseconds and seconds, tab-separated."""
        with self.lock:
            rows = [f"{label}\t{part}\t{transients}\t{device_ns:.6f}\t{seconds:.4f}\n"
                    for label, part, transients, device_ns, seconds in self.entries]
        Path(path).write_text("label\tpart\ttransients\tdevice_ns\tseconds\n" + "".join(rows))


def read_ledger(path):
    """A Ledger from a file that Ledger.write made; a missing file, a short or garbled line, or a negative figure fails."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no ledger at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != ["label", "part", "transients", "device_ns", "seconds"]:
        raise SimulationError(f"{path} is not a ledger")
    ledger = Ledger()
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        try:
            if len(fields) != 5 or not fields[0] or not fields[1]:
                raise ValueError
            transients, device_ns, seconds = int(fields[2]), float(fields[3]), float(fields[4])
            if transients < 0 or not device_ns >= 0 or not seconds >= 0:
                raise ValueError
        except ValueError:
            raise SimulationError(f"{path}:{number}: garbled entry {line[:80]!r}") from None
        ledger.add(transients, device_ns, seconds, fields[0], fields[1])
    if len(ledger.entries) == 0:
        raise SimulationError(f"{path} holds no entry")
    return ledger


LEDGER = Ledger()


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def osdi_lines():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    found = sorted(folder.glob("*.osdi"))
    if not found:
        raise SimulationError(f"no compiled device models in {folder}")
    return [f"osdi {path}" for path in found]


def run(folder, name, corner, body, work=(0, 0.0), label="", part=""):
    """Run one deck in its own folder on one thread; returns the log text. Any ngspice error raises. The deck goes
    to the thread's open session where there is one, and to a batch ngspice of its own otherwise.
    work: (transients, device-nanoseconds) for the ledger, under label (the cell) and part."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{corner.header(uses(body))}{body}\n.end\n")
    started = time.monotonic()
    current = getattr(LOCAL, "session", None)
    try:
        if current:
            return current.run([f"cd {quoted(folder.resolve())}", f"source {deck.name}", "remcirc", "destroy all"], deck,
                               folder / f"{name}.log")
        return batch(folder, deck)
    finally:
        LEDGER.add(*work, time.monotonic() - started, label, part)


def prepared(folder):
    """The environment of an ngspice started in folder, where its .spiceinit is written."""
    (folder / ".spiceinit").write_text(INIT + "\n".join(osdi_lines()) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK="ihp-sg13g2")


def batch(folder, deck):
    environment = prepared(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    check(text, deck, done.returncode)
    return text


def check(text, deck, code=0):
    found = [line.strip() for line in text.splitlines() if ERROR.search(line) and not PROMPT.match(line)]
    if found or code != 0:
        reason = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")


def quoted(path):
    text = str(path)
    if any(character in text for character in "\"' \t"):
        raise SimulationError(f"ngspice cannot take the folder {text!r}")
    return text


# SESSIONS
LOCAL = threading.local()
PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice in pipe mode that takes every run of one thread, so that ngspice starts once. A run in which
    ngspice reports an error or ends fails alone: the process is ended with it, and the next run starts another."""

    def __init__(self):
        self.process, self.folder, self.count, self.starts = None, None, 0, 0

    def start(self):
        self.starts += 1
        self.folder = Path(tempfile.mkdtemp(prefix="ngspice_"))
        environment = prepared(self.folder)
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None

    def send(self, commands, deck):
        """ngspice's output for the commands, run in turn; deck names the run in an error. If ngspice ends on the
        way, the run fails."""
        if self.process is None:
            self.start()
        self.count += 1
        marker = f"picsel-run-{self.count}-done"
        lines = []
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == marker:
                    return "".join(lines)
                lines.append(line)
        except BrokenPipeError:
            pass
        self.close()
        said = [line.strip() for line in lines if ERROR.search(line) and not PROMPT.match(line)] or lines[-3:]
        raise SimulationError(f"ngspice ended during {deck}: {'; '.join(line.strip() for line in said[:3]) or 'no output'}")

    def run(self, commands, deck, log=None):
        """send(), with the output written to log and checked for errors. After an error the process is ended, so
        that nothing of a failed run carries over to the next."""
        text = self.send(commands, deck)
        if log:
            Path(log).write_text(text)
        try:
            check(text, deck)
        except SimulationError:
            self.close()
            raise
        return text

    def close(self):
        if self.process:
            self.process.kill()
            self.process.wait()
            for stream in (self.process.stdin, self.process.stdout):
                stream.close()
        self.process = None
        if self.folder:
            shutil.rmtree(self.folder, ignore_errors=True)
            self.folder = None


@contextmanager
def session():
    """Runs of this thread in a block go to one persistent ngspice, which ends with the block."""
    if getattr(LOCAL, "session", None):
        yield LOCAL.session
        return
    LOCAL.session = Session()
    try:
        yield LOCAL.session
    finally:
        LOCAL.session.close()
        LOCAL.session = None


class Circuit:
    """A circuit loaded once into the thread's session and simulated many times, its sources and elements altered
    between transients. Leaving the block removes it."""

    def __init__(self, folder, name, corner, lines, label="", part=""):
        self.folder, self.name, self.corner, self.lines = Path(folder), name, corner, list(lines)
        self.label, self.part = label, part

    def __enter__(self):
        if not getattr(LOCAL, "session", None):
            raise SimulationError("a circuit needs an open session")
        self.session = LOCAL.session
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{self.name}.sp"
        body = "\n".join(self.lines)
        self.deck.write_text(f"* {self.name} at {self.corner.name}\n{self.corner.header(uses(body))}{body}\n.end\n")
        self.timed([f"cd {quoted(self.folder.resolve())}", f"source {self.deck.name}"], (0, 0.0), self.deck)
        self.start = self.session.starts
        return self

    def __exit__(self, *exception):
        if self.session.process and self.session.starts == self.start:
            self.session.run(["remcirc", "destroy all"], self.deck)

    def timed(self, commands, work, deck):
        started = time.monotonic()
        try:
            return self.session.run(commands, deck)
        finally:
            LEDGER.add(*work, time.monotonic() - started, self.label, self.part)

    def transient(self, changes, end, probes, stem, devices, step=STEP):
        """Waves of one transient to end after the given alter lines, with the probes named as in the netlist."""
        if self.session.process is None or self.session.starts != self.start:
            raise SimulationError(f"{self.deck} is no longer loaded: its ngspice ended after an earlier error")
        path = self.folder / f"{stem}.txt"
        path.unlink(missing_ok=True)
        commands = [f"cd {quoted(self.folder.resolve())}", *changes, f"save time {' '.join(probes)}",
                    f"tran {step:.3g} {end:.12g} 0 {step:.3g}", f"wrdata {path.name} {' '.join(probes)}", "destroy all"]
        self.timed(commands, (1, devices * end * 1e9), f"{self.deck} ({stem})")
        return read(path, probes, end, keep=False)


def read(path, names, end=None, keep=True):
    """Waves from a wrdata file with vector names; the columns must be the ones asked for, all numbers, up to end.
    A file that is not kept is removed once it has been read whole; a broken one stays for its reader."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time", *names]
    if [column.lower() for column in header] != [column.lower() for column in wanted]:
        raise SimulationError(f"{path} has columns {' '.join(header[:8])}, not {' '.join(wanted[:8])}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(row) != len(wanted):
            raise SimulationError(f"{path}:{number}: {len(row)} columns, not {len(wanted)}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 2 or not np.isfinite(data).all():
        raise SimulationError(f"{path} holds no usable wave")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    if end is not None and data[-1, 0] < end * (1 - 1e-6):
        raise SimulationError(f"{path} stops at {data[-1, 0]:.4g} s, short of {end:.4g} s")
    if not keep:
        path.unlink()
    return Waves(data[:, 0], {name.lower(): data[:, at] for at, name in enumerate(names, 1)})


def values(text, names):
    """{name: number} from lines 'name = number' that print writes; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([\w.#()\[\]]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"ngspice printed {line.strip()!r}, not a number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing[:4])}")
    return {name: found[name.lower()] for name in names}


# WAVES

class Waves:
    def __init__(self, time, signals):
        self.time = np.asarray(time, float)
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise KeyError(f"no wave {name}") from None

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, rising, start=-np.inf, end=np.inf):
        """Times at which the wave passes level in the given sense, by linear interpolation."""
        return [float(time) for time in crossings(self.time, self[name], level, rising) if start <= time <= end]

    def window(self, name, start, end):
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[inside], [end]])
        values = np.concatenate([[self.at(name, start)], self[name][inside], [self.at(name, end)]])
        return times, values

    def integral(self, name, start, end):
        times, values = self.window(name, start, end)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)

    def mean(self, name, start, end):
        return self.integral(name, start, end) / (end - start)

    def extremes(self, name, start, end):
        _, values = self.window(name, start, end)
        return float(values.min()), float(values.max())


def crossings(time, values, level, rising):
    """Times at which values pass level in the given sense, by linear interpolation."""
    before, after = values[:-1] - level, values[1:] - level
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return time[found] + (time[found + 1] - time[found]) * before[found] / (before[found] - after[found])


# NETLISTS

def ports(netlist, name):
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise SimulationError(f"{netlist} has no .subckt {name}")
    return match[1].split()


def devices(netlist, name):
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text)
    return len(re.findall(r"(?im)^[xm]\S*\s", body[1])) if body else 0


def points(pairs):
    return " ".join(f"{time:.10g} {volts:.6g}" for time, volts in pairs)


# CORNERS

LIMITS = Path("signoff/picsel.limits.toml")
WORD = re.compile(r"[a-z_][a-z0-9_]*")


class CornerError(Exception):
    pass


def kit_library():
    """The kit's standard-cell folder (libs.ref/sg13g2_stdcell)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        raise CornerError(f"no ihp-sg13g2 standard cells under {folder}")
    return folder


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise CornerError(f"no ihp-sg13g2 models under {folder}")
    return folder


@lru_cache(maxsize=None)
def defined(path, section=None):
    """Names of the subcircuits and models that a model file defines, in one .lib section or whole, with the files
    that it includes."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CornerError(f"no model file {path}") from None
    if section:
        match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text)
        if not match:
            raise CornerError(f"{path} has no section {section}")
        text = match[1]
    names = set(re.findall(r"(?im)^\s*\.(?:subckt|model)\s+(\S+)", text))
    for included in re.findall(r"(?im)^\s*\.inc(?:lude)?\s+[\"']?([^\s\"']+)", text):
        names |= defined(path.parent / included)
    return frozenset(name.lower() for name in names)


def uses(body):
    """Every word of a deck's body and of the files it includes, lower case: what its model cards are looked up in."""
    words = set(WORD.findall(body.lower()))
    for included in re.findall(r'(?im)^\s*\.include\s+"?([^"\n]+?)"?\s*$', body):
        path = Path(included)
        if path.exists():
            words |= set(WORD.findall(path.read_text(errors="replace").lower()))
    return frozenset(words)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def sections(self):
        return {
            "MOSlv": f"mos_{self.process}",
            "MOShv": f"mos_{self.process}",
            "RES": "res_typ",
            "CAP": "cap_typ",
            "HBT": "hbt_typ",
            "DIO": f"dio_{self.process if self.process in ('ss', 'ff') else 'tt'}",
        }

    def header(self, used=None):
        """Model cards as the sign-off loads them, then temperature and supply. Given the words that a deck uses,
        only the model files that define one of them are loaded: for our cells cornerMOSlv.lib alone, which took
        0.19 s to read against 0.28 s for every file of the corner."""
        folder = model_folder()
        lines = []
        for name, section in self.sections().items():
            path = folder / f"corner{name}.lib"
            if used is None or defined(path, section) & used:
                lines.append(f".lib {path} {section}")
        bondpad = folder / "sg13g2_bondpad.lib"
        if used is None or defined(bondpad) & used:
            lines.append(f".include {bondpad}")
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def load_corners(path=LIMITS):
    """{name: Corner} from the specification's corner table."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"no corner table at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if table.get("kit") != "ihp-sg13g2":
        raise CornerError(f"{path} is for kit {table.get('kit')!r}, not ihp-sg13g2")
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}")
        found[corner.name] = corner
    if not found:
        raise CornerError(f"{path} names no corner")
    return found
