import copy
import json
import tomllib

import pytest

from onpitch import spec
from onpitch.spec import SPEC_KEYS, TEMPLATE_KEYS, SpecError

SPEC = tomllib.loads(spec.SPEC_FILE.read_text())
TEMPLATE = tomllib.loads(spec.TEMPLATE_FILE.read_text())


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def toml_text(data: dict, prefix: str = "") -> str:
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    text = "".join(line + "\n" for line in lines)
    for key, value in data.items():
        if isinstance(value, dict):
            text += f"\n[{prefix}{key}]\n" + toml_text(value, f"{prefix}{key}.")
    return text


def write(tmp_path, spec_data=SPEC, template_data=TEMPLATE):
    spec_file = tmp_path / "spec.toml"
    template_file = tmp_path / "template.toml"
    spec_file.write_text(toml_text(spec_data))
    template_file.write_text(toml_text(template_data))
    return spec_file, template_file


def changed(data: dict, table: str, key: str, value) -> dict:
    data = copy.deepcopy(data)
    data[table][key] = value
    return data


def without(data: dict, table: str, key: str) -> dict:
    data = copy.deepcopy(data)
    del data[table][key]
    return data


def refused(tmp_path, *words, spec_data=SPEC, template_data=TEMPLATE) -> str:
    with pytest.raises(SpecError) as caught:
        spec.load(*write(tmp_path, spec_data, template_data))
    message = str(caught.value)
    for word in words:
        assert word in message
    return message


# Clean files

def test_repository_files_load():
    loaded = spec.load(spec.SPEC_FILE, spec.TEMPLATE_FILE)
    assert loaded.grid == TEMPLATE["grid"]["step_um"]
    assert loaded.bit_pitch == pytest.approx(
        TEMPLATE["slice"]["bit_pitch_sites"] * TEMPLATE["row"]["site_width_um"])


def test_rewritten_copies_load(tmp_path):
    loaded = spec.load(*write(tmp_path))
    assert loaded.values == SPEC
    assert loaded.template == TEMPLATE


# Missing keys, files and syntax

@pytest.mark.parametrize("table, key", [(t, k) for t, keys in SPEC_KEYS.items() for k in keys])
def test_missing_spec_key(tmp_path, table, key):
    refused(tmp_path, "spec.toml", f"{table}.{key}", spec_data=without(SPEC, table, key))


@pytest.mark.parametrize("table, key", [(t, k) for t, keys in TEMPLATE_KEYS.items() for k in keys])
def test_missing_template_key(tmp_path, table, key):
    refused(tmp_path, "template.toml", f"{table}.{key}", template_data=without(TEMPLATE, table, key))


@pytest.mark.parametrize("profile", ["open", "closed"])
def test_missing_side_key(tmp_path, profile):
    data = copy.deepcopy(TEMPLATE)
    del data["sides"][profile]["carry"]
    refused(tmp_path, f"sides.{profile}.carry", template_data=data)


def test_wrong_type(tmp_path):
    refused(tmp_path, "abutment.array_n", spec_data=changed(SPEC, "abutment", "array_n", "8"))


@pytest.mark.parametrize("which", ["spec.toml", "template.toml"])
def test_garbled_toml(tmp_path, which):
    spec_file, template_file = write(tmp_path)
    garbled = tmp_path / which
    garbled.write_text(garbled.read_text() + "\n[levels\n")
    with pytest.raises(SpecError, match=f"{which}: not readable as TOML"):
        spec.load(spec_file, template_file)


@pytest.mark.parametrize("which", ["spec.toml", "template.toml"])
def test_missing_file(tmp_path, which):
    spec_file, template_file = write(tmp_path)
    (tmp_path / which).unlink()
    with pytest.raises(SpecError, match=f"{which}: file is missing"):
        spec.load(spec_file, template_file)


# Values

