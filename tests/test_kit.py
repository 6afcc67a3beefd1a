import re
import xml.etree.ElementTree as ElementTree

import pytest

from onpitch import kit
from onpitch.kit import KitError

USED = (
    [(name, "drawing") for name in kit.LAYERS]
    + [(name, purpose) for name in ("Metal1", "Metal2", "Metal3") for purpose in ("pin", "text")]
    + [("prBoundary", "boundary")]
)


def clear_caches():
    kit.layer_map.cache_clear()
    kit.drc_rules.cache_clear()


@pytest.fixture
def fresh_caches():
    clear_caches()
    yield
    clear_caches()


def parsed_layer_properties() -> dict[tuple[str, str], tuple[int, int]]:
    """Read the kit's layer properties apart from kit.layer_map."""
    table = {}
    for entry in ElementTree.parse(kit.layer_properties_file()).getroot().findall("properties"):
        match = re.fullmatch(r"(\w+)\.(\w+)", entry.findtext("name") or "")
        source = re.match(r"(\d+)/(\d+)", entry.findtext("source") or "")
        if match and source:
            table[match.groups()] = (int(source.group(1)), int(source.group(2)))
    return table


PROPERTIES = parsed_layer_properties()


@pytest.mark.parametrize("name, purpose", USED)
def test_used_layer_is_in_kit(name, purpose):
    assert (name, purpose) in PROPERTIES
    assert kit.layer(name, purpose) == PROPERTIES[(name, purpose)]


def test_used_layers_are_distinct():
    numbers = [kit.layer(name, purpose) for name, purpose in USED]
    assert len(set(numbers)) == len(numbers)


def test_known_numbers():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("prBoundary", "boundary") == (189, 4)


@pytest.mark.parametrize("name, purpose", [("nokit_layer", "drawing"), ("Metal1", "nokit"), ("Metal9", "drawing")])
def test_unknown_layer(name, purpose):
    with pytest.raises(KitError, match=f"{name}.{purpose}"):
        kit.layer(name, purpose)


def test_rule_value():
    assert kit.rule("Gat_c") == pytest.approx(0.18)


def test_unknown_rule():
    with pytest.raises(KitError, match="Nokit_a"):
        kit.rule("Nokit_a")


def test_missing_pdk_root(monkeypatch, fresh_caches):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.layer("Metal1")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.rule("Gat_c")


def test_empty_pdk_root(monkeypatch, fresh_caches, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is missing"):
        kit.layer("Metal1")


def test_kit_without_layer_properties(monkeypatch, fresh_caches, tmp_path):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2.lyp is missing"):
        kit.layer("Metal1")
    with pytest.raises(KitError, match="is missing"):
        kit.rule("Gat_c")
