import json
import re
import shutil

import pytest

from onpitch import cli, corners, spec
from onpitch.bench import operands, sweep
from onpitch.bench.operands import MASK, WIDTH, Operand, Ripple, Sum
from onpitch.spice.measure import FALL, RISE

CELL = "onp_rca8"
NETLIST = sweep.EXTRACTED / f"{CELL}.spice"
PORTS = "A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CI " \
        "S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] CO VDD VSS"

# Hand estimate of the carry from CI to CO at tt. Liberty gives onp_fa28's CI to CO at 0.1 ns input
# transition and 1 fF as 0.19 ns rising and 0.21 ns falling, growing by 10.9 and 7.6 ps a fF. Each
# carry inside the array loads the next slice's CI (6.0 fF) and about 1 fF of wire, 7 fF more than the
# table's point, so a slice takes 0.27 ns rising and 0.26 ns falling. The last one drives the load
# inverter (2.9 fF) and the 1 fF wire, 0.23 ns. Eight slices: 7 x 0.27 + 0.23 = 2.1 ns rising and
# 7 x 0.26 + 0.22 = 2.0 ns falling. The bounds hold 0.7 to 1.4 times 2.1 ns, so a delay off by a
# factor of 2 either way (1.05 ns or 4.2 ns) falls outside them.
RIPPLE_PS = (1470, 2940)


def environment(folder, netlist=NETLIST):
    header = folder / "header.spice"
    corner = corners.typical()
    header.write_text("\n".join(corner.model_lines()) + f"\n.param vdd={corner.vdd:g}\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": corner.name, "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}"}


def added(operand: Operand) -> Sum:
    total = operand.a + operand.b + operand.carry_in
    return Sum.of(total & MASK, total >> WIDTH)


def carries(operand: Operand) -> list[int]:
    """The carry into each slice and out of the last."""
    found = [operand.carry_in]
    for bit in range(WIDTH):
        a, b = (operand.a >> bit) & 1, (operand.b >> bit) & 1
        found.append(a & b | found[-1] & (a | b))
    return found


# Operands

def test_random_operands_repeat_for_a_seed_and_differ_for_another():
    first = operands.random_operands(32, 1)
    assert first == operands.random_operands(32, 1)
    assert first != operands.random_operands(32, 2)
    assert all(0 <= operand.a <= MASK and 0 <= operand.b <= MASK and operand.carry_in in (0, 1)
               for operand in first)


def test_specification_gives_the_count_and_seed():
    array = spec.current()["array"]
    chosen = operands.operands_for()
    assert len(chosen) == len(operands.directed()) + array["operands"]
    assert chosen[:len(operands.directed())] == operands.directed()
    assert chosen[len(operands.directed()):] == operands.random_operands(array["operands"], array["seed"])
    other = operands.operands_for(seed=array["seed"] + 1)
    assert other[:len(operands.directed())] == operands.directed() and other != chosen


def test_directed_vectors_ripple_a_carry_through_every_slice_both_ways():
    directed = operands.directed()
    found = operands.ripples(directed)
    edges = set()
    for index in found:
        before, after = directed[index - 1], directed[index]
        assert (before.a, before.b) == (after.a, after.b) and before.a ^ before.b == 0xFF
        assert before.carry_in != after.carry_in
        assert all(old != new for old, new in zip(carries(before), carries(after)))
        edges.add((before.a, after.carry_in))
    assert edges == {(0xFF, 1), (0xFF, 0), (0x00, 1), (0x00, 0)}


def test_directed_vectors_generate_a_carry_in_slice_zero_that_reaches_co():
    directed = operands.directed()
    generated = [(before, after) for before, after in zip(directed, directed[1:])
                 if after.a & after.b == 1 and (after.a ^ after.b) >> 1 == MASK >> 1
                 and (before.a, before.b ^ 1, before.carry_in) == (after.a, after.b, after.carry_in)]
    assert generated
    for before, after in generated:
        assert carries(before)[1:] == [0] * WIDTH and carries(after)[1:] == [1] * WIDTH


