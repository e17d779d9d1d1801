import pytest

from thorn_timer.engine import batch
from thorn_timer.engine.batch import Budget, BudgetError, Job
from thorn_timer.ngspice import SimulationError
from conftest import CASES

OUTPUTS = CASES / "batch"

RC = (CASES / "decks" / "rc_step.sp").read_text()

DRAW = """* one agauss draw
.param r=agauss(0,1,1)
v1 a 0 dc {r}
r1 a 0 1k
.control
set num_threads=1
echo "@corner a"
op
let value = v(a)
echo "value = $&value"
.endc
.end
"""


def rc_job(name, resistance):
    return Job(name, RC.replace("10k", resistance).replace("@corner rc", f"@corner {name}"), (name,), ("tau_ps",))


# SPLITTING THE OUTPUT

def test_two_corners_parse_in_order():
    results = batch.split((OUTPUTS / "two_corners.txt").read_text(), ("a", "b"), ("tau_ps",))
    assert list(results) == ["a", "b"]
    assert results["a"] == {"t63": pytest.approx(2.000439e-9), "tau_ps": pytest.approx(999.439)}
    assert results["b"] == {"t63": pytest.approx(3.000383e-9), "tau_ps": pytest.approx(1999.38)}


@pytest.mark.parametrize("file, words", [
    ("missing_mark.txt", r"marked corners \['a'\], expected \['a', 'b'\]"),
    ("wrong_order.txt", r"marked corners \['b', 'a'\]"),
    ("lacks_figure.txt", "corner b: ngspice printed no figure for tau_ps"),
    ("error_line.txt", "Error: no such vector"),
    ("failed_measure.txt", "Error: measure  t63"),
])
def test_bad_output_raises(file, words):
    with pytest.raises(SimulationError, match=words):
        batch.split((OUTPUTS / file).read_text(), ("a", "b"), ("tau_ps",))


def test_the_failed_line_of_a_measure_raises_without_its_error_line():
    with pytest.raises(SimulationError):
        batch.split((OUTPUTS / "failed_measure_stdout.txt").read_text(), ("a", "b"), ("tau_ps",))


def test_a_seed_goes_right_after_the_title():
    assert batch.seeded("* title\nr1 a 0 1k\n.end\n", 7) == "* title\n.option seed=7\nr1 a 0 1k\n.end\n"
    with pytest.raises(SimulationError, match="title line"):
        batch.seeded("* title only", 7)


# BUDGET

def test_a_budget_counts_runs():
    budget = Budget(3)
    budget.spend(2)
    budget.spend(1)
    assert budget.spent == 3
    with pytest.raises(BudgetError, match="budget of 3 ngspice runs is spent"):
        budget.spend(1)
    with pytest.raises(BudgetError):
        Budget(3).spend(4)
    with pytest.raises(ValueError, match="at least one run"):
        Budget(0)


def test_a_batch_past_its_budget_does_not_run(tmp_path):
    with pytest.raises(BudgetError):
        batch.run([rc_job("a", "10k"), rc_job("b", "20k")], tmp_path / "runs", budget=Budget(1))
    assert not (tmp_path / "runs").exists()


# RUNNING

def test_two_jobs_run_on_two_workers(tmp_path):
    budget = Budget(2)
    results = batch.run([rc_job("a", "10k"), rc_job("b", "20k")], tmp_path, workers=2, budget=budget)
    assert results["a"]["a"]["tau_ps"] == pytest.approx(1000, rel=0.02)
    assert results["b"]["b"]["tau_ps"] == pytest.approx(2000, rel=0.02)
    assert budget.spent == 2
    decks = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.sp"))
    assert sorted(path.parent.name for path in decks) == ["worker0", "worker1"]
    assert sorted(path.name for path in decks) == ["a.sp", "b.sp"]
    for deck in decks:
        assert (tmp_path / deck).with_suffix(".log").is_file()
        assert (tmp_path / deck).read_text().splitlines()[1] == f".option seed={batch.SEED}"


def test_two_jobs_with_one_name_raise(tmp_path):
    with pytest.raises(SimulationError, match="share a name"):
        batch.run([rc_job("a", "10k"), rc_job("a", "20k")], tmp_path)


def test_a_seed_fixes_the_random_draw(tmp_path):
    def draw(seed, folder):
        return batch.run([Job("draw", DRAW, ("a",), ("value",))], tmp_path / folder, seed=seed)["draw"]["a"]["value"]

    first = draw(7, "first")
    assert draw(7, "again") == first
    assert draw(8, "other") != first
