import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from tree_runs import tree_bench  # noqa: E402

HERE = Path(__file__).parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def run(patch):
    folder = Path(tempfile.mkdtemp(prefix=f"fault_{patch.stem}_"))
    shutil.copytree(ROOT / "thorn_timer" / "cells", folder / "thorn_timer" / "cells")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return patch.stem, tree_bench(folder / "thorn_timer" / "cells" / "wta_tree.toml", "tt", folder)


if __name__ == "__main__":
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(run, PATCHES))
    lines = ["| fault | tree.latency_ns | tree.resolution_ps |", "| --- | --- | --- |"]
    lines += [f"| {name} | {figures['latency_ns']:.3f} | {figures['resolution_ps']:g} |" for name, figures in results.items()]
    table = "\n".join(lines) + "\n"
    (HERE / "faults.md").write_text(
        f"Written by `.venv/bin/python doc/studies/wta_tree/faults.py {workers}`: the tree bench at tt on the schematic of "
        "wta_tree, no diffusion and no wiring, with each patch of tests/faults applied.\n\n" + table)
    print(table)
