import itertools
import shutil
import subprocess

import pytest

from onpitch import cells, libparse, logic
from onpitch.views import verilog

INDEX = "0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07"
PASS_LOADS = "0.001, 0.00147, 0.00215, 0.00316, 0.00464, 0.00681, 0.01"
SLICE_TRANSITIONS = "0.0186, 0.0954, 0.489, 2.5074"
SLICE_LOADS = "0.001, 0.0067, 0.0448, 0.3"


def table(kind, middle, loads=INDEX, transitions=INDEX):
    """0.1 everywhere but the middle point, the upper of two middles of an even count."""
    rows, columns = transitions.count(",") + 1, loads.count(",") + 1
    values = [["0.1"] * columns for _ in range(rows)]
    values[rows // 2][columns // 2] = f"{middle}"
    text = ", ".join(f'"{", ".join(row)}"' for row in values)
    return f'{kind} (T) {{ index_1 ("{transitions}"); index_2 ("{loads}"); values ({text}); }}'


def timing(pin, when, sense, rise, fall, loads=INDEX, transitions=INDEX):
    return (f'timing () {{ related_pin : "{pin}"; when : "{when}"; timing_sense : {sense}; '
            f'{table("cell_rise", rise, loads, transitions)} {table("cell_fall", fall, loads, transitions)} }}')


def library(skip=None, loads=INDEX, transitions=INDEX, name="onp_xnor2_1"):
    arcs = [("A", "B", "positive_unate", 0.21, 0.22), ("A", "!B", "negative_unate", 0.23, 0.24),
            ("B", "A", "positive_unate", 0.25, 0.26), ("B", "!A", "negative_unate", 0.27, 0.28)]
    groups = " ".join(timing(*arc, loads, transitions) for arc in arcs if arc[:2] != skip)
    return libparse.parse(f'library (test) {{ cell ({name}) {{ pin (Y) {{ direction : output; '
                          f'function : "!(A^B)"; {groups} }} }} }}')


def test_paths_take_the_middle_point_of_their_own_arc():
    text = verilog.module_text("onp_xnor2_1", library())
    assert "if (B) (A +=> Y) = (0.2100, 0.2200);" in text
    assert "if (!B) (A -=> Y) = (0.2300, 0.2400);" in text
    assert "if (!A) (B -=> Y) = (0.2700, 0.2800);" in text
    assert "(0.04 ns input transition, 0.04 pF load)" in text


def test_paths_on_a_slice_grid_take_the_third_of_four_points():
    text = verilog.module_text("onp_xnor2_1", library(loads=SLICE_LOADS, transitions=SLICE_TRANSITIONS))
    assert "if (B) (A +=> Y) = (0.2100, 0.2200);" in text
    assert "if (!A) (B -=> Y) = (0.2700, 0.2800);" in text
    assert "(0.489 ns input transition, 0.0448 pF load)" in text


def pass_library(loads):
    """onp_xor2pt3_1 with each arc's tables on the loads given in turn."""
    arcs = [("A", "!B", "positive_unate", 0.31, 0.32), ("A", "B", "negative_unate", 0.33, 0.34),
            ("B", "!A", "positive_unate", 0.35, 0.36), ("B", "A", "negative_unate", 0.37, 0.38)]
    groups = " ".join(timing(*arc, loads=one) for arc, one in zip(arcs, loads))
    return libparse.parse(f'library (test) {{ cell (onp_xor2pt3_1) {{ pin (Y) {{ direction : output; '
                          f'function : "A^B"; {groups} }} }} }}')


def test_pass_cell_paths_take_the_middle_point_of_its_own_loads():
    text = verilog.module_text("onp_xor2pt3_1", pass_library([PASS_LOADS] * 4))
    assert "(0.04 ns input transition, 0.00316 pF load)" in text
    assert "if (!B) (A +=> Y) = (0.3100, 0.3200);" in text
    assert "if (A) (B -=> Y) = (0.3700, 0.3800);" in text


def test_arcs_on_two_load_indices_fail():
    with pytest.raises(verilog.VerilogError, match="tables of an output do not share one index grid"):
        verilog.module_text("onp_xor2pt3_1", pass_library([PASS_LOADS] * 3 + [INDEX]))


def adder_library(loads, transitions=None):
    """onp_fa8n with every arc of each output on that output's loads, and every delay 0.4 ns."""
    pins = []
    for function in cells.functions("onp_fa8n"):
        output = function.output
        groups = " ".join(timing(arc.pin, arc.when(), arc.sense, 0.4, 0.4, loads[output],
                                 (transitions or {}).get(output, INDEX)) for arc in logic.arcs(function))
        pins.append(f'pin ({output}) {{ direction : output; function : "{function.text}"; {groups} }}')
    return libparse.parse(f'library (test) {{ cell (onp_fa8n) {{ {" ".join(pins)} }} }}')


def test_outputs_on_their_own_loads_name_each_load():
    text = verilog.module_text("onp_fa8n", adder_library({"S": SLICE_LOADS, "CO": PASS_LOADS}))
    assert "(0.04 ns input transition, 0.0448 pF load on S, 0.00316 pF load on CO)" in text
    assert "(A +=> S) = (0.4000, 0.4000);" in text and "(CI +=> CO) = (0.4000, 0.4000);" in text


def test_outputs_on_one_grid_name_one_load():
    text = verilog.module_text("onp_fa8n", adder_library({"S": PASS_LOADS, "CO": PASS_LOADS}))
    assert "(0.04 ns input transition, 0.00316 pF load)" in text


def test_outputs_on_two_transition_indices_fail():
    library = adder_library({"S": SLICE_LOADS, "CO": PASS_LOADS}, {"CO": SLICE_TRANSITIONS})
    with pytest.raises(verilog.VerilogError, match="do not share one input transition index"):
        verilog.module_text("onp_fa8n", library)


def test_a_missing_arc_fails():
    with pytest.raises(verilog.VerilogError, match="no arc A to Y when !B"):
        verilog.module_text("onp_xnor2_1", library(skip=("A", "!B")))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="onp_xnor2_1"):
        verilog.write_cell_verilog("onp_xnor2_1", tmp_path / "none.lib", tmp_path)


@pytest.mark.parametrize("name", ["onp_xnor2_1", "onp_xnor2pt3_1"])
def test_the_model_computes_its_function(tmp_path, name):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    model = tmp_path / f"{name}.v"
    model.write_text(verilog.module_text(name, library(name=name)))
    checks = "\n".join(
        f"    A = {a}; B = {b}; #1 if (Y !== {1 - (a ^ b)}) $display(\"wrong %b%b\", A, B);"
        for a, b in itertools.product((0, 1), repeat=2))
    bench = tmp_path / "bench.v"
    bench.write_text(f"`timescale 1ns/1ps\nmodule bench; reg A, B; wire Y;\n"
                     f"  {name} dut (.A(A), .B(B), .Y(Y));\n  initial begin\n{checks}\n"
                     f"    $display(\"done\"); end\nendmodule\n")
    binary = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(binary), str(model), str(bench)], check=True)
    output = subprocess.run(["vvp", str(binary)], check=True, capture_output=True, text=True).stdout
    assert "done" in output and "wrong" not in output
