"""Time the layout decks on one slice and on arrays of it, to show how they grow with the array."""

import argparse
import time

from onpitch import cells
from onpitch.decks import abut, taps
from onpitch.decks.layout import Source
from onpitch.decks.tiling import build_array, declared_sides, endcap_name

REPEATS = 5


def best_of(check, source: Source) -> float:
    """The least wall time of a few runs, which leaves out the machine's other work."""
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        check(source)
        times.append(time.perf_counter() - start)
    return min(times)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m onpitch.decks.timing")
    parser.add_argument("cell", nargs="?", default="onp_fa28", help="slice with two open sides")
    parser.add_argument("--counts", default="8,16,32,64", help="array sizes, slices between the end-caps")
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
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
