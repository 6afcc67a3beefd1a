import pytest

from onpitch import kit
from onpitch.spice import ngspice
from onpitch.spice.ngspice import NgspiceError

DIVIDER = """divider
V1 top 0 1.2
R1 top middle 1k
R2 middle 0 3k
.control
op
let level = v(middle)
let supply_current = i(v1)
echo "level = $&level"
echo "supply_current = $&supply_current"
{extra}
.endc
.end
"""


def write_deck(folder, name="divider.sp", extra=""):
    path = folder / name
    path.write_text(DIVIDER.replace("{extra}", extra))
    return path


def test_spiceinit_copy_is_the_kits_plus_one_thread(tmp_path):
    path = ngspice.write_spiceinit(tmp_path)
    kit_text = (kit.root() / "libs.tech/ngspice/.spiceinit").read_text()
    text = path.read_text()
    assert text.startswith(kit_text)
    assert text.splitlines()[-1] == "set num_threads=1"


def test_figures_of_a_run(tmp_path):
    figures = ngspice.run(write_deck(tmp_path), tmp_path / "run", expected=["level"])
    assert figures["level"] == pytest.approx(0.9)
    assert figures["supply_current"] == pytest.approx(-0.3e-3)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_deck_fails_with_its_name(tmp_path):
    with pytest.raises(NgspiceError, match="absent_deck.sp"):
        ngspice.run(tmp_path / "absent_deck.sp", tmp_path / "run")


@pytest.mark.parametrize("extra", [
    "let broken = nosuch + 1",
    "tran 1n 10n\nmeas tran never when v(middle)=5 rise=1",
], ids=["error line", "failed measure"])
def test_ngspice_error_fails(tmp_path, extra):
    deck = write_deck(tmp_path, "broken.sp", extra)
    with pytest.raises(NgspiceError, match="broken.sp"):
        ngspice.run(deck, tmp_path / "run")


def test_nonzero_exit_fails(tmp_path):
    deck = tmp_path / "unknown_cell.sp"
    deck.write_text("unknown cell\nX1 a 0 nokit_cell\n.end\n")
    with pytest.raises(NgspiceError, match="unknown_cell.sp: ngspice exit"):
        ngspice.run(deck, tmp_path / "run")


def test_missing_expected_figure_fails(tmp_path):
    with pytest.raises(NgspiceError, match="divider.sp: figure delay is missing"):
        ngspice.run(write_deck(tmp_path), tmp_path / "run", expected=["level", "delay"])


def test_unfilled_placeholder_fails(tmp_path):
    deck = tmp_path / "corner.sp"
    deck.write_text("corner\n.lib $PDK_ROOT/models.lib $CORNER\n.end\n")
    with pytest.raises(NgspiceError, match=r"corner.sp: no value for \$CORNER"):
        ngspice.run(deck, tmp_path / "run")


def test_placeholders_are_filled():
    text = ngspice.fill("deck.sp", ".lib $PDK_ROOT/m.lib $CORNER\n.temp $TEMP\n",
                        {"CORNER": "mos_tt", "TEMP": 25})
    assert text == f".lib {kit.root().parent}/m.lib mos_tt\n.temp 25\n"


@pytest.mark.parametrize("line, name, value", [
    ("level = 0.9", "level", 0.9),
    ("offset = -0.0125", "offset", -0.0125),
    ("supply_current = -3E-04", "supply_current", -3e-4),
    ("charge = 1.67068e-15 from=  2.00000e-09 to=  4.00000e-09", "charge", 1.67068e-15),
    ("tpd                 =  7.430327e-11 targ=  1.157303e-09 trig=  1.083000e-09",
     "tpd", 7.430327e-11),
    ("  low = .5e+1", "low", 5.0),
])
def test_figure_lines_parse(line, name, value):
    figures = ngspice.parse_figures("deck.sp", f"Circuit: deck\n{line}\nNo. of Data Rows : 1\n")
    assert figures == {name: pytest.approx(value)}


@pytest.mark.parametrize("line", [
    "level = failed",
    "level = ",
    "level = nan",
    "level = 1.2V",
    " meas tran level when v(y)=0.6 rise=1 failed!",
])
def test_bad_figure_lines_fail(line):
    with pytest.raises(NgspiceError, match="deck.sp"):
        ngspice.parse_figures("deck.sp", line)


def test_other_output_is_no_figure():
    output = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nv(a) = 1.000000e+00\n"
    assert ngspice.parse_figures("deck.sp", output) == {}