@pytest.mark.parametrize("pair", [
    [Operand(0xFE, 0x00, 0), Operand(0xFE, 0x00, 1)],
    [Operand(0xFF, 0x00, 0), Operand(0x7F, 0x80, 1)],
    [Operand(0xFF, 0x00, 1), Operand(0xFF, 0x00, 1)],
], ids=["slice 0 kills", "an operand moves too", "CI stays"])
def test_other_steps_are_not_ripples(pair):
    assert operands.ripples(pair) == []


@pytest.mark.parametrize("delays", [(2.0e-9, 1.9e-9), (1.9e-9, 2.0e-9)], ids=["slower first", "slower last"])
def test_slowest_ripple_in_either_order(delays):
    found = [Ripple(index, edge, delay) for index, (edge, delay) in enumerate(zip((RISE, FALL), delays), 1)]
    assert operands.slowest(found).delay == 2.0e-9


def ramps(rise_ns: float, fall_ns: float | None = None) -> list[float]:
    """A 1.2 V step at rise_ns, back down at fall_ns, on a 0.1 ns grid over 5 ns."""
    return [1.2 if rise_ns <= step / 10 and (fall_ns is None or step / 10 < fall_ns) else 0.0 for step in range(51)]


@pytest.mark.parametrize("carry_in, edge", [(1, RISE), (0, FALL)])
def test_ripple_runs_from_ci_to_co(carry_in, edge):
    columns = {"time": [step * 1e-10 for step in range(51)]}
    columns["v(ci)"], columns["v(co)"] = ramps(1.0), ramps(3.0)
    if not carry_in:
        columns = {key: [1.2 - volts for volts in values] if key != "time" else values
                   for key, values in columns.items()}
    operand = Operand(MASK, 0, carry_in)
    period = sweep.Period(1, Operand(MASK, 0, 1 - carry_in).vector(), operand.vector(), 0.0, 5e-9, True)
    ripple = operands.measure_ripple(1, operand, period, columns, 1.2)
    assert ripple.edge == edge and ripple.delay == pytest.approx(2e-9)


def test_carry_that_never_reaches_co_fails():
    columns = {"time": [step * 1e-10 for step in range(51)], "v(ci)": ramps(1.0), "v(co)": [0.0] * 51}
    operand = Operand(MASK, 0, 1)
    period = sweep.Period(1, Operand(MASK, 0, 0).vector(), operand.vector(), 0.0, 5e-9, True)
    with pytest.raises(operands.OperandsError, match="CO never rises"):
        operands.measure_ripple(1, operand, period, columns, 1.2)


def test_no_ripple_fails():
    with pytest.raises(operands.OperandsError, match="no operand ripples"):
        operands.slowest([])


# Levels

JUST = 0.001


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("bound, offset, expected", [
    ("vol_max", -JUST, 0), ("vol_max", 0.0, 0), ("vol_max", JUST, None),
    ("voh_min", -JUST, None), ("voh_min", 0.0, 1), ("voh_min", JUST, 1),
], ids=["inside 0", "at the 0 bound", "above the 0 band", "below the 1 band", "at the 1 bound", "inside 1"])
def test_bit_at_each_band(vdd, bound, offset, expected):
    share = spec.current()["levels"][bound] + offset
    assert operands.bit(share * vdd, vdd) == expected


@pytest.mark.parametrize("share, expected", [(0.0, 0), (0.5, None), (1.0, 1)])
def test_rails_and_the_undecided_middle(share, expected):
    assert operands.bit(share * 1.2, 1.2) == expected


def test_sum_is_read_with_s0_as_its_lowest_bit():
    volts = {f"S[{index}]": 0.0 for index in range(WIDTH)} | {"S[0]": 1.2, "S[7]": 0.6, "CO": 1.2}
    read = operands.read_sum(volts, 1.2)
    assert read == Sum((1, 0, 0, 0, 0, 0, 0, None), 1)
    assert read.describe() == "S x0000001 CO 1"


