"""What the characteriser and the benches share: the ngspice runner and its ledger, the wave reader, the PWL
writer, the readers of a netlist's ports and devices, and the specification's corners."""
import os
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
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
    """Work done by ngspice: processes, transients, device-nanoseconds and wall time (reported, never a limit)."""

    def __init__(self):
        self.lock, self.entries = threading.Lock(), []

    def add(self, transients, device_ns, seconds, label=""):
        with self.lock:
            self.entries.append((label, transients, device_ns, seconds))

    def totals(self, label=None):
        """(runs, transients, device-nanoseconds, seconds), of the runs with the given label or of all."""
        with self.lock:
            chosen = [entry[1:] for entry in self.entries if label is None or entry[0] == label]
        return len(chosen), sum(entry[0] for entry in chosen), sum(entry[1] for entry in chosen), sum(entry[2] for entry in chosen)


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


def run(folder, name, corner, body, work=(0, 0.0), label=""):
    """Run one deck in its own folder on one thread; returns the log text. Any ngspice error raises.
    work: (transients, device-nanoseconds) for the ledger, under label (the cell)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT + "\n".join(osdi_lines()) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{corner.header()}{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    LEDGER.add(*work, time.monotonic() - started, label)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if found or done.returncode != 0:
        reason = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return text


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
MODEL_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self):
        """Model cards as the sign-off loads them, then temperature and supply."""
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CornerError("PDK_ROOT is not set")
        folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        if not folder.is_dir():
            raise CornerError(f"no ihp-sg13g2 models under {folder}")
        sections = {
            "MOSlv": f"mos_{self.process}",
            "MOShv": f"mos_{self.process}",
            "RES": "res_typ",
            "CAP": "cap_typ",
            "HBT": "hbt_typ",
            "DIO": f"dio_{self.process if self.process in ('ss', 'ff') else 'tt'}",
        }
        lines = [f".lib {folder}/corner{name}.lib {sections[name]}" for name in MODEL_FILES]
        lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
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
