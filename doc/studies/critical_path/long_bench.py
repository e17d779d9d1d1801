import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

import tree  # noqa: E402

# The tree bench with the arrivals held 6 ns, so a latency past the 2 ns window is still measured
tree.HELD_NS = 6.0
tree.CHECK_NS = 5.0
target = ROOT / "build" / "studies" / "critical_path" / "tree_long.sp"
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(tree.text().replace("* Written by `python3 benches/tree.py` from benches/tree.py; edit that, not this deck.",
                                      "* Written by doc/studies/critical_path/long_bench.py from benches/tree.py, arrivals held 6 ns."))
print(f"wrote {target}")
