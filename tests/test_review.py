from onpitch import corners, spec
from onpitch.spice import ngspice
from onpitch.studies import review


def test_stimulus_is_filled_from_the_spec(monkeypatch):
    stimulus = {**spec.current()["stimulus"], "edge_ps": 55, "period_ns": 3.5, "load_wire_ff": 2.5}
    monkeypatch.setattr(spec, "current", lambda: {"stimulus": stimulus})
    corner = corners.Corner("tt", "tt", 1.2, 25)

    for case in review.CASES:
        deck = review.DECKS / case.deck
        text = ngspice.fill(deck.name, deck.read_text(), review.values(corner))
        assert "period={3.5*1n} ramp={55*1p/0.6}" in text, case.deck
        if "{wire}" in text:
            assert "wire={2.5*1f}" in text, case.deck
