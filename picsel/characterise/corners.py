import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def load(path=LIMITS):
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