@pytest.mark.parametrize("length", [0.125, 0.135])
def test_gate_length_other_than_kit(tmp_path, length):
    refused(tmp_path, "template.l_um", str(length), spec_data=changed(SPEC, "template", "l_um", length))


def test_device_not_in_kit(tmp_path):
    devices = ["nokit_nmos", "sg13_lv_pmos"]
    refused(tmp_path, "nokit_nmos", spec_data=changed(SPEC, "template", "devices", devices))


@pytest.mark.parametrize("table, key, value", [
    ("rails", "width_um", 0.443),
    ("wells", "nwell_top_um", 4.171),
    ("carry", "track_pitch_um", 0.4225),
])
def test_template_number_off_grid(tmp_path, table, key, value):
    refused(tmp_path, f"{table}.{key}", "off the 0.005 um grid",
            template_data=changed(TEMPLATE, table, key, value))


@pytest.mark.parametrize("pitch", [0.72, 0.475, 0.0])
def test_bus_pitch_not_multiple_of_site(tmp_path, pitch):
    refused(tmp_path, "buses.pitch_um", template_data=changed(TEMPLATE, "buses", "pitch_um", pitch))


@pytest.mark.parametrize("width", [0.0, -0.48])
def test_site_width_not_positive(tmp_path, width):
    refused(tmp_path, "row.site_width_um", template_data=changed(TEMPLATE, "row", "site_width_um", width))


def test_bus_track_off_site_centre(tmp_path):
    refused(tmp_path, "buses.first_x_um", template_data=changed(TEMPLATE, "buses", "first_x_um", 0.48))


@pytest.mark.parametrize("key, value", [
    ("vol_max", 0.44),
    ("stated_vol_max", 0.57),
    ("stated_voh_min", 0.44),
    ("voh_min", 0.57),
    ("vol_max", 0.50),
])
def test_levels_out_of_order(tmp_path, key, value):
    refused(tmp_path, "levels are out of order", spec_data=changed(SPEC, "levels", key, value))


@pytest.mark.parametrize("value", [0.0, 1.0])
def test_level_not_a_share_of_vdd(tmp_path, value):
    refused(tmp_path, "levels.vol_max", spec_data=changed(SPEC, "levels", "vol_max", value))


@pytest.mark.parametrize("table, spec_key, other", [
    ("rails", "rail_layer", "Metal2"),
    ("buses", "bus_layer", "Metal3"),
    ("carry", "carry_layer", "Metal2"),
])
def test_layer_differs_from_spec(tmp_path, table, spec_key, other):
    message = refused(tmp_path, f"{table}.layer", repr(other), repr(SPEC["template"][spec_key]),
                      template_data=changed(TEMPLATE, table, "layer", other))
    assert "spec.toml" in message


def test_layer_not_in_kit(tmp_path):
    refused(tmp_path, "rails.layer", "nokit_metal",
            spec_data=changed(SPEC, "template", "rail_layer", "nokit_metal"),
            template_data=changed(TEMPLATE, "rails", "layer", "nokit_metal"))


def test_empty_device_list(tmp_path):
    data = copy.deepcopy(SPEC)
    data["template"]["devices"] = []
    refused(tmp_path, "template.devices", "empty", spec_data=data)


@pytest.mark.parametrize("table, key", [("rails", "width_um"), ("buses", "width_um"), ("carry", "width_um")])
def test_width_not_positive(tmp_path, table, key):
    refused(tmp_path, f"{table}.{key}", "not positive", template_data=changed(TEMPLATE, table, key, 0.0))


def test_slice_height_differs_from_row(tmp_path):
    data = changed(TEMPLATE, "slice", "height_um", TEMPLATE["row"]["height_um"] + 0.005)
    refused(tmp_path, "slice.height_um", template_data=data)


def test_side_value_not_boolean(tmp_path):
    data = copy.deepcopy(TEMPLATE)
    data["sides"]["open"]["rails"] = "yes"
    refused(tmp_path, "sides.open.rails", "true or false", template_data=data)
