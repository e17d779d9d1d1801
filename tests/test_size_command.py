import shutil

import pytest

from thorn_timer import __main__ as command
from thorn_timer import description
from thorn_timer.engine import corners, or_node, parasitics, report


def grid_toy(sizes, chosen, folder, drawn, workers=2, budget=None, seed=1):
    """The optimiser's stand-in, with every corner of the grid as slow as its supply and temperature make it."""
    results = {}
    for corner in chosen:
        factor = (1.2 / corner.vdd) * (1.5 if corner.process in ("ss", "fs") and corner.temp < 0 else 1.0)
        latch = sizes["or_node_high"]["MLPA2"]["w"]
        results[corner.name] = {
            "tree_path_ns": factor * (latch / 2 + 2 / latch), "head_start_ps": 60.0 - 5.0 * factor,
            "wrong": 0.0, "x_skew_ps": 20.0 * factor, "tau_ns": factor / latch, "tau_equation_ns": factor / latch,
            "hold_fraction": 1.0, "fight_fraction": 0.01,
        }
    return results


def draw_toy(sizes, folder):
    wiring = {cell: {net: 3.0 for net in nets} for cell, nets in report.REPORTED.items()}
    return parasitics.Parasitics(wiring, {"y1_0": 5.0}, {})


@pytest.fixture
def description_copy(monkeypatch, tmp_path, pdk_root):
    copies = {}
    for cell, path in or_node.DESCRIPTIONS.items():
        copies[cell] = tmp_path / path.name
        shutil.copy(path, copies[cell])
    monkeypatch.setattr(or_node, "DESCRIPTIONS", copies)
    monkeypatch.setattr(or_node, "evaluate", grid_toy)
    monkeypatch.setattr(or_node, "draw", draw_toy)
    return copies


def test_a_typical_sizing_reports_every_corner_and_leaves_the_descriptions(description_copy, tmp_path, capsys):
    before = {cell: path.read_text() for cell, path in description_copy.items()}
    report_path = tmp_path / "report.md"
    argv = ["size", "or_node", "--corners", "tt", "--evaluations", "20", "--no-write", "--report", str(report_path),
            "--folder", str(tmp_path / "runs")]
    assert command.main(argv) == 0
    text = report_path.read_text()
    assert text.startswith(f"Written by `thorn-timer {' '.join(argv)}`")
    assert "active corners tt_1v2_27" in text
    assert all(text.count(f"\n| {corner.name} |") == 1 for corner in corners.grid())
    assert "| 1 | 3.00 |" in text and "or_node_high.gb" in text and "| first |" in text
    assert {cell: path.read_text() for cell, path in description_copy.items()} == before
    assert "longest leaf to valid" in capsys.readouterr().out


def test_the_chosen_sizes_are_written_into_both_descriptions(description_copy, tmp_path):
    assert command.main(["size", "or_node", "--corners", "ss_1v0_m40,tt", "--evaluations", "20",
                         "--folder", str(tmp_path / "runs")]) == 0
    high = {instance.name: instance.device for instance in description.load(description_copy["or_node_high"]).instances}
    low = {instance.name: instance.device for instance in description.load(description_copy["or_node"]).instances}
    assert high["MLPA2"].w == high["MLPB2"].w != 5.0
    assert high["MFOOT"].w == low["MFOOT"].w and high["MA"].w == low["MA"].w


@pytest.mark.parametrize("argv, words", [
    (["size", "wta_tree"], "no sizing problem is written for wta_tree"),
    (["size", "or_node", "--corners", "xx_1v0_m40"], "no corner named 'xx_1v0_m40'"),
    (["size", "or_node", "--evaluations", "5"], "at least 9 evaluations"),
])
def test_a_request_the_engine_cannot_serve_fails(description_copy, tmp_path, capsys, argv, words):
    assert command.main(argv + ["--folder", str(tmp_path / "runs")]) == 1
    assert words in capsys.readouterr().err
