"""Characterisation of the library's cells on the netlists that signoff extracts."""

import functools
import os
from dataclasses import dataclass
from pathlib import Path

from onpitch import cells, corners, logic, spec
from onpitch.progress import Progress
from onpitch.spice import ngspice
from onpitch.spice.measure import FALL, RISE
from onpitch.views import arcs, liberty, plans, transients
from onpitch.views.plans import Case, CharError, Grid, Plan, Result

WORK = cells.BUILD / "char"
OUT = cells.BUILD / "lib"
COMMITTED = spec.ROOT / "lib"


# Planning and running

@dataclass(frozen=True)
class Task:
    """One ngspice run, in a folder of its own under the work folder."""

    key: tuple
    plan: Plan
    corner: corners.Corner
    name: str
    cases: tuple[Case, ...] = ()

    def run(self, work: Path):
        folder = work / self.corner.name / self.plan.name / self.name
        if self.name == "leakage":
            return transients.run_leakage(self.plan, self.corner, folder)
        return transients.run_cases(self.plan, self.corner, self.name, self.cases, folder)

    @property
    def size(self) -> int:
        return len(self.cases) or 1


def run_all(tasks: list[Task], work: Path, workers: int, progress: Progress | None = None) -> dict[tuple, object]:
    """Results by task key, the largest tasks first."""
    ordered = sorted(tasks, key=lambda task: -task.size)
    by_key = {task.key: task for task in ordered}

    def finished(key):
        if progress is not None:
            task = by_key[key]
            progress.advance(len(task.cases), f"{task.plan.name} at {task.corner.name}")

    return ngspice.run_all({task.key: functools.partial(task.run, work) for task in ordered}, workers, finished)


def grid_tasks(plan: Plan, corner: corners.Corner, grid: Grid) -> list[Task]:
    """Every side state of every arc over its output's whole grid, and the cell's capacitance and leakage.

    The slowest side state of an arc may change across its grid, so each point's table value is
    chosen from all of them."""
    tasks = []
    for function in plan.functions:
        for arc in logic.arcs(function):
            points = arcs.output_grid(plan, grid, arc.output).points()
            for state in arc.side_states:
                for edge in (RISE, FALL):
                    cases = tuple(arcs.arc_case(plan, arc, state, edge, transition, load)
                                  for transition, load in points)
                    tasks.append(Task(("grid", plan.name, corner.name, arc, state, edge), plan, corner,
                                      arcs.job_name("grid", arc, state, edge), cases))
    tasks.append(Task(("capacitance", plan.name, corner.name), plan, corner, "capacitance",
                      arcs.capacitance_cases(plan, grid)))
    tasks.append(Task(("leakage", plan.name, corner.name), plan, corner, "leakage"))
    return tasks


def middle_delay(plan: Plan, corner: corners.Corner, grid: Grid, arc: logic.Arc, state, edge: str,
                 results: dict) -> float:
    own = arcs.output_grid(plan, grid, arc.output)
    index = own.points().index(own.middle)
    return results["grid", plan.name, corner.name, arc, state, edge][index].delays[arc.output]


def chosen_states(plan: Plan, corner: corners.Corner, grid: Grid, results: dict) -> dict:
    """(arc, output edge) to the side state that is slowest at the middle of the arc's grid, whose
    edges give the arc's energy."""
    chosen = {}
    for function in plan.functions:
        for arc in logic.arcs(function):
            for edge in (RISE, FALL):
                delays = [(state, middle_delay(plan, corner, grid, arc, state, edge, results))
                          for state in arc.side_states]
                chosen[arc, edge] = arcs.slowest(delays)
    return chosen


def cycle_tasks(plan: Plan, corner: corners.Corner, grid: Grid, chosen: dict) -> list[Task]:
    """A reduced-swing level creeps for long after its hold, so a rise from the DC level does not
    start where the fall ends. Its pair of edges runs as one cycle that ends where it starts."""
    if not plan.stated:
        return []
    tasks = []
    for arc, state in sorted({(arc, state) for (arc, _), state in chosen.items()}, key=repr):
        points = arcs.output_grid(plan, grid, arc.output).points()
        cases = tuple(arcs.cycle_case(plan, arc, state, transition, load) for transition, load in points)
        tasks.append(Task(("cycle", plan.name, corner.name, arc, state), plan, corner,
                          f"cycle_{arc.pin}_{arc.output}_{arcs.state_tag(state)}", cases))
    return tasks


def slowest_points(arc: logic.Arc, edge: str, key: tuple, results: dict) -> list[Result]:
    """At each grid point, the result of the side state whose delay is the longest there."""
    runs = {state: results[("grid", *key, arc, state, edge)] for state in arc.side_states}
    counts = {len(run) for run in runs.values()}
    if len(counts) != 1:
        raise CharError(f"{key[0]} at {key[1]}: the side states of {arc.pin} to {arc.output} give "
                        f"{sorted(counts)} grid points")
    taken = []
    for index in range(counts.pop()):
        state = arcs.slowest([(state, run[index].delays[arc.output]) for state, run in runs.items()])
        taken.append(runs[state][index])
    return taken