# Icarus

KNOWN = [Operand(0x00, 0x00, 0), Operand(0xFF, 0x01, 0), Operand(0x80, 0x80, 1), Operand(0x3C, 0x5A, 1),
         Operand(0xFF, 0xFF, 1)]


def test_icarus_adds_the_known_list(tmp_path):
    assert operands.reference(KNOWN, tmp_path) == [added(operand) for operand in KNOWN]
    assert (tmp_path / operands.WORDS).read_text().split() == ["00000", "001ff", "18080", "15a3c", "1ffff"]


@pytest.mark.parametrize("wrong", [
    Sum.of(0x96, 0), Sum.of(0x97, 1), Sum((1, 1, 1, 0, 1, 0, 0, None), 0), Sum.of(0x97, None),
], ids=["sum bit", "carry out", "undecided sum bit", "undecided carry out"])
def test_wrong_sum_against_icarus_is_a_mismatch(tmp_path, wrong):
    reads = [added(operand) for operand in KNOWN]
    assert reads[3] == Sum.of(0x97, 0)
    reads[3] = wrong
    mismatches = operands.compare(KNOWN, reads, operands.reference(KNOWN, tmp_path))
    assert [mismatch.index for mismatch in mismatches] == [3]
    assert "A 0x3c B 0x5a CI 1" in mismatches[0].describe() and "=" not in mismatches[0].describe()


def test_lists_of_unequal_length_fail():
    with pytest.raises(operands.OperandsError, match="5 operands, 4 sums read"):
        operands.compare(KNOWN, [added(operand) for operand in KNOWN[:4]], [added(operand) for operand in KNOWN])


def test_missing_iverilog_fails_before_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert operands.main(CELL, environment=environment(tmp_path)) != 0
    printed = capsys.readouterr()
    assert "iverilog is not on PATH" in printed.err and f"{CELL} at tt" in printed.err
    assert printed.out == ""
    assert not (tmp_path / "run" / sweep.DATA).exists()


def test_missing_vvp_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(operands.OperandsError, match="vvp is not on PATH"):
        operands.reference(KNOWN, tmp_path)


@pytest.mark.parametrize("body, words", [
    ("initial begin $display(\"hello\"); $finish(0); end", "Icarus printed 1 lines for 5"),
    ("initial begin repeat (5) $display(\"00 00 0 zz 0\"); $finish(0); end", "unreadable Icarus line"),
    ("initial begin repeat (5) $display(\"01 00 0 01 0\"); $finish(0); end", "in place of A 0x00"),
    ("initial $fatal(1, \"stop\");", "vvp exit"),
    ("initial begin", "iverilog exit"),
], ids=["short", "garbled", "another operand", "vvp fails", "iverilog fails"])
def test_faulty_testbench_fails(tmp_path, monkeypatch, body, words):
    testbench = tmp_path / "rca8_tb.v"
    testbench.write_text(f"module {operands.TOP};\n{body}\nendmodule\n")
    monkeypatch.setattr(operands, "TESTBENCH", testbench)
    with pytest.raises(operands.OperandsError, match=re.escape(words)):
        operands.reference(KNOWN, tmp_path / "run")


def test_missing_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(operands, "REFERENCE", tmp_path / "rca8_ref.v")
    with pytest.raises(operands.OperandsError, match="rca8_ref.v is missing"):
        operands.reference(KNOWN, tmp_path)


# Netlist and bench

def test_ports_keep_the_netlists_order():
    ports = tuple(reversed(PORTS.split()))
    text = f".subckt {CELL} {' '.join(ports[:10])}\n+ {' '.join(ports[10:])}\nX0 a b c d sg13_lv_nmos\n.ends\n"
    assert operands.netlist_ports(text, CELL) == ports


