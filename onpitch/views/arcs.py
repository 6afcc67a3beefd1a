"""Arcs and their side states, the cases that the characteriser simulates for them, and the channels that
decide which loads a pass cell's tables take."""

from onpitch import logic, spec
from onpitch.decks import erc
from onpitch.spice.measure import FALL, RISE
from onpitch.spice.netlist import SUPPLIES, VDD, Device
from onpitch.views import plans
from onpitch.views.plans import Case, CharError, Grid, Plan, joined


# Arcs and side states

def state_levels(plan: Plan, pin: str, state, level: int) -> tuple[int, ...]:
    values = {**dict(state), pin: level}
    return tuple(values[name] for name in plan.inputs)


def input_edge(sense: str, output_edge: str) -> str:
    if sense == "positive_unate":
        return output_edge
    return FALL if output_edge == RISE else RISE


def arc_case(plan: Plan, arc: logic.Arc, state, output_edge: str, transition: float, load: float) -> Case:
    rising = input_edge(arc.sense, output_edge) == RISE
    before = state_levels(plan, arc.pin, state, 0 if rising else 1)
    after = state_levels(plan, arc.pin, state, 1 if rising else 0)
    return Case(before, after, transition, load)


def state_tag(state) -> str:
    return "".join(f"{name}{value}" for name, value in state) or "alone"


def job_name(kind: str, arc: logic.Arc, state, output_edge: str) -> str:
    return f"{kind}_{arc.pin}_{arc.output}_{state_tag(state)}_{output_edge}"


def slowest(delays: list[tuple[tuple, float]]) -> tuple:
    """The side state of the longest delay; the first listed of equals."""
    if not delays:
        raise CharError("no side state to choose from")
    best = delays[0]
    for state, value in delays[1:]:
        if value > best[1]:
            best = (state, value)
    return best[0]


def sdf_condition(arc: logic.Arc) -> str:
    terms = [" && ".join(f"{name} == 1'b{value}" for name, value in state) or "1'b1"
             for state in arc.side_states]
    return " || ".join(f"({term})" for term in terms)


# Channels

def pass_load() -> float:
    """The largest load of a pass output, in pF."""
    return spec.current()["liberty"]["pass_max_capacitance_ff"] * 1e-3


def pass_grid(grid: Grid) -> Grid:
    """The grid's transitions, and as many loads as its own in equal ratios from its first up to pass_load.

    Inner loads take three significant figures, as the kit's own index does."""
    first, last = grid.loads[0], pass_load()
    steps = len(grid.loads) - 1
    inner = [float(f"{first * (last / first) ** (step / steps):.3g}") for step in range(1, steps)]
    loads = (first, *inner, last)
    if steps < 1 or any(low >= high for low, high in zip(loads, loads[1:])):
        raise CharError(f"no rising index of {len(grid.loads)} loads runs from the kit's first load "
                        f"{first * 1e3:g} fF to pass_max_capacitance_ff {last * 1e3:g} fF")
    return Grid(grid.transitions, loads, f"pass_{grid.delay_template}", f"pass_{grid.power_template}")


def cell_grid(plan: Plan, kit: Grid) -> Grid:
    """The kit's grid for a row cell and the slice grid for a slice, with pass loads for a cell whose
    outputs all pass a channel from an input.

    A cell with driven outputs as well keeps the grid of its driven outputs, and output_grid gives its
    pass outputs their own."""
    grid = kit if plan.row else plans.slice_grid(kit)
    passed = set(plan.pass_outputs)
    if passed and passed == set(plan.outputs):
        return pass_grid(grid)
    return grid


def output_grid(plan: Plan, grid: Grid, output: str) -> Grid:
    """The grid of one output's tables, from its cell's grid.

    A pass output of a cell with driven outputs too takes pass loads on the cell grid's transitions,
    so that its tables end at the pass load while the driven outputs' end at the kit's last load."""
    if output not in plan.outputs:
        raise CharError(f"{plan.name}: {output} is not an output")
    passed = plan.pass_outputs
    if output in passed and len(passed) < len(plan.outputs):
        return pass_grid(grid)
    return grid


def conducting(plan: Plan, vector: tuple[int, ...]) -> set[Device]:
    """Devices whose gates the switch-level rule finds on at one input vector."""
    try:
        states = erc.evaluate(plan.channels, {**erc.SUPPLY_LEVELS, **dict(zip(plan.inputs, vector))})
    except erc.ErcError as error:
        raise CharError(str(error)) from None
    return {device for device in plan.channels.devices if erc.conducts(device, states[device.gate])}


def reached_outputs(plan: Plan, pin: str, state) -> tuple[str, ...]:
    """Pass outputs that pin reaches through channels on at either of its levels in the side state.

    Where pin's own edge switches the channel, as the mux select of an adder's carry follows A, the
    driver still charges the output through it before the edge or after."""
    stops = set(SUPPLIES) | set(plan.inputs)
    reached = set()
    for level in (0, 1):
        reached |= joined(conducting(plan, state_levels(plan, pin, state, level)), pin, stops)
    return tuple(output for output in plan.pass_outputs if output in reached)


def supply_fights(plan: Plan, vector: tuple[int, ...]) -> bool:
    """Whether conducting channels join VDD to an input at 0, so that VDD's standing current flows into that input."""
    levels = dict(zip(plan.inputs, vector))
    reached = joined(conducting(plan, vector), VDD, set(SUPPLIES) | set(plan.inputs))
    return any(pin in reached and not levels[pin] for pin in plan.inputs)


def feeding_inputs(plan: Plan, output: str, vector: tuple[int, ...]) -> tuple[str, ...]:
    """Inputs at the output's level that conducting channels join to it, so that they and not a supply charge it."""
    if output not in plan.pass_outputs:
        return ()
    levels = plan.levels(vector)
    reached = joined(conducting(plan, vector), output, set(SUPPLIES) | set(plan.inputs))
    return tuple(pin for pin in plan.inputs if pin in reached and levels[pin] == levels[output])


# Capacitance and cycle cases

def capacitance_cases(plan: Plan, grid: Grid) -> tuple[Case, ...]:
    """Each input rising and falling in every state of the others, at the first grid point.

    Where a channel from a pass input to a pass output is on at either level of the input, the input
    charges the output's load, so the outputs carry the largest load that Liberty allows a pass output."""
    cases = []
    for pin in plan.inputs:
        others = tuple(name for name in plan.inputs if name != pin)
        reaching = 0
        for side in logic.vectors(others):
            state = tuple(side.items())
            load = grid.loads[0]
            if pin in plan.pass_inputs and reached_outputs(plan, pin, state):
                load, reaching = pass_load(), reaching + 1
            for level in (0, 1):
                cases.append(Case(state_levels(plan, pin, state, level), state_levels(plan, pin, state, 1 - level),
                                  grid.transitions[0], load))
        if pin in plan.pass_inputs and not reaching:
            raise CharError(f"{plan.name}: no state of the other inputs turns on a channel from pass input {pin} "
                            f"to a pass output")
    return tuple(cases)


def cycle_case(plan: Plan, arc: logic.Arc, state, transition: float, load: float) -> Case:
    """From the output's high level down, up and down again, the last two edges being the arc's pair."""
    rise = arc_case(plan, arc, state, RISE, transition, load)
    return Case(rise.after, rise.before, transition, load, (rise.after, rise.before))
