"""The specification (spec/spec.toml) and the template (spec/template.toml)."""

import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from onpitch import kit

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.toml"
TEMPLATE_FILE = ROOT / "spec" / "template.toml"

NUMBER = (int, float)

SPEC_KEYS = {
    "template": {
        "devices": list, "l_um": NUMBER, "rail_layer": str, "bus_layer": str,
        "carry_layer": str, "ntap1_per_slice": int, "ptap1_per_slice": int,
    },
    "abutment": {"array_n": int},
    "taps": {"ptap1_reach_um": NUMBER, "ntap1_reach_um": NUMBER},
    "levels": {
        "vol_max": NUMBER, "voh_min": NUMBER,
        "stated_vol_max": NUMBER, "stated_voh_min": NUMBER,
    },
    "erc": {"exhaustive_inputs": int},
    "stimulus": {
        "edge_ps": NUMBER, "period_ns": NUMBER, "driver": str, "load": str,
        "load_wire_ff": NUMBER, "delay_pct": NUMBER, "slew_pct": list,
    },
    "energy": {"all_pairs_max_inputs": int, "sample_transitions": int, "sample_seed": int},
    "liberty": {"pass_max_capacitance_ff": NUMBER},
    "array": {"period_ns": NUMBER, "operands": int, "seed": int},
}

TEMPLATE_KEYS = {
    "grid": {"step_um": NUMBER},
    "row": {"site": str, "site_width_um": NUMBER, "height_um": NUMBER},
    "rails": {"layer": str, "width_um": NUMBER, "vss_y_um": NUMBER, "vdd_y_um": NUMBER},
    "wells": {
        "nwell_bottom_um": NUMBER, "nwell_top_um": NUMBER, "nwell_side_overhang_um": NUMBER,
        "psd_bottom_um": NUMBER, "psd_top_um": NUMBER, "psd_tie_bottom_um": NUMBER,
        "psd_tie_top_um": NUMBER, "psd_side_overhang_um": NUMBER,
        "nwell_closed_inset_um": NUMBER, "psd_closed_inset_um": NUMBER,
    },
    "taps": {
        "activ_height_um": NUMBER, "ntap1_y_um": NUMBER, "ptap1_y_um": NUMBER,
        "cont_pitch_um": NUMBER, "cont_first_x_um": NUMBER,
    },
    "devices": {
        "nmos_bottom_um": NUMBER, "nmos_top_um": NUMBER,
        "pmos_bottom_um": NUMBER, "pmos_top_um": NUMBER,
    },
    "slice": {"bit_pitch_sites": int, "height_um": NUMBER, "endcap": str},
    "buses": {
        "layer": str, "width_um": NUMBER, "first_x_um": NUMBER, "pitch_um": NUMBER,
        "a_track": int, "b_track": int, "s_track": int, "s_top_um": NUMBER,
    },
    "carry": {
        "layer": str, "width_um": NUMBER, "track_pitch_um": NUMBER, "track": int,
        "pin_length_um": NUMBER, "in_pin": str, "out_pin": str, "through_pin": str,
    },
    "sides": {"open": dict, "closed": dict},
}

# A slice's side profiles, each a table of the template's [sides]
OPEN, CLOSED = "open", "closed"
PROFILES = (OPEN, CLOSED)
SIDE_KEYS = ("rails", "carry", "nwell", "psd")
BUS_TRACKS = ("a_track", "b_track", "s_track")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    values: dict
    template: dict

    def __getitem__(self, table):
        return self.values[table]

    @property
    def grid(self) -> float:
        return self.template["grid"]["step_um"]

    @property
    def site_width(self) -> float:
        return self.template["row"]["site_width_um"]

    @property
    def row_height(self) -> float:
        return self.template["row"]["height_um"]

    @property
    def bit_pitch(self) -> float:
        return self.template["slice"]["bit_pitch_sites"] * self.site_width


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise SpecError(f"{path.name}: file is missing ({path})")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path.name}: not readable as TOML: {error}") from None


def check_keys(name: str, data: dict, schema: dict) -> None:
    for table, keys in schema.items():
        if not isinstance(data.get(table), dict):
            raise SpecError(f"{name}: table [{table}] is missing")
        for key, kind in keys.items():
            if key not in data[table]:
                raise SpecError(f"{name}: key {table}.{key} is missing")
            value = data[table][key]
            if isinstance(value, bool) or not isinstance(value, kind):
                raise SpecError(f"{name}: key {table}.{key} has the wrong type ({value!r})")


def kit_mos_devices() -> set[str]:
    path = kit.root() / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
    if not path.is_file():
        raise SpecError(f"kit model file {path} is missing")
    names = re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)
    return {name for name in names if re.fullmatch(r"sg13_lv_[np]mos", name)}


def check_spec(data: dict) -> None:
    check_keys("spec.toml", data, SPEC_KEYS)
    template = data["template"]
    known = kit_mos_devices()
    if not template["devices"]:
        raise SpecError("spec.toml: template.devices is empty")
    for device in template["devices"]:
        if device not in known:
            raise SpecError(
                f"spec.toml: device {device!r} in template.devices is not a low-voltage MOS "
                f"of {kit.KIT} ({', '.join(sorted(known))})")
    # The only length we draw is the kit's least gate length of its 1.2 V devices.
    least_length = kit.rule("Gat_a1")
    if abs(template["l_um"] - least_length) > 1e-9 or abs(kit.rule("Gat_a2") - least_length) > 1e-9:
        raise SpecError(
            f"spec.toml: template.l_um = {template['l_um']} is not the kit's 1.2 V gate "
            f"length {least_length}")
    levels = data["levels"]
    for key in ("vol_max", "voh_min", "stated_vol_max", "stated_voh_min"):
        if not 0 < levels[key] < 1:
            raise SpecError(f"spec.toml: levels.{key} = {levels[key]} is not a share of vdd")
    if not levels["vol_max"] < levels["stated_vol_max"] < levels["stated_voh_min"] < levels["voh_min"]:
        raise SpecError("spec.toml: levels are out of order (vol_max < stated_vol_max "
                        "< stated_voh_min < voh_min)")