# Tables and Liberty

def table(grid: Grid, values: list[float]) -> liberty.Table:
    width = len(grid.loads)
    rows = tuple(tuple(values[row * width:(row + 1) * width]) for row in range(len(grid.transitions)))
    return liberty.Table(grid.transitions, grid.loads, rows)


def when_of(state) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state) or "1"


def pin_capacitances(plan: Plan, grid: Grid, vdd: float, results: list[Result]) -> dict[str, tuple[float, float]]:
    """Each input's largest charge over swing, rising and falling, in pF."""
    charges: dict[tuple[str, int], list[float]] = {}
    cases = arcs.capacitance_cases(plan, grid)
    if len(results) != len(cases):
        raise CharError(f"{plan.name}: {len(results)} capacitance results for {len(cases)} cases")
    for case, result in zip(cases, results):
        pin = next(name for name, old, new in zip(plan.inputs, case.before, case.after) if old != new)
        rising = case.after[plan.inputs.index(pin)]
        charges.setdefault((pin, rising), []).append(abs(result.charges[pin]) / vdd * 1e12)
    return {pin: (max(charges[pin, 1]), max(charges[pin, 0])) for pin in plan.inputs}


def supplied_outputs(plan: Plan, case: Case) -> int:
    """Outputs that a case and its reverse move, whose load the supply and not an input charges."""
    before, after = plan.levels(case.before), plan.levels(case.after)
    count = 0
    for output in plan.outputs:
        if before[output] == after[output]:
            continue
        high = case.after if after[output] else case.before
        count += not arcs.feeding_inputs(plan, output, high)
    return count


def pair_case(plan: Plan, grid: Grid, arc: logic.Arc, edge: str, chosen: dict) -> Case:
    """The rise of the arc in the side state whose pair of edges gives the edge's energy."""
    state = chosen[arc, edge] if plan.stated else chosen[arc, RISE]
    return arcs.arc_case(plan, arc, state, RISE, *arcs.output_grid(plan, grid, arc.output).middle)


def pair_fights(plan: Plan, grid: Grid, arc: logic.Arc, edge: str, chosen: dict) -> bool:
    """Whether VDD fights an input at either level of the pair's edges."""
    rise = pair_case(plan, grid, arc, edge, chosen)
    return any(arcs.supply_fights(plan, levels) for levels in (rise.before, rise.after))


def pair_energy(plan: Plan, corner: corners.Corner, grid: Grid, arc: logic.Arc, edge: str, chosen: dict,
                results: dict) -> list[float]:
    """Internal energy of a rise and a fall of the arc together at each grid point, in pJ.

    The load's C V^2 is no internal energy where the supply charges the load. Where an input
    charges it through a channel, the supply gives only what the nodes' capacitance to it
    exchanges, which the rise returns and the fall draws again. Every output carries the same
    load, so each output that the arc's edges move takes its own load's C V^2 off, as the sum
    of a full adder's carry-in arc moves its carry too. A cell with reduced-swing outputs takes
    the pair from the cycle in the edge's own side state, others from the rise and the fall in the
    side states that are slowest at the middle of the grid."""
    key = (plan.name, corner.name)
    vdd = corner.vdd
    state = chosen[arc, edge] if plan.stated else chosen[arc, RISE]
    rise = pair_case(plan, grid, arc, edge, chosen)
    charged = supplied_outputs(plan, rise)
    loads = [charged * load * vdd * vdd for _, load in arcs.output_grid(plan, grid, arc.output).points()]
    if plan.stated:
        totals = [result.energy * 1e12 for result in results[("cycle", *key, arc, state)]]
    else:
        totals = [(rising.energy + falling.energy) * 1e12 for rising, falling
                  in zip(results[("grid", *key, arc, chosen[arc, RISE], RISE)],
                         results[("grid", *key, arc, chosen[arc, FALL], FALL)])]
    return [total - load for total, load in zip(totals, loads)]


