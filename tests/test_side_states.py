import os

import pytest

from onpitch import libparse, logic
from onpitch.spice.measure import FALL, RISE
from onpitch.views import arcs, char, plans

NAME = "onp_fa8n"
ARC_ERROR = 0.05
ARC_ERROR_PS = 2.0


def corners_of(grid):
    """The four corner points of a table's grid."""
    return [(transition, load) for transition in (grid.transitions[0], grid.transitions[-1])
            for load in (grid.loads[0], grid.loads[-1])]


def table_value(group, transition, load):
    """A table's value at one of its own index points."""
    transitions, loads, values = group.grid()
    row = min(range(len(transitions)), key=lambda index: abs(transitions[index] - transition))
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
    if abs(transitions[row] - transition) > 1e-9 or abs(loads[column] - load) > 1e-9:
        raise AssertionError(f"{group.kind}: ({transition:g}, {load:g}) is no point of its table")
    return values[row * len(loads) + column]


def timing_of(cell, output, arc):
    """The timing group of an output pin for one arc, by its related pin and its when."""
    pin = cell.child("pin", output)
    found = [timing for timing in pin.children("timing")
             if timing.attributes["related_pin"].strip('"') == arc.pin
             and timing.attributes.get("when", '"1"').strip('"') == arc.when()]
    if len(found) != 1:
        raise AssertionError(f"{output} has {len(found)} timing groups of {arc.pin} when {arc.when()}")
    return found[0]


def slowest_runs(plan, corner, grid, folder):
    """(arc, edge) to the delay and slew at each corner of its table's grid of the side state whose delay is
    the longest there, in ns, for every arc whose when allows several side states."""
    tasks = []
    for function in plan.functions:
        points = corners_of(arcs.output_grid(plan, grid, function.output))
        for arc in logic.arcs(function):
            if len(arc.side_states) < 2:
                continue
            for state in arc.side_states:
                for edge in (RISE, FALL):
                    cases = tuple(arcs.arc_case(plan, arc, state, edge, transition, load)
                                  for transition, load in points)
                    tasks.append(char.Task((arc, state, edge), plan, corner, arcs.job_name("check", arc, state, edge),
                                           cases))
    found = char.run_all(tasks, folder, len(os.sched_getaffinity(0)))
    slowest = {}
    for arc, _, edge in found:
        if (arc, edge) in slowest:
            continue
        runs = [found[arc, state, edge] for state in arc.side_states]
        slowest[arc, edge] = [(result.delays[arc.output] * 1e9, result.slews[arc.output] * 1e9)
                              for result in (max(point, key=lambda result: result.delays[arc.output])
                                             for point in zip(*runs))]
    return slowest


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_each_table_corner_holds_the_slowest_side_state_there(corner_name, tmp_path):
    corner = next(corner for corner in plans.read_corners() if corner.name == corner_name)
    plan = plans.plan(NAME)
    grid = arcs.cell_grid(plan, plans.read_grid(corner))
    cell = libparse.read(char.COMMITTED / f"{corner.library}.lib").child("cell", NAME)
    runs = slowest_runs(plan, corner, grid, tmp_path)
    assert runs, f"{NAME} has no arc whose when allows several side states"
    wrong = []
    for (arc, edge), slowest in runs.items():
        timing = timing_of(cell, arc.output, arc)
        points = corners_of(arcs.output_grid(plan, grid, arc.output))
        for (transition, load), (delay, slew) in zip(points, slowest):
            for table, measured in ((f"cell_{edge}", delay), (f"{edge}_transition", slew)):
                published = table_value(timing.child(table), transition, load)
                if abs(published - measured) > max(ARC_ERROR * abs(measured), ARC_ERROR_PS * 1e-3):
                    wrong.append(f"{arc.pin}->{arc.output} {table} when {arc.when()} at ({transition:g} ns, "
                                 f"{load:g} pF): table {published:.4g} ns, slowest state {measured:.4g} ns")
    assert not wrong, "\n".join(wrong)