@pytest.mark.parametrize("ports, words", [
    (PORTS.replace(" CO", ""), "CO missing"),
    (PORTS + " CX", "CX extra"),
    (PORTS + " CI", "not those of an 8-bit adder"),
], ids=["missing", "extra", "twice"])
def test_other_ports_fail(ports, words):
    with pytest.raises(operands.OperandsError, match=words):
        operands.netlist_ports(f".subckt {CELL} {ports}\n.ends\n", CELL)


def test_netlist_without_the_cell_fails():
    with pytest.raises(operands.OperandsError, match=f"no .SUBCKT {CELL}"):
        operands.netlist_ports(f".subckt onp_fa28 {PORTS}\n.ends\n", CELL)


def test_bench_pins_lose_their_brackets():
    assert [operands.bench_pin(port) for port in ("A[3]", "S[7]", "CI", "VDD")] == ["A3", "S7", "CI", "VDD"]


def test_operand_vector_follows_the_inputs():
    vector = Operand(0x81, 0x02, 1).vector()
    assert dict(zip(operands.INPUTS, vector)) == {
        **{pin: 0 for pin in operands.INPUTS}, "A[0]": 1, "A[7]": 1, "B[1]": 1, "CI": 1}


def test_missing_netlist_fails(tmp_path, capsys):
    assert operands.main(CELL, environment=environment(tmp_path, tmp_path / "none.spice")) != 0
    printed = capsys.readouterr()
    assert "none.spice is missing" in printed.err and printed.out == ""


def test_netlist_of_another_cell_fails(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} A B CI S CO VDD VSS\nX0 VSS A S VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    assert operands.main(CELL, environment=environment(tmp_path, path)) != 0
    assert "not those of an 8-bit adder" in capsys.readouterr().err


def test_each_mismatch_is_printed_before_the_figures(monkeypatch, capsys):
    wrong = operands.Mismatch(3, KNOWN[3], Sum.of(0x96, 0), Sum.of(0x97, 0))
    result = operands.Result(CELL, None, spec.current()["array"]["seed"], KNOWN, [], [], [], [], [wrong],
                             [Ripple(1, RISE, 2e-9)], {"operands": 5, "mismatches": 1, "ripple_ps": 2000.0})
    monkeypatch.setattr(operands, "run", lambda *arguments, **options: result)
    assert operands.main(CELL, "tt") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [wrong.describe(), "operands = 5", "mismatches = 1", "ripple_ps = 2000"]


def test_corner_is_needed_outside_signoff(capsys):
    assert operands.main(CELL, environment={}) != 0
    assert "--corner" in capsys.readouterr().err


def test_command_passes_cell_corner_and_seed(monkeypatch):
    given = []
    monkeypatch.setattr(operands, "main", lambda *arguments: given.append(arguments) or 0)
    assert cli.main(["operands", CELL, "--corner", "ss", "--seed", "7"]) == 0
    assert cli.main(["operands", CELL]) == 0
    assert given == [(CELL, "ss", 7), (CELL, None, None)]


# Simulation

def test_slow_array_adds_and_ripples_as_estimated(tmp_path):
    """About a minute: the directed operands and four random ones at tt."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing")
    result = operands.run(CELL, "tt", environment={}, folder=tmp_path, count=4)
    assert result.figures["operands"] == len(operands.directed()) + 4
    assert result.figures["mismatches"] == 0, [mismatch.describe() for mismatch in result.mismatches]
    assert {ripple.edge for ripple in result.ripples} == {RISE, FALL}
    assert len(result.ripples) == 4
    low, high = RIPPLE_PS
    for ripple in result.ripples:
        assert low < ripple.delay * 1e12 < high, ripple
    assert result.figures["ripple_ps"] == max(ripple.delay for ripple in result.ripples) * 1e12
    report = json.loads(result.report.read_text())
    assert report["figures"] == result.figures and len(report["operands"]) == 14
    deck = (tmp_path / f"{CELL}_operands.sp").read_text()
    assert "xdut a0 a1 a2 a3 a4 a5 a6 a7 b0" in deck and "v(a[" not in deck