def on_grid(value: float, step: float) -> bool:
    return abs(round(value / step) * step - value) < 1e-9


def check_template(data: dict) -> None:
    check_keys("template.toml", data, TEMPLATE_KEYS)
    step = data["grid"]["step_um"]
    if step <= 0:
        raise SpecError(f"template.toml: grid.step_um = {step} is not positive")
    for table, keys in TEMPLATE_KEYS.items():
        for key, kind in keys.items():
            value = data[table][key]
            if kind is NUMBER and key.endswith("_um") and not on_grid(value, step):
                raise SpecError(f"template.toml: {table}.{key} = {value} is off the {step} um grid")
    for table, key in (("rails", "width_um"), ("buses", "width_um"), ("carry", "width_um"),
                       ("carry", "track_pitch_um"), ("taps", "activ_height_um"), ("taps", "cont_pitch_um")):
        if data[table][key] <= 0:
            raise SpecError(f"template.toml: {table}.{key} = {data[table][key]} is not positive")
    if data["slice"]["height_um"] != data["row"]["height_um"]:
        raise SpecError("template.toml: slice.height_um differs from row.height_um")
    for profile in PROFILES:
        for key in SIDE_KEYS:
            if key not in data["sides"][profile]:
                raise SpecError(f"template.toml: key sides.{profile}.{key} is missing")
            if not isinstance(data["sides"][profile][key], bool):
                raise SpecError(f"template.toml: key sides.{profile}.{key} is not true or false")
    site = data["row"]["site_width_um"]
    if site <= 0:
        raise SpecError(f"template.toml: row.site_width_um = {site} is not positive")
    if not on_grid(data["buses"]["first_x_um"] - site / 2, site):
        raise SpecError("template.toml: buses.first_x_um is not on a site centre")
    pitch = data["buses"]["pitch_um"]
    if pitch <= 0 or not on_grid(pitch, site):
        raise SpecError(f"template.toml: buses.pitch_um = {pitch} is not a positive multiple "
                        f"of the {site} um site width")
    if data["slice"]["bit_pitch_sites"] < 1:
        raise SpecError("template.toml: slice.bit_pitch_sites is not positive")
    check_slice_tracks(data)


def check_slice_tracks(data: dict) -> None:
    """Bus tracks inside the bit pitch and apart, S below the top edge, carry pins short of each other."""
    buses = data["buses"]
    pitch = data["slice"]["bit_pitch_sites"] * data["row"]["site_width_um"]
    for key in BUS_TRACKS:
        x = buses["first_x_um"] + buses[key] * buses["pitch_um"]
        if buses[key] < 0 or x + buses["width_um"] / 2 > pitch + 1e-9:
            raise SpecError(f"template.toml: buses.{key} = {buses[key]} is not a track inside the "
                            f"{pitch:g} um bit pitch")
    if len({buses[key] for key in BUS_TRACKS}) != len(BUS_TRACKS):
        raise SpecError("template.toml: buses.a_track, b_track and s_track are not three tracks")
    if not 0 < buses["s_top_um"] < data["slice"]["height_um"]:
        raise SpecError(f"template.toml: buses.s_top_um = {buses['s_top_um']} is not inside the slice")
    carry = data["carry"]
    if not 0 < 2 * carry["pin_length_um"] < pitch:
        raise SpecError(f"template.toml: carry.pin_length_um = {carry['pin_length_um']} leaves no room "
                        f"between CI and CO in the {pitch:g} um bit pitch")
    names = [carry[key] for key in ("in_pin", "out_pin", "through_pin")]
    if len(set(names)) != len(names) or not all(names):
        raise SpecError("template.toml: carry.in_pin, out_pin and through_pin are not three names")
    wells = data["wells"]
    for key in ("nwell_closed_inset_um", "psd_closed_inset_um"):
        if wells[key] <= 0:
            raise SpecError(f"template.toml: wells.{key} = {wells[key]} is not positive")


def check_together(spec: dict, template: dict) -> None:
    pairs = (
        ("rails.layer", template["rails"]["layer"], spec["template"]["rail_layer"]),
        ("buses.layer", template["buses"]["layer"], spec["template"]["bus_layer"]),
        ("carry.layer", template["carry"]["layer"], spec["template"]["carry_layer"]),
    )
    for key, ours, theirs in pairs:
        if ours != theirs:
            raise SpecError(f"template.toml: {key} = {ours!r} but spec.toml asks for {theirs!r}")
    for key in ("rails", "buses", "carry"):
        try:
            kit.layer(template[key]["layer"])
        except kit.KitError as error:
            raise SpecError(f"template.toml: {key}.layer: {error}") from None


def load(spec_file: Path = SPEC_FILE, template_file: Path = TEMPLATE_FILE) -> Spec:
    values = read_toml(spec_file)
    check_spec(values)
    template = read_toml(template_file)
    check_template(template)
    check_together(values, template)
    return Spec(values, template)


@lru_cache(maxsize=None)
def current() -> Spec:
    return load()


def template() -> dict:
    return current().template
