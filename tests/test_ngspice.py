import math

import pytest

from thorn_timer import ngspice
from conftest import CASES

RC = (CASES / "decks" / "rc_step.sp").read_text()


def test_a_time_constant_matches_the_hand_calculation(tmp_path):
    figures = ngspice.run(RC, tmp_path, wanted=("tau_ps",))
    assert figures["tau_ps"] == pytest.approx(10e3 * 100e-15 * 1e12, rel=0.02)


def test_a_failed_measure_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice reported"):
        ngspice.run(RC.replace("v(out)=0.6321", "v(out)=1.5"), tmp_path, wanted=("tau_ps",))


def test_a_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="num_threads=1"):
        ngspice.run(RC.replace("set num_threads=1\n", ""), tmp_path)


def test_a_bad_model_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.replace("c1 out 0 100f", "x1 out 0 0 0 nomodel w=1 l=1"), tmp_path, wanted=("tau_ps",))


@pytest.mark.parametrize("text, wanted, words", [
    ("delay_ps = 12.5\n", ("delay_ps", "skew_ps"), "no figure for skew_ps"),
    ("delay_ps = twelve\n", ("delay_ps",), "no figure for delay_ps"),
    ("Error: measure delay_ps failed\ndelay_ps = 1\n", ("delay_ps",), "Error: measure"),
    ("", ("delay_ps",), "no figure for delay_ps"),
    ("Warning: singular matrix\n", (), "singular matrix"),
])
def test_garbled_or_missing_output_fails(text, wanted, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.figures(text, wanted)


def test_figures_are_read_in_any_case():
    assert ngspice.figures("Delay_PS = 1.5e+01\nnoise\n", ("delay_ps",)) == {"delay_ps": 15.0}
    assert math.isclose(ngspice.figures("x = -.5\n")["x"], -0.5)


def test_measure_lines_keep_their_value_and_drop_the_rest():
    text = "a_to_y              =  2.064126e-10 targ=  1.523141e-08 trig=  1.502500e-08\npeak = 1.2 at= 4e-08\n"
    assert ngspice.figures(text, ("a_to_y", "peak")) == {"a_to_y": 2.064126e-10, "peak": 1.2}


def test_a_line_with_other_words_after_the_value_is_not_a_figure():
    with pytest.raises(ngspice.SimulationError, match="no figure for delay"):
        ngspice.figures("delay = 1.5 ns late\n", ("delay",))


def test_a_bench_gets_the_corner_after_its_title():
    corner = ngspice.Corner("ss_1v0_m40", "ss", 1.0, -40)
    deck = ngspice.bench("* title\nx1 a b cell\n.end\n", corner, ["/cells/cell.spice"])
    lines = deck.splitlines()
    assert lines[0] == "* title" and lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert lines[2:4] == [".temp -40", ".param vdd=1"]
    assert lines[4] == '.include "/cells/cell.spice"' and lines[5] == "x1 a b cell"


@pytest.mark.parametrize("text", ["", ".lib models tt\nx1 a b cell\n", "only a title"])
def test_a_bench_without_a_title_line_is_refused(text):
    with pytest.raises(ngspice.SimulationError, match="title line"):
        ngspice.bench(text, ngspice.Corner("tt", "tt", 1.2, 27))
