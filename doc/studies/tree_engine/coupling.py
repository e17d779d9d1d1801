import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from thorn_timer import description  # noqa: E402
from thorn_timer.engine import batch, corners, or_node, parasitics  # noqa: E402


def grounded(drawn):
    """The same parasitics with every coupling capacitor moved to ground at both of its nets."""
    return parasitics.Parasitics(drawn.wiring, drawn.tree_wiring(), {})


def tree_figures(netlist, corner, folder):
    jobs = [job for job in or_node.jobs(netlist, [corner]) if job.name.startswith("tree_")]
    figures = batch.run(jobs, folder, workers=1)[jobs[0].name][corner.name]
    return max(figures["latency_a"], figures["latency_b"]) * 1e9, min(figures["head_a"], figures["head_b"]) * 1e12


def main(name="ss_1v0_m40"):
    corner = corners.by_name(corners.grid(), name)
    folder = Path(tempfile.mkdtemp(prefix="coupling-"))
    sizes = or_node.sizes_of(or_node.values_of())
    drawn = or_node.draw(sizes, folder)
    tree = description.load(folder / "cells" / "wta_tree.toml")
    cases = {"coupling kept": drawn, "coupling to ground": grounded(drawn)}
    for label, chosen in cases.items():
        path = folder / f"{label.replace(' ', '_')}.spice"
        path.write_text(parasitics.netlist(tree, chosen))
        latency, head = tree_figures(path, corner, folder / label.replace(" ", "_"))
        print(f"{label}: {latency:.3f} ns, head start {head:.1f} ps")
    latency, head = tree_figures(folder / "drawn" / "wta_tree" / "build" / "extracted" / "wta_tree.spice", corner,
                                 folder / "extracted")
    print(f"extracted tree: {latency:.3f} ns, head start {head:.1f} ps")


if __name__ == "__main__":
    main(*sys.argv[1:])
