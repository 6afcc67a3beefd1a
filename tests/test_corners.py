import pytest

from onpitch import corners


def test_locked_corners_read():
    found = corners.read()
    assert {"tt", "ss"} <= set(found)
    assert corners.typical().process == "tt"


def test_library_names_follow_the_kit():
    assert corners.Corner("tt", "tt", 1.2, 25).library == "onpitch_tt_1p20V_25C"
    assert corners.Corner("ss", "ss", 1.08, 125).library == "onpitch_ss_1p08V_125C"
    assert corners.Corner("cold", "ff", 1.32, -40).conditions == "1p32V_m40C"


def test_missing_key_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(corners.CornerError, match="temp"):
        corners.read(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(corners.CornerError, match="TOML"):
        corners.read(path)
    with pytest.raises(corners.CornerError, match="missing"):
        corners.read(tmp_path / "none.toml")


def test_typical_must_be_single(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                            for name in ("a", "b")))
    with pytest.raises(corners.CornerError, match="2 corners"):
        corners.typical(path)
