"""Crossings, delays, slews and charges of sampled waveforms."""

RISE = "rise"
FALL = "fall"
EDGES = (RISE, FALL)


class MeasureError(Exception):
    pass


def check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is neither {RISE} nor {FALL}")


def crossings(time: list[float], volts: list[float], level: float, edge: str) -> list[float]:
    """Times at which volts pass level in the direction of edge, between two samples.

    A waveform that ends short of the level has no crossing there, however close it gets.
    """
    check_edge(edge)
    sign = 1 if edge == RISE else -1
    found = []
    for index in range(1, len(time)):
        before = sign * (volts[index - 1] - level)
        after = sign * (volts[index] - level)
        if before < 0 <= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def last_crossing(time, volts, level, edge, what: str) -> float:
    found = crossings(time, volts, level, edge)
    if not found:
        raise MeasureError(f"{what} never {edge}s through {level:.4g} V before {time[-1]:.4g} s")
    return found[-1]


def level(span: tuple[float, float], percent: float) -> float:
    bottom, top = span
    return bottom + (top - bottom) * percent / 100


def delay(time, input_volts, output_volts, vdd: float, input_edge: str, output_edge: str,
          percent: float = 50, output_span: tuple[float, float] | None = None) -> float:
    """From the input's crossing of percent of vdd to the output's, with its sign.

    The output's threshold is a share of output_span, the output's own low and high level,
    where that is not the supply. The last crossing counts on each side, so a glitch ahead
    of the edge is passed over.
    """
    start = last_crossing(time, input_volts, level((0.0, vdd), percent), input_edge, "the input")
    threshold = level(output_span or (0.0, vdd), percent)
    return last_crossing(time, output_volts, threshold, output_edge, "the output") - start


def slew(time, volts, vdd: float, edge: str, low_percent: float = 20, high_percent: float = 80,
         span: tuple[float, float] | None = None) -> float:
    """Time between the low and the high threshold, 20% to 80% rising or 80% to 20% falling."""
    low = last_crossing(time, volts, level(span or (0.0, vdd), low_percent), edge, "the output")
    high = last_crossing(time, volts, level(span or (0.0, vdd), high_percent), edge, "the output")
    return high - low if edge == RISE else low - high


def charge(time, amperes) -> float:
    """What a source delivered over the window, less the standing current it ends with."""
    if len(time) < 2:
        raise MeasureError("a charge needs two samples or more")
    standing = amperes[-1]
    total = 0.0
    for index in range(1, len(time)):
        current = (amperes[index] + amperes[index - 1]) / 2 - standing
        total += current * (time[index] - time[index - 1])
    return total


def settled(volts, tolerance: float) -> bool:
    """The samples given lie within tolerance of each other."""
    return max(volts) - min(volts) <= tolerance
