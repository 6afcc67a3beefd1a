"""The sign-off corners, as the locked limits give them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from onpitch import kit
from onpitch.spec import ROOT

LIMITS = ROOT / "signoff" / "slices.limits.toml"
TYPICAL = "tt"

# The kit names its Liberty files by speed, not by process
KIT_SPEEDS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def values(self) -> dict:
        return {"CORNER": f"mos_{self.process}", "VDD": f"{self.vdd:g}", "TEMP": f"{self.temp:g}"}

    @property
    def conditions(self) -> str:
        """Voltage and temperature as the kit names its Liberty files, such as 1p20V_25C."""
        temperature = f"{self.temp:g}".replace("-", "m")
        return f"{self.vdd:.2f}".replace(".", "p") + f"V_{temperature}C"

    @property
    def library(self) -> str:
        return f"onpitch_{self.name}_{self.conditions}"

    def model_lines(self) -> list[str]:
        """The kit's low-voltage MOS models at this corner, and its temperature, for a deck."""
        models = kit.root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        return [f".lib {models} mos_{self.process}", f".temp {self.temp:g}"]

    def describe(self) -> str:
        return f"{self.name} is mos_{self.process} at {self.vdd:g} V and {self.temp:g} C"


def read(path: Path = LIMITS) -> dict[str, Corner]:
    if not path.is_file():
        raise CornerError(f"{path.name} is missing ({path})")
    try:
        data = tomllib.loads(path.read_text())
        found = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                       float(entry["temp"]))
                 for entry in data["corner"]}
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path.name}: not readable as TOML: {error}") from None
    except KeyError as error:
        raise CornerError(f"{path.name}: corner key {error} is missing") from None
    if not found:
        raise CornerError(f"{path.name} has no [[corner]]")
    return found


def typical(path: Path = LIMITS) -> Corner:
    found = [corner for corner in read(path).values() if corner.process == TYPICAL]
    if len(found) != 1:
        raise CornerError(f"{path.name} has {len(found)} corners of process {TYPICAL}, not one")
    return found[0]


def kit_liberty(corner: Corner) -> Path:
    """The kit's standard-cell Liberty of a corner's process and conditions."""
    if corner.process not in KIT_SPEEDS:
        raise CornerError(f"corner {corner.name}: the kit has no Liberty for process {corner.process}")
    return kit.stdcell_dir() / "lib" / f"sg13g2_stdcell_{KIT_SPEEDS[corner.process]}_{corner.conditions}.lib"
