import json
import sys

import tree

NODES = ["hit15", "xtree.y1_7", "xtree.y2_3", "xtree.y3_1", "xtree.xn4_0.o2", "xtree.xn4_0.g2", "xtree.gbn4_0",
         "xtree.xn3_1.o2", "xtree.xn3_1.g2", "xtree.gbn3_1", "xtree.v3_1", "xtree.nv3_1", "valid", "win15",
         "addr0", "addr1", "addr2", "addr3"]


def main(argv):
    for form in argv or tree.FORMS:
        path = tree.OUTPUT / f"path_search_{form}.json"
        if not path.is_file():
            continue
        found = json.loads(path.read_text())["crossings"]
        print(f"\n{form}\n\n| node | crossing (ps) | after hit15 (ps) |\n|---|---|---|")
        for node in NODES:
            if found.get(node) is not None:
                print(f"| {node.removeprefix('xtree.')} | {found[node]:.0f} | {found[node] - found['hit15']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
