import pytest

from thorn_timer.engine import or_node
from thorn_timer.ngspice import Corner

GRID = (Corner("cold", "ss", 1.0, -40), Corner("typical", "tt", 1.2, 27), Corner("hot", "ff", 1.4, 125))
SLOWDOWN = {"cold": 2.0, "typical": 1.0, "hot": 0.8}


def toy(sizes, chosen, folder, workers=2, budget=None, seed=1):
    """A stand-in for the grid simulation: tau falls with the latch pfet width, the path rises with it."""
    results = {}
    for corner in chosen:
        factor = SLOWDOWN[corner.name]
        latch = sizes["MLPA2"]["w"]
        results[corner.name] = {
            "tau_ns": factor / latch,
            "foot_skew_ps": -2.0 * factor * sizes["MFOOT"]["w"],
            "tree_path_ns": factor * (0.5 + 0.25 * latch),
            "hold_fraction": 1.0,
            "fight_fraction": 0.01 if corner.name != "hot" else 0.02,
        }
    return results


@pytest.fixture
def sized(monkeypatch, tmp_path, pdk_root):
    monkeypatch.setattr(or_node, "evaluate", toy)
    return lambda **options: or_node.size(GRID, tmp_path, log=lambda line: None, **options)


def test_the_latch_grows_until_the_worst_corner_meets_the_path_budget(sized):
    outcome = sized(evaluations=80)
    # at the cold corner 2 (0.5 + 0.25 W) = 1.7 ns gives W = 1.4 um, where tau = 2 / 1.4 = 1.43 ns
    assert outcome.sizes["MLPA2"]["w"] == pytest.approx(1.4, abs=0.02)
    assert outcome.tau.corner == "cold" and outcome.tau.value == pytest.approx(1.43, abs=0.02)
    assert outcome.constraint.margin >= -1e-3


def test_the_active_set_holds_the_corners_that_decide(sized):
    outcome = sized(evaluations=30)
    assert outcome.active[0] == "cold"
    assert "hot" in outcome.active and "typical" not in outcome.active


def test_the_foot_is_held_inside_the_skew_limit(sized):
    outcome = sized(evaluations=80)
    assert abs(outcome.results["cold"]["foot_skew_ps"]) <= 10.0 + 1e-6


def test_the_search_spends_no_more_than_its_count(sized):
    outcome = sized(evaluations=12, rounds=2)
    assert outcome.evaluations <= 2 * 12 + 3


@pytest.mark.parametrize("options", [{"evaluations": 11}, {"rounds": 0}])
def test_a_count_the_optimiser_cannot_keep_is_refused(sized, options):
    with pytest.raises(ValueError, match="at least"):
        sized(**options)


def test_the_same_options_give_the_same_sizes(sized):
    assert sized(evaluations=20).sizes == sized(evaluations=20).sizes


def test_the_best_whole_grid_point_is_returned(sized):
    outcome = sized(evaluations=40)
    names = [corner.name for corner in GRID]
    graded = [or_node.merit(toy(sizes, GRID, None), names) for sizes, _ in outcome.history]
    assert or_node.merit(outcome.results, names) <= min(graded) + 1e-6


def test_a_limit_that_can_be_met_is_not_given_up_for_one_that_cannot(monkeypatch, tmp_path, pdk_root):
    def impossible(sizes, chosen, folder, workers=2, budget=None, seed=1):
        results = toy(sizes, chosen, folder)
        for name in results:
            results[name]["tree_path_ns"] += 1.0
        return results

    monkeypatch.setattr(or_node, "evaluate", impossible)
    outcome = or_node.size(GRID, tmp_path, evaluations=60, log=lambda line: None)
    assert outcome.constraint.figure == "tree_path_ns"
    assert max(abs(figures["foot_skew_ps"]) for figures in outcome.results.values()) <= 10.0 + 1e-6