def cell_model(plan: Plan, corner: corners.Corner, grid: Grid, results: dict, chosen: dict) -> liberty.Cell:
    key = (plan.name, corner.name)
    vdd = corner.vdd

    # Input pins
    pins = []
    for pin, (rise, fall) in pin_capacitances(plan, grid, vdd, results[("capacitance", *key)]).items():
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=grid.transitions[-1]))

    # Output pins
    for function in plan.functions:
        timings, powers = [], []
        own = arcs.output_grid(plan, grid, function.output)
        for arc in logic.arcs(function):
            runs = {edge: slowest_points(arc, edge, key, results) for edge in (RISE, FALL)}
            delay = {edge: [result.delays[arc.output] * 1e9 for result in runs[edge]] for edge in runs}
            slew = {edge: [result.slews[arc.output] * 1e9 for result in runs[edge]] for edge in runs}
            timings.append(liberty.Timing(
                arc.pin, arc.sense, arc.when(), arcs.sdf_condition(arc),
                table(own, delay[RISE]), table(own, slew[RISE]),
                table(own, delay[FALL]), table(own, slew[FALL])))

            # Readers add up the energy of an output's edges, which alternate, so each edge carries
            # half of its pair. A pair that only exchanges charge with the supply comes to zero within
            # the simulator's charge tolerance, and is zero.
            # A pair through a level in which VDD fights an input keeps its sign. Its standing current
            # is leakage up to the middle of the input's ramp, as readers book state-dependent leakage,
            # but a slow ramp closes the fight well before then, and the pair gives that back.
            energy = {}
            for edge in (RISE, FALL):
                pair = pair_energy(plan, corner, grid, arc, edge, chosen, results)
                fought = pair_fights(plan, grid, arc, edge, chosen)
                if min(pair) < -transients.CHARGE_TOLERANCE * vdd * 1e12 and not fought:
                    raise CharError(f"{plan.name} at {corner.name}: the {edge} of {arc.pin} to {arc.output} "
                                    f"when {arc.when()} and its other edge give back {-min(pair) * 1e3:.3g} fJ "
                                    f"more than they draw")
                energy[edge] = [value / 2 if fought else max(value, 0.0) / 2 for value in pair]
            powers.append(liberty.Power(arc.pin, arc.when(), table(own, energy[RISE]), table(own, energy[FALL])))
        limit = arcs.pass_load() if function.output in plan.pass_outputs else grid.loads[-1]
        pins.append(liberty.Pin(function.output, "output", function=function.text, max_capacitance=limit,
                                timings=tuple(timings), powers=tuple(powers),
                                template=None if own == grid else own.template))

    leakage = results[("leakage", *key)]
    states = tuple((when_of(tuple(zip(plan.inputs, state))), watts * 1e12) for state, watts in leakage.items())
    return liberty.Cell(plan.name, plan.area, states, tuple(pins), grid.template, dont_use=bool(plan.stated))


def library_model(corner: corners.Corner, grid: Grid, models: list[liberty.Cell]) -> liberty.Library:
    """The kit's grid gives the library's defaults, and each other grid of a cell or of its pins adds its templates."""
    stimulus = spec.current()["stimulus"]
    low, high = stimulus["slew_pct"]
    own = [template for model in models for template in (model.template, *(pin.template for pin in model.pins))
           if template is not None]
    templates = tuple(dict.fromkeys([grid.template, *own]))
    return liberty.Library(corner.library, corner.vdd, corner.temp, templates,
                           stimulus["delay_pct"], (low, high), tuple(models))


def write_all(texts: dict[str, str], out: Path) -> list[Path]:
    """Every file under a temporary name first, so a failure leaves out as it was."""
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in texts.items():
            temporary = out / f".{name}.partial"
            staged.append((temporary, out / name))
            temporary.write_text(text)
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [final for _, final in staged]


def characterise(names: list[str], out: Path | None = None, workers: int | None = None,
                 extracted: Path | None = None, work: Path | None = None) -> tuple[list[Path], int]:
    """Write one Liberty file a corner; return the files and the number of transients run."""
    out, extracted, work = out or OUT, extracted or plans.EXTRACTED, work or WORK
    if workers is not None and workers < 1:
        raise CharError(f"{workers} workers: give 1 or more")
    kit_cells = [name for name in names if plans.is_kit_cell(name)]
    if kit_cells and out.resolve() in (OUT.resolve(), COMMITTED.resolve()):
        raise CharError(f"{', '.join(kit_cells)}: kit cells go to a folder of their own, such as build/kitlib, "
                        f"not {out}")
    workers = workers or len(os.sched_getaffinity(0))
    corner_list = plans.read_corners()
    cell_plans = [plans.plan(name, extracted) for name in names]
    grids = {corner.name: plans.read_grid(corner) for corner in corner_list}
    cell_grids = {(corner.name, one.name): arcs.cell_grid(one, grids[corner.name]) for corner in corner_list
                  for one in cell_plans}

    # The cycles join the total once the grids have chosen the side states that give the energy
    grid_runs = [task for corner in corner_list for one in cell_plans
                 for task in grid_tasks(one, corner, cell_grids[corner.name, one.name])]
    with Progress("char", sum(len(task.cases) for task in grid_runs), "transients") as progress:
        found = run_all(grid_runs, work, workers, progress)
        chosen = {(corner.name, one.name): chosen_states(one, corner, cell_grids[corner.name, one.name], found)
                  for corner in corner_list for one in cell_plans}
        cycles = [task for corner in corner_list for one in cell_plans
                  for task in cycle_tasks(one, corner, cell_grids[corner.name, one.name],
                                          chosen[corner.name, one.name])]
        progress.extend(sum(len(task.cases) for task in cycles))
        found |= run_all(cycles, work, workers, progress)
    points = sum(len(task.cases) for task in grid_runs + cycles)

    texts = {}
    for corner in corner_list:
        models = [cell_model(one, corner, cell_grids[corner.name, one.name], found, chosen[corner.name, one.name])
                  for one in cell_plans]
        library = library_model(corner, grids[corner.name], models)
        try:
            texts[f"{library.name}.lib"] = liberty.text(library)
        except liberty.ModelError as error:
            raise CharError(str(error)) from None
    return write_all(texts, out), points
