import shutil

import pytest

from thorn_timer import __main__ as command
from thorn_timer import description
from thorn_timer.engine import corners, or_node


def grid_toy(sizes, chosen, folder, workers=2, budget=None, seed=1):
    """The optimiser's stand-in, with every corner of the grid as slow as its supply and temperature make it."""
    results = {}
    for corner in chosen:
        factor = (1.2 / corner.vdd) * (1.5 if corner.process in ("ss", "fs") and corner.temp < 0 else 1.0)
        latch = sizes["MLPA2"]["w"]
        results[corner.name] = {
            "tau_ns": factor / latch, "tau_equation_ns": factor / latch, "one_to_y_ps": 100 * factor,
            "foot_skew_ps": -2.0 * factor * sizes["MFOOT"]["w"], "one_to_ga_ps": 400 * factor,
            "tree_path_ns": factor * (0.5 + 0.25 * latch), "hold_fraction": 1.0, "fight_fraction": 0.01,
        }
    return results


@pytest.fixture
def description_copy(monkeypatch, tmp_path, pdk_root):
    copy = tmp_path / "or_node.toml"
    shutil.copy(or_node.DESCRIPTION, copy)
    monkeypatch.setattr(or_node, "DESCRIPTION", copy)
    monkeypatch.setattr(or_node, "evaluate", grid_toy)
    return copy


def test_a_typical_sizing_reports_every_corner_and_leaves_the_description(description_copy, tmp_path, capsys):
    before = description_copy.read_text()
    report = tmp_path / "report.md"
    argv = ["size", "or_node", "--corners", "tt", "--evaluations", "20", "--no-write", "--report", str(report),
            "--folder", str(tmp_path / "runs")]
    assert command.main(argv) == 0
    text = report.read_text()
    assert text.startswith(f"Written by `thorn-timer {' '.join(argv)}`")
    assert "active corners tt_1v2_27" in text
    assert all(text.count(f"\n| {corner.name} |") == 1 for corner in corners.grid())
    assert description_copy.read_text() == before
    assert "worst tau" in capsys.readouterr().out


def test_the_chosen_sizes_are_written_into_the_description(description_copy, tmp_path):
    assert command.main(["size", "or_node", "--corners", "ss_1v0_m40,tt", "--evaluations", "20",
                         "--folder", str(tmp_path / "runs")]) == 0
    cell = {instance.name: instance.device for instance in description.load(description_copy).instances}
    assert cell["MLPA2"].w == cell["MLPB2"].w != 1.5


@pytest.mark.parametrize("argv, words", [
    (["size", "wta_tree"], "no sizing problem is written for wta_tree"),
    (["size", "or_node", "--corners", "xx_1v0_m40"], "no corner named 'xx_1v0_m40'"),
    (["size", "or_node", "--evaluations", "5"], "at least 12 evaluations"),
])
def test_a_request_the_engine_cannot_serve_fails(description_copy, tmp_path, capsys, argv, words):
    assert command.main(argv + ["--folder", str(tmp_path / "runs")]) == 1
    assert words in capsys.readouterr().err
