import io
import threading

import pytest

from onpitch.progress import Progress, simulated
from onpitch.spice import ngspice


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def watched(total=10, interval=5.0):
    clock, stream = Clock(), io.StringIO()
    return Progress("char tt", total, "transients", stream=stream, interval=interval, clock=clock), clock, stream


def test_nothing_is_shown_within_the_interval():
    progress, clock, stream = watched()
    clock.now += 4.99
    progress.advance(3)
    assert stream.getvalue() == ""


def test_a_line_once_the_interval_has_passed():
    progress, clock, stream = watched()
    clock.now += 5.0
    progress.advance(3, "onp_fa28")
    clock.now += 1.0
    progress.advance(2)
    assert stream.getvalue() == "char tt: 3 of 10 transients, onp_fa28, 5 s\n"


def test_closing_line_gives_the_total_time():
    progress, clock, stream = watched()
    with progress:
        clock.now += 61.4
        progress.advance(10)
    assert stream.getvalue().splitlines()[-1] == "char tt: 10 transients in 61 s"


def test_no_closing_line_after_a_failure():
    progress, clock, stream = watched()
    with pytest.raises(RuntimeError):
        with progress:
            raise RuntimeError("ngspice failed")
    assert stream.getvalue() == ""


def test_work_found_later_joins_the_total():
    progress, clock, stream = watched(total=4)
    progress.advance(4)
    progress.extend(6)
    clock.now += 5.0
    progress.advance(1)
    assert stream.getvalue() == "char tt: 5 of 10 transients, 5 s\n"


def test_reached_time_never_goes_back_nor_past_the_end():
    progress, clock, stream = watched(total=2800)
    progress.reach(1200)
    progress.reach(900)
    assert progress.done == 1200
    progress.reach(3000)
    assert progress.done == 2800


def test_threads_of_a_pool_add_up():
    progress, clock, stream = watched(total=4000)
    workers = [threading.Thread(target=lambda: [progress.advance() for _ in range(1000)]) for _ in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert progress.done == 4000


@pytest.mark.parametrize("total", [-1, float("nan")])
def test_garbled_total_fails(total):
    with pytest.raises(ValueError, match="char tt"):
        Progress("char tt", total, "transients")


def test_simulated_time_in_ns(capsys):
    with simulated("sweep onp_xor2_1 at tt", 2.8e-6) as reached:
        reached(2.8e-6)
    assert capsys.readouterr().err.startswith("sweep onp_xor2_1 at tt: 2800 ns simulated in ")
    with simulated("sweep onp_xor2_1 at tt", 2.8e-6, shown=False) as reached:
        assert reached is None
    assert capsys.readouterr().err == ""


def test_reference_values_of_whole_lines_only():
    found, tail = ngspice.references(b" Reference value :  1.25000e-09\r Reference value :  2.5")
    assert found == [1.25e-09]
    found, _ = ngspice.references(tail + b"0000e-09\r")
    assert found[-1] == 2.5e-09


def test_garbled_reference_value_is_passed_over():
    found, _ = ngspice.references(b" Reference value :  1.2.3e-09\r Reference value :  4e-09\r")
    assert found == [4e-09]


def test_output_text_ends_lines_at_carriage_returns():
    assert ngspice.text_of(b"a\r\nb\rc\n") == "a\nb\nc\n"


def test_run_reports_simulated_times(tmp_path):
    deck = tmp_path / "ramp.sp"
    # About a second of ngspice's time, so that it reports a few times
    deck.write_text("ramp\nV1 a 0 pwl(0 0 1u 1)\nR1 a 0 1k\n.control\ntran 80p 20u 0 80p\n"
                    "let last = v(a)[length(v(a))-1]\necho \"last = $&last\"\n.endc\n.end\n")
    reached = []
    figures = ngspice.run(deck, tmp_path / "run", expected=["last"], progress=reached.append)
    assert figures["last"] == pytest.approx(1.0)
    assert reached and reached == sorted(reached)
    assert all(0 < moment <= 20e-6 for moment in reached)


def test_pool_passes_each_finished_key():
    finished = []
    found = ngspice.run_all({key: (lambda key=key: key * 2) for key in range(5)}, 2, finished.append)
    assert found == {key: key * 2 for key in range(5)}
    assert sorted(finished) == list(range(5))


def test_pool_failure_is_raised_and_not_passed_as_finished():
    finished = []

    def fail():
        raise ngspice.NgspiceError("deck.sp: ngspice exit 1")

    with pytest.raises(ngspice.NgspiceError, match="deck.sp"):
        ngspice.run_all({"bad": fail}, 1, finished.append)
    assert finished == []
