import re
import shutil
import subprocess

import pytest

from onpitch.spec import ROOT

SCRIPT = ROOT / "rtl" / "rca8_proof.ys"
SOURCES = ("rtl/rca8_ref.v", "verilog/onp_fa28.v", "rtl/onp_rca8.v")
PROVED = "SAT proof finished - no model found: SUCCESS!"


def prove(root, log):
    """Run the proof script from root, which holds the sources at the project's paths."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(SCRIPT)], cwd=root, capture_output=True,
                          text=True)
    return done.returncode, log.read_text() if log.is_file() else ""


def copy(tmp_path, array_text=None):
    for source in SOURCES:
        target = tmp_path / source
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text((ROOT / source).read_text())
    if array_text is not None:
        (tmp_path / "rtl/onp_rca8.v").write_text(array_text)
    return tmp_path


def swapped(first: str, second: str) -> str:
    """The structural array with two connections exchanged."""
    text = (ROOT / "rtl/onp_rca8.v").read_text()
    assert text.count(first) == 1 and text.count(second) == 1
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def test_array_is_the_reference(tmp_path):
    code, log = prove(ROOT, tmp_path / "proof.log")
    assert code == 0, log[-2000:]
    assert PROVED in log
    assert re.search(r"Import proof for assert", log)


def test_array_with_two_carries_swapped_fails(tmp_path):
    # Any exchange of carries along a chain closes a loop, which the structural check refuses
    text = swapped(".CI(carry[3])", ".CI(carry[5])")
    code, log = prove(copy(tmp_path, text), tmp_path / "proof.log")
    assert code != 0
    assert PROVED not in log
    assert "logic loop" in log


def test_array_with_two_sums_swapped_fails_the_proof_itself(tmp_path):
    text = swapped(".S(S[2])", ".S(S[3])")
    code, log = prove(copy(tmp_path, text), tmp_path / "proof.log")
    assert code != 0
    assert "SAT proof finished - model found: FAIL!" in log


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        prove(ROOT, tmp_path / "proof.log")
