"""Time the layout decks on one slice and on arrays of it, to show how they grow with the array, and the
ERC's static rule on the most inputs it covers."""

import argparse
import time

from onpitch import cells, spec
from onpitch.decks import abut, erc, taps
from onpitch.decks.layout import Source
from onpitch.decks.tiling import build_array, declared_sides, endcap_name
from onpitch.spice.netlist import SUPPLIES, Device, Netlist, Schematic, read_netlist

REPEATS = 5


def best_of(check, source: Source) -> float:
    """The least wall time of a few runs, which leaves out the machine's other work."""
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        check(source)
        times.append(time.perf_counter() - start)
    return min(times)


def side_by_side(name: str, inputs: int) -> tuple[Netlist, Schematic]:
    """Copies of a cell side by side on shared supplies, as one cell of that many inputs."""
    one = cells.read_schematic(cells.schematic_path(name), name)
    copies = inputs // len(one.inputs)
    if copies * len(one.inputs) != inputs:
        raise SystemExit(f"{name} has {len(one.inputs)} inputs, which do not make {inputs}")
    devices = read_netlist(cells.flat_schematic(name), name).devices
    placed = []
    for copy in range(copies):
        def net(node: str) -> str:
            return node if node in SUPPLIES else f"{node}_{copy}"
        placed += [Device(f"{device.name}_{copy}", device.kind, net(device.drain), net(device.gate),
                          net(device.source), device.width, device.length) for device in devices]
    ports = tuple(f"{port}_{copy}" for copy in range(copies) for port in one.ports if port not in SUPPLIES)
    directions = {f"{port}_{copy}": one.directions[port] for copy in range(copies) for port in one.ports
                  if port not in SUPPLIES}
    wide = f"{name}_x{copies}"
    ports += SUPPLIES
    directions.update({supply: "INOUT" for supply in SUPPLIES})
    return Netlist(wide, ports, placed), Schematic(wide, ports, directions)


def erc_time(name: str) -> None:
    inputs = spec.current()["erc"]["exhaustive_inputs"]
    netlist, schematic = side_by_side(name, inputs)
    start = time.perf_counter()
    report = erc.analyse(netlist, schematic)
    elapsed = time.perf_counter() - start
    print(f"ERC static rule on {netlist.name} ({inputs} inputs, {len(netlist.devices)} devices, "
          f"{len(report.states)} vectors): {elapsed:.1f} s, {elapsed / len(report.states) * 1e3:.2f} ms a vector")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.decks.timing")
    parser.add_argument("cell", nargs="?", default="onp_fa28", help="slice with two open sides")
    parser.add_argument("--counts", default="8,16,32,64", help="array sizes, slices between the end-caps")
    parser.add_argument("--erc", metavar="CELL", help="also time the ERC on copies of CELL side by side, as many "
                        "as make the most inputs that the rule covers")
    arguments = parser.parse_args(argv)

    piece = Source.read(cells.gds_path(arguments.cell), arguments.cell)
    endcap = Source.read(cells.gds_path(endcap_name()), endcap_name())
    sides = declared_sides(arguments.cell)
    rows = [("slice", 1, best_of(lambda source: abut.check_slice(source, sides), piece),
             best_of(lambda source: taps.check(source, True), piece))]
    for count in (int(text) for text in arguments.counts.split(",")):
        layout = build_array(piece, endcap, count)
        array = Source(layout, layout.top_cell(), cells.BUILD / "arrays" / f"{layout.top_cell().name}.gds")
        rows.append((f"array of {count}", count, best_of(abut.check_array, array), best_of(taps.check, array)))

    print(f"{'checked':<16}{'abut s':>10}{'taps s':>10}{'abut ms a slice':>18}{'taps ms a slice':>18}")
    for name, count, abut_time, taps_time in rows:
        print(f"{name:<16}{abut_time:>10.3f}{taps_time:>10.3f}{abut_time / count * 1e3:>18.1f}"
              f"{taps_time / count * 1e3:>18.1f}")
    if arguments.erc:
        erc_time(arguments.erc)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
