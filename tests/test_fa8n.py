import pytest

from onpitch import cells, generator, kit

NAME = "onp_fa8n"


def drawn_with(monkeypatch, **constants):
    load = cells.load_generator

    def load_with(name):
        module = load(name)
        for key, value in constants.items():
            setattr(module, key, value)
        return module

    monkeypatch.setattr(cells, "load_generator", load_with)
    return generator.build_layout(NAME)


def test_as_drawn_it_builds():
    assert generator.build_layout(NAME).cell(NAME) is not None


@pytest.mark.parametrize("constants, words", [
    ({"H_XNOR_SPANS": (340, 450, 480)}, "first XNOR's PMOS H contact"),
    ({"SUM_SPANS": (340, 430, 340)}, "sum XNOR's PMOS SN contact"),
    ({"S_STACK_X": 6955}, "not under the S bus"),
    ({"S_PMOS_X": 7775}, "S inverter's PMOS is not over its NMOS"),
    ({"H_PMOS_X": 9615}, "H inverter's PMOS is not over its NMOS"),
])
def test_a_diffusion_one_step_off_its_contact_fails(monkeypatch, constants, words):
    with pytest.raises(ValueError, match=words):
        drawn_with(monkeypatch, **constants)


def test_the_xnor_pmos_takes_the_kits_least_width():
    assert cells.load_generator(NAME).XNOR_PMOS_W == kit.rule("Act_a")
    pmos = [line.split() for line in cells.schematic_path(NAME).read_text().splitlines()
            if line.startswith(("MP_H ", "MP_SN "))]
    assert len(pmos) == 2 and all(f"W={kit.rule('Act_a'):g}u" in words for words in pmos)
