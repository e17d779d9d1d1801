import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from thorn_timer import description  # noqa: E402
from thorn_timer.engine import parasitics  # noqa: E402

LIMIT = parasitics.MOVE_LIMIT


def drawing(round_folder):
    """The tree and the parasitics that a round of `thorn-timer size` drew, from the extractions it kept."""
    tree = description.load(round_folder / "cells" / "wta_tree.toml")
    return tree, parasitics.read(tree, round_folder / "drawn")


def main(folder):
    rounds = sorted((Path(folder) / "search").glob("round*"), key=lambda path: int(path.name[5:]))
    if len(rounds) < 2:
        raise SystemExit(f"{folder}: fewer than two rounds to compare")
    before = None
    for place in rounds:
        tree, drawn = drawing(place)
        if before is not None:
            moved = parasitics.moves(before.flat(), drawn.flat())
            inner = {f"{cell.name}.{net}" for cell in description.children(tree) for net in parasitics.inner_nets(cell)}
            groups = {"tree nets": {k: v for k, v in moved.items() if k.startswith("tree.")},
                      "inner nets of the cells": {k: v for k, v in moved.items() if k in inner},
                      "ports of the cells drawn alone": {k: v for k, v in moved.items()
                                                         if not k.startswith("tree.") and k not in inner}}
            for label, group in groups.items():
                most = max(group, key=group.get)
                over = sum(value > LIMIT for value in group.values())
                print(f"{place.name}, {label}: {over} of {len(group)} moved more than {LIMIT:.0%}, "
                      f"at most {group[most]:.1%} ({most})")
        before = drawn


if __name__ == "__main__":
    main(*sys.argv[1:])
