import subprocess
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

# The generator of the tree bench was removed after commit 0558b35, when the bench became a hand-written deck
# that holds its arrivals 6 ns in its latency run. The study ran on that generator, so it is taken from git.
COMMIT = "0558b35"
tree = types.ModuleType("tree_bench")
tree.__file__ = str(ROOT / "benches" / "tree.py")
exec(subprocess.run(["git", "show", f"{COMMIT}:benches/tree.py"], cwd=ROOT, check=True, capture_output=True,
                    text=True).stdout, tree.__dict__)

# The tree bench with the arrivals held 6 ns, so a latency past the 2 ns window is still measured
tree.HELD_NS = 6.0
tree.CHECK_NS = 5.0
target = ROOT / "build" / "studies" / "critical_path" / "tree_long.sp"
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(tree.text().replace("* Written by `python3 benches/tree.py` from benches/tree.py; edit that, not this deck.",
                                      f"* Written by doc/studies/critical_path/long_bench.py from benches/tree.py at {COMMIT}, arrivals held 6 ns."))
print(f"wrote {target}")
