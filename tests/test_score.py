import math

import pytest

from thorn_timer.engine import score
from thorn_timer.engine.score import Limit, ScoreError

LIMITS = (Limit("skew_ps", max=10, min=-10, scale=10), Limit("hold", min=0.9))
CORNERS = ["tt", "ss", "ff"]


def results(**changes):
    table = {corner: {"skew_ps": 2.0, "hold": 0.95} for corner in CORNERS}
    for corner, figures in changes.items():
        table[corner] = {**table[corner], **figures}
    return table


def test_the_least_margin_wins_whatever_the_dict_order():
    # ss skew 7 ps leaves 0.3, ff hold 0.93 leaves 0.03
    table = results(ss={"skew_ps": 7.0}, ff={"hold": 0.93})
    expected = score.Worst("ff", "hold", 0.93, pytest.approx(0.03))
    assert score.worst(table, LIMITS, CORNERS) == expected
    assert score.worst(dict(reversed(table.items())), LIMITS, CORNERS) == expected
    table = results(ss={"hold": 0.93}, ff={"skew_ps": 7.0})
    assert score.worst(dict(reversed(table.items())), LIMITS, CORNERS).corner == "ss"


def test_a_tie_keeps_the_first_corner_given():
    # ss and ff both leave 0.2 of the skew limit, every hold leaves 0.3
    table = results(tt={"hold": 1.2}, ss={"skew_ps": -8.0, "hold": 1.2}, ff={"skew_ps": 8.0, "hold": 1.2})
    assert score.worst(table, LIMITS, CORNERS).corner == "ss"
    assert score.worst(table, LIMITS, ["tt", "ff", "ss"]).corner == "ff"


def test_missing_or_extra_results_raise():
    table = results()
    del table["ss"]
    with pytest.raises(ScoreError, match="no results for the corners ss"):
        score.worst(table, LIMITS, CORNERS)
    with pytest.raises(ScoreError, match="outside the grid: sf"):
        score.worst({**results(), "sf": {"skew_ps": 0.0, "hold": 1.0}}, LIMITS, CORNERS)
    with pytest.raises(ScoreError, match="nothing to score"):
        score.worst(results(), (), CORNERS)


def test_a_missing_figure_raises():
    table = results()
    del table["ff"]["hold"]
    with pytest.raises(ScoreError, match="corner ff has no figure hold"):
        score.worst(table, LIMITS, CORNERS)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.95", None, True])
def test_a_value_that_is_not_a_number_raises(value):
    with pytest.raises(ScoreError, match="not a number"):
        score.worst(results(ss={"hold": value}), LIMITS, CORNERS)


def test_margins_either_side_of_a_limit():
    skew = Limit("skew_ps", max=10, min=-10, scale=10)
    assert skew.margin(10.001) == pytest.approx(-1e-4) and skew.margin(9.999) == pytest.approx(1e-4)
    assert skew.margin(-10.001) == pytest.approx(-1e-4) and skew.margin(-9.999) == pytest.approx(1e-4)
    assert skew.margin(10) == 0
    hold = Limit("hold", min=0.9)
    assert hold.margin(0.899) == pytest.approx(-0.001) and hold.margin(0.901) == pytest.approx(0.001)
    with pytest.raises(ScoreError, match="has no limit"):
        Limit("free").margin(1.0)


def test_a_failing_corner_is_the_worst():
    worst = score.worst(results(ff={"skew_ps": 10.5}), LIMITS, CORNERS)
    assert (worst.corner, worst.figure, worst.margin) == ("ff", "skew_ps", pytest.approx(-0.05))


def test_greatest_picks_the_largest_figure_in_either_order():
    table = {"tt": {"tau_ns": 1.1}, "ss": {"tau_ns": 1.9}, "ff": {"tau_ns": 0.7}}
    for order in (CORNERS, CORNERS[::-1]):
        found = score.greatest(table, "tau_ns", order)
        assert (found.corner, found.value) == ("ss", 1.9)
    found = score.greatest(dict(reversed(table.items())), "tau_ns", CORNERS)
    assert (found.corner, found.value) == ("ss", 1.9)
    tie = {"tt": {"tau_ns": 1.9}, "ss": {"tau_ns": 1.9}, "ff": {"tau_ns": 0.7}}
    assert score.greatest(tie, "tau_ns", CORNERS).corner == "tt"


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_a_limit_without_a_positive_scale_is_refused(scale):
    with pytest.raises(ScoreError):
        score.worst(results(), (Limit("hold", min=0.9, scale=scale),), CORNERS)
