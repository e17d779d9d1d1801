import pytest

from thorn_timer import description, ngspice
from conftest import ROOT

CORNERS = [ngspice.Corner("tt", "tt", 1.2, 27), ngspice.Corner("ss_1v0_m40", "ss", 1.0, -40)]
CASES = ("a", "b", "both", "held", "alead", "blead", "bfirst", "none")


@pytest.fixture(scope="module", params=CORNERS, ids=lambda corner: corner.name)
def run(request, tmp_path_factory, pdk_root):
    corner = request.param
    folder = tmp_path_factory.mktemp(corner.name)
    netlist = description.write_spice(ROOT / "thorn_timer" / "cells" / "or_node.toml", folder)
    deck = ngspice.bench((ROOT / "benches" / "or_node.sp").read_text(), corner, [netlist])
    wanted = ["supply", "a_to_y", "b_to_y", "both_to_y", "a_to_ga", "b_to_gb", "strobe_to_ga", "strobe_droop_mv"]
    wanted += [f"{level}_{case}" for case in CASES
               for level in ("end_y", "end_gan", "end_gbn", "overlap", "before_gan", "before_gbn", "peak_y", "least_gan",
                             "least_gbn")]
    return corner, ngspice.run(deck, folder / "run", wanted)


def high(run, name):
    corner, figures = run
    return figures[name] > 0.9 * corner.vdd


def low(run, name):
    corner, figures = run
    return figures[name] < 0.1 * corner.vdd


def test_the_bench_ran_at_its_supply(run):
    corner, figures = run
    assert figures["supply"] == pytest.approx(corner.vdd)


@pytest.mark.parametrize("case", ["a", "b", "both"])
def test_y_rises_for_either_input_and_for_both(run, case):
    assert high(run, f"end_y_{case}")


def test_y_stays_low_when_no_input_arrives(run):
    assert low(run, "end_y_none") and low(run, "peak_y_none")


@pytest.mark.parametrize("case, winner, loser", [("a", "gan", "gbn"), ("b", "gbn", "gan"), ("alead", "gan", "gbn"),
                                                  ("blead", "gbn", "gan")])
def test_the_grant_goes_to_the_earlier_input(run, case, winner, loser):
    assert low(run, f"end_{winner}_{case}") and high(run, f"end_{loser}_{case}")
    assert low(run, f"least_{winner}_{case}") and high(run, f"least_{loser}_{case}")


@pytest.mark.parametrize("case", CASES)
def test_the_grants_are_never_low_together(run, case):
    assert high(run, f"overlap_{case}")


def test_the_strobe_resolves_an_exact_tie_toward_a(run):
    assert high(run, "before_gan_held") and high(run, "before_gbn_held")
    assert low(run, "end_gan_held") and high(run, "end_gbn_held")


def test_an_exact_tie_left_to_itself_gives_one_grant(run):
    assert low(run, "end_gan_both") != low(run, "end_gbn_both")


def test_the_strobe_does_not_flip_a_node_decided_for_b(run):
    assert low(run, "before_gbn_bfirst") and high(run, "before_gan_bfirst")
    assert low(run, "end_gbn_bfirst") and high(run, "end_gan_bfirst") and high(run, "least_gan_bfirst")


def test_the_strobe_leaves_a_node_no_input_reached(run):
    assert high(run, "end_gan_none") and high(run, "end_gbn_none")
    assert high(run, "least_gan_none") and high(run, "least_gbn_none")
