"""The decoupling bench: capacitance and DC current between a cell's rails at one corner."""

import math
import sys
from pathlib import Path

from onpitch import cells, kit, spec
from onpitch.bench import sweep
from onpitch.spice import ngspice
from onpitch.spice.netlist import VDD, VSS, Device, Netlist, NetlistError, read_netlist

WORK = cells.BUILD / "decap"
DECK = "decap.sp"
FIGURES = ("cap_ff", "leakage_pa")

# Far below the corner of the gate's resistance and capacitance, so the imaginary part of
# the supply current is the capacitance alone
FREQUENCY_HZ = 1e6


class DecapError(Exception):
    pass


def rail_devices(netlist: Netlist) -> list[Device]:
    """MOS devices with the gate on one rail and source and drain on the other."""
    found = []
    for device in netlist.devices:
        for gate, channel in ((VDD, VSS), (VSS, VDD)):
            if device.gate == gate and device.drain == channel and device.source == channel:
                found.append(device)
    return found


def read_decap(name: str, path: Path) -> Netlist:
    if not path.is_file():
        raise DecapError(f"netlist {path} is missing")
    netlist = read_netlist(path.read_text(), name)
    missing = [rail for rail in (VDD, VSS) if rail not in netlist.ports]
    if missing:
        raise DecapError(f"port {', '.join(missing)} is missing")
    if not rail_devices(netlist):
        raise DecapError(f"no device has its gate on one rail and its source and drain on the other")
    return netlist


def deck_text(netlist: Netlist, conditions: sweep.Conditions) -> str:
    # Other ports than the rails, such as a carry fed through, are held at VSS
    nodes = ["vdd" if port == VDD else "0" for port in netlist.ports]
    return "\n".join([
        f"* decoupling bench of {netlist.name} at {conditions.corner}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f"vsupply vdd 0 dc {conditions.vdd:g} ac 1",
        f"xdut {' '.join(nodes)} {netlist.name}",
        ".control",
        "op",
        "let leakage_pa = -vsupply#branch * 1e12",
        "print leakage_pa",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cap_ff = -imag(vsupply#branch) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        "print cap_ff",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(name: str, conditions: sweep.Conditions) -> dict[str, float]:
    netlist = read_decap(name, conditions.netlist)
    folder = conditions.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(deck_text(netlist, conditions))
    figures = ngspice.run(deck, folder, expected=FIGURES)
    for figure in FIGURES:
        if not math.isfinite(figures[figure]):
            raise DecapError(f"{figure} is not finite")
    if figures["cap_ff"] <= 0:
        raise DecapError(f"capacitance between the rails reads {figures['cap_ff']:g} fF")
    return {figure: figures[figure] for figure in FIGURES}


def run(name: str, corner: str | None = None, environment=None, folder: Path | None = None) -> dict[str, float]:
    where = name if corner is None else f"{name} at {corner}"
    try:
        conditions = sweep.conditions_for(name, corner, environment, folder or WORK / f"{name}_{corner}")
        where = f"{name} at {conditions.corner}"
        return simulate(name, conditions)
    except (DecapError, sweep.SweepError, NetlistError, ngspice.NgspiceError, kit.KitError, spec.SpecError,
            OSError) as error:
        message = str(error)
        if message.startswith(f"{name}: "):
            message = message[len(name) + 2:]
        raise DecapError(f"{where}: {message}") from None


def main(name: str, corner: str | None = None, environment=None) -> int:
    try:
        figures = run(name, corner, environment)
    except DecapError as error:
        print(f"onpitch decap: {error}", file=sys.stderr)
        return 2
    for figure in FIGURES:
        print(f"{figure} = {figures[figure]:.6g}")
    return 0
