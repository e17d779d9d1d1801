import pytest

from thorn_timer.engine import or_node, parasitics
from thorn_timer.ngspice import Corner

GRID = (Corner("cold", "ss", 1.0, -40), Corner("typical", "tt", 1.2, 27), Corner("hot", "ff", 1.4, 125))
SLOWDOWN = {"cold": 2.0, "typical": 1.0, "hot": 0.8}
NAMES = [variable.name for variable in or_node.VARIABLES]


def value(sizes, name):
    variable = or_node.VARIABLES[NAMES.index(name)]
    return sizes[variable.cells[0]][variable.devices[0]][variable.dimension]


def toy_draw(sizes, folder):
    """A stand-in for drawing and extraction: the wiring on x grows with the input devices, which the optimiser
    leaves where they are, so the rounds settle."""
    return parasitics.Parasitics({"or_node": {"x": 3.0 + 0.1 * value(sizes, "input_w")}}, {"y1_0": 5.0}, {})


def toy(sizes, chosen, folder, drawn, workers=2, budget=None, seed=1):
    """A stand-in for the grid simulation. The path is shortest at a latch pfet of 2 um and shortens with the
    foot; the head start falls with the foot, so at the cold corner the foot stops at 1 um, where 60 - 10 x 2 x 1
    leaves the 40 ps floor. The hot corner's fight is the least margin of the others."""
    results = {}
    for corner in chosen:
        factor = SLOWDOWN[corner.name]
        latch, foot = value(sizes, "high_latch_p_w"), value(sizes, "foot_w")
        results[corner.name] = {
            "tree_path_ns": factor * (latch / 2 + 2 / latch + 0.2 / foot),
            "head_start_ps": 60.0 - 10.0 * factor * foot,
            "wrong": 0.0,
            "hold_fraction": 1.0,
            "fight_fraction": 0.01 if corner.name != "hot" else 0.02,
            "x_wiring_ff": drawn.wiring["or_node"]["x"],
        }
    return results


@pytest.fixture
def sized(monkeypatch, tmp_path, pdk_root):
    monkeypatch.setattr(or_node, "evaluate", toy)
    monkeypatch.setattr(or_node, "draw", toy_draw)
    return lambda **options: or_node.size(GRID, tmp_path, log=lambda line: None, **options)


def test_the_latch_and_the_foot_come_near_the_worst_corner_optimum(sized):
    outcome = sized(evaluations=60, rounds=4)
    # the optimum at the cold corner is 2 (2 / 2 + 2 / 2 + 0.2 / 1) = 4.4 ns at a latch of 2 um and a foot of 1 um;
    # COBYLA stops within its step of 2% on the 0.01 um grid, 3% above it from this start
    assert outcome.path.corner == "cold"
    assert 4.4 <= outcome.path.value <= 4.4 * 1.05
    assert value(outcome.sizes, "foot_w") == pytest.approx(1.0, abs=0.03)
    assert 1.5 < value(outcome.sizes, "high_latch_p_w") < 2.7
    assert outcome.results["cold"]["head_start_ps"] >= 40.0 - 0.3


def test_the_active_set_holds_the_corners_that_decide(sized):
    outcome = sized(evaluations=30)
    assert outcome.active[0] == "cold"
    assert "hot" in outcome.active and "typical" not in outcome.active


def test_every_round_draws_and_the_last_has_settled(sized):
    outcome = sized(evaluations=30, rounds=4)
    assert outcome.rounds[0][1] is None
    assert all(moved is not None for _, moved in outcome.rounds[1:])
    assert max(outcome.rounds[-1][1].values()) <= parasitics.MOVE_LIMIT
    # each whole-grid evaluation ran on the drawing of its own point
    assert all(figures["x_wiring_ff"] == pytest.approx(3.0 + 0.1 * value(outcome.sizes, "input_w"))
               for figures in outcome.results.values())


def test_rounds_go_on_while_the_wiring_moves(monkeypatch, sized):
    drawn = iter(range(100))
    monkeypatch.setattr(or_node, "draw", lambda sizes, folder: parasitics.Parasitics(
        {"or_node": {"x": 3.0 * 1.06 ** next(drawn)}}, {"y1_0": 5.0}, {}))
    outcome = sized(evaluations=12, rounds=3)
    assert len(outcome.rounds) == 4
    assert all(max(moved.values()) == pytest.approx(0.06) for _, moved in outcome.rounds[1:])


def test_a_step_that_cannot_be_drawn_is_halved_back(monkeypatch, sized):
    calls = []

    def sometimes(sizes, folder):
        calls.append(value(sizes, "high_latch_p_w"))
        if len(calls) == 2:
            raise parasitics.UndrawableError("wta_tree cannot be drawn at these sizes: no trunk")
        return toy_draw(sizes, folder)

    monkeypatch.setattr(or_node, "draw", sometimes)
    outcome = sized(evaluations=12, rounds=2)
    # the second drawing failed, the third is the geometric mean of the first and the second point's latch
    assert calls[2] == pytest.approx((calls[0] * calls[1]) ** 0.5, abs=0.01)
    assert len(outcome.rounds) >= 2


def test_a_start_that_cannot_be_drawn_fails(monkeypatch, sized):
    def never(sizes, folder):
        raise parasitics.UndrawableError("wta_tree cannot be drawn at these sizes: no trunk")

    monkeypatch.setattr(or_node, "draw", never)
    with pytest.raises(parasitics.UndrawableError):
        sized(evaluations=12)


def test_the_search_spends_no_more_than_its_count(sized):
    outcome = sized(evaluations=12, rounds=2)
    assert outcome.evaluations <= 2 * 12 + 3


@pytest.mark.parametrize("options", [{"evaluations": 8}, {"rounds": 0}])
def test_a_count_the_optimiser_cannot_keep_is_refused(sized, options):
    with pytest.raises(ValueError, match="at least"):
        sized(**options)


def test_the_same_options_give_the_same_sizes(sized):
    assert sized(evaluations=20).sizes == sized(evaluations=20).sizes


def test_the_best_whole_grid_point_is_returned(sized):
    outcome = sized(evaluations=40)
    names = [corner.name for corner in GRID]
    drawn = toy_draw(outcome.sizes, None)
    graded = [or_node.merit(toy(sizes, GRID, None, drawn), names) for sizes, _ in outcome.history]
    assert or_node.merit(outcome.results, names) <= min(graded) + 1e-6


def test_a_constraint_that_can_be_met_is_not_given_up_for_the_path(monkeypatch, tmp_path, pdk_root):
    def impossible(sizes, chosen, folder, drawn, workers=2, budget=None, seed=1):
        results = toy(sizes, chosen, folder, drawn)
        for name in results:
            results[name]["tree_path_ns"] += 1.0
        return results

    monkeypatch.setattr(or_node, "evaluate", impossible)
    monkeypatch.setattr(or_node, "draw", toy_draw)
    outcome = or_node.size(GRID, tmp_path, evaluations=60, log=lambda line: None)
    assert outcome.path.value > or_node.PATH_BUDGET_NS
    assert min(figures["head_start_ps"] for figures in outcome.results.values()) >= 40.0 - 0.3
