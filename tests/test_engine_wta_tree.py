import pytest

from thorn_timer.engine import batch, or_node, wta_tree

# The plan's rule 3 asks the engine's path to predict the extracted tree. Here the engine's netlist (schematic,
# drawn junctions, each cell's own extracted wiring, the tree's nets from the tree's extraction) is set against the
# extracted tree itself, in the same deck, at the corners the engine's prediction is held to.


@pytest.fixture(scope="module")
def on_extracted(engine_tree, tmp_path_factory):
    chosen = engine_tree.corners[:2]
    jobs = [job for job in or_node.jobs(engine_tree.extracted, chosen) if job.name.startswith("tree_")]
    runs = batch.run(jobs, tmp_path_factory.mktemp("extracted"), workers=2)
    merged = {}
    for figures in runs.values():
        merged.update(figures)
    return merged


@pytest.mark.parametrize("name", ["tt_1v2_27", "ss_1v0_m40"])
def test_the_prediction_holds_against_the_extracted_tree(engine_tree, on_extracted, name):
    corner = next(corner for corner in engine_tree.corners if corner.name == name)
    predicted = wta_tree.predict([corner], engine_tree.folder / "predict", sizes=engine_tree.sizes,
                                 drawn=engine_tree.drawn)[name]
    extracted = on_extracted[name]
    latency = max(extracted["latency_a"], extracted["latency_b"]) * 1e9
    head_start = min(extracted["head_a"], extracted["head_b"]) * 1e12
    print(f"{name}: latency predicted {predicted.latency_ns:.3f} ns, extracted {latency:.3f} ns; "
          f"head start predicted {predicted.head_start_ps:.1f} ps, extracted {head_start:.1f} ps")
    assert predicted.latency_ns == pytest.approx(latency, rel=0.10)
    assert predicted.head_start_ps == pytest.approx(head_start, abs=10.0)
