import argparse
import csv
import json
import math
import sys

import measure
import tree

CORNER = "ss_1v0_m40"
STOP = 6e-9
HEAD_STOP = 4.5e-9
FLOOR = 40.0
BUDGET = 80
LEAST_W, MOST_W = 0.42, 8.0
LATCHES = ("or_node", "or_nand", "or_root")

GROUPS = {
    "or_input": [("or_node", "MA"), ("or_node", "MB")],
    "foot": [("or_node", "MFOOT"), ("or_nand", "MNH")],
    "or_inverter": [("or_node", "MYP")],
    "nand_pullup": [("or_nand", "MNPA"), ("or_nand", "MNPB")],
    "nand_pulldown": [("or_nand", "MNNA"), ("or_nand", "MNNB")],
    "latch_input": [(cell, device) for cell in LATCHES for device in ("MLNA", "MLNB")],
    "latch_series": [(cell, device) for cell in LATCHES for device in ("MLNA2", "MLNB2")],
    "latch_cross": [(cell, device) for cell in LATCHES for device in ("MLPA2", "MLPB2")],
    "filter": [(cell, device) for cell in LATCHES for device in ("MFPA", "MFPB")],
    "grant": [(cell, device) for cell in LATCHES for device in ("MGAN", "MGBN")],
    "oai22_pullup": [("oai22", device) for device in ("MPA1", "MPA2", "MPB1", "MPB2")],
    "inv_pulldown": [("inv", "MN")],
    "nand2_pullup": [("nand2", "MPA"), ("nand2", "MPB")],
    "nor_pullup": [("nor2", "MPA"), ("nor2", "MPB"), ("nor3", "MPA"), ("nor3", "MPB"), ("nor3", "MPC")],
}
# groups whose devices sit on the OR levels or load them, and so move the head start
OR_GROUPS = {"or_input", "foot", "or_inverter", "nand_pullup", "nand_pulldown", "latch_input"}
PASSES = ((0.5, 2.0), (0.7, 1.4))

# node: the nodes it waits for when leaf 15 alone fires, in the alternating form
WAITS = {
    "valid": ["xtree.gbn4_0", "xtree.nv3_1"],
    "win15": ["xtree.gbn4_0", "xtree.n123_15"],
    "addr0": ["xtree.gbn4_0", "xtree.na0_3_1"],
    "addr1": ["xtree.gbn4_0", "xtree.na1_3_1"],
    "addr2": ["xtree.gbn4_0", "xtree.na2_3_1"],
    "addr3": ["xtree.gbn4_0", "xtree.nv3_1"],
    "xtree.n123_15": ["xtree.p123_15"],
    "xtree.p123_15": ["xtree.gbn3_1", "xtree.gbn2_3", "xtree.gbn1_7"],
    "xtree.gbn4_0": ["xtree.xn4_0.g2"],
    "xtree.xn4_0.g2": ["xtree.xn4_0.o2"],
    "xtree.xn4_0.o2": ["xtree.y3_1"],
    "xtree.nv3_1": ["xtree.v3_1"],
    "xtree.v3_1": ["xtree.gbn3_1", "xtree.nv2_3"],
    "xtree.gbn3_1": ["xtree.xn3_1.g2"],
    "xtree.xn3_1.g2": ["xtree.xn3_1.o2"],
    "xtree.xn3_1.o2": ["xtree.y2_3"],
    "xtree.nv2_3": ["xtree.v2_3"],
    "xtree.v2_3": ["xtree.gbn2_3", "xtree.nv1_7"],
    "xtree.gbn2_3": ["xtree.xn2_3.g2"],
    "xtree.xn2_3.g2": ["xtree.xn2_3.o2"],
    "xtree.xn2_3.o2": ["xtree.y1_7"],
    "xtree.nv1_7": ["xtree.v1_7"],
    "xtree.v1_7": ["xtree.gbn1_7"],
    "xtree.gbn1_7": ["xtree.xn1_7.g2"],
    "xtree.xn1_7.g2": ["xtree.xn1_7.o2"],
    "xtree.xn1_7.o2": ["hit15"],
    "xtree.y3_1": ["xtree.n3_1_x"],
    "xtree.n3_1_x": ["xtree.y2_3"],
    "xtree.y2_3": ["xtree.x1_7"],
    "xtree.y1_7": ["xtree.x1_7"],
    "xtree.x1_7": ["hit15"],
}
OUTPUTS = ["valid", "win15", "addr0", "addr1", "addr2", "addr3"]


DYNAMIC_WAITS = {
    "xtree.y2_3": ["xtree.n2_3_x"],
    "xtree.n2_3_x": ["xtree.y1_7"],
    "xtree.y1_7": ["xtree.n1_7_x"],
    "xtree.n1_7_x": ["hit15"],
}


def waits(form):
    if form == "alternating":
        return WAITS
    return {node: inputs for node, inputs in WAITS.items() if node != "xtree.x1_7"} | DYNAMIC_WAITS


def probes(form):
    found = waits(form)
    return sorted(set(found) | {node for nodes in found.values() for node in nodes})


def shown(value):
    return "none" if value is None else f"{value:.0f}"


def rank(last, head):
    """Order of points: those that keep the floor by delay, then the others by head start."""
    if head is not None and head >= FLOOR:
        return (0, last)
    return (1, math.inf if head is None else -head)


class Search:
    def __init__(self, form, foot):
        self.form = form
        self.texts = tree.cells()
        used = {"or_node", "or_root", "inv", "nand2", "nor2", "nor3", "oai22"} | ({"or_nand"} if form == "alternating" else set())
        self.groups = {group: members for group, members in GROUPS.items()
                       if {cell for cell, _ in members} & used}
        self.drawn = {(cell, device): tree.drawn(self.texts, cell, device) for members in self.groups.values()
                      for cell, device in members}
        self.start = {group: 1.0 for group in self.groups} | {"foot": foot / self.drawn[("or_node", "MFOOT")]}
        self.runs = 0
        self.points = []

    def sizes(self, factors):
        found = {}
        for group, members in self.groups.items():
            for cell, device in members:
                width = min(MOST_W, max(LEAST_W, factors[group] * self.drawn[(cell, device)]))
                found.setdefault(cell, {})[device] = width
        return found

    def allowed(self, factors):
        """False where a factor would push every device of its group past a width limit."""
        for group, members in self.groups.items():
            widths = [factors[group] * self.drawn[member] for member in members]
            if min(widths) > MOST_W * 1.001 or max(widths) < LEAST_W * 0.999:
                return False
        return True

    def folder(self):
        self.runs += 1
        return tree.OUTPUT / "path_search" / self.form / f"run{self.runs:03d}"

    def evaluate(self, candidates, note, heads):
        """[(last output - hit15, least head start or None, crossings)] of each candidate, three runs at a time.
        The head start is run only where heads is set."""
        jobs = []
        for factors in candidates:
            sizes = self.sizes(factors)
            jobs.append((self.folder(), self.form, sizes, CORNER, [15], [], probes(self.form), STOP))
            if heads:
                for early, late, _, _ in measure.PATTERNS.values():
                    jobs.append((self.folder(), self.form, sizes, CORNER, early, late,
                                 ["xtree.y3_0", "xtree.y3_1"], HEAD_STOP))
        done = iter(tree.many(jobs))
        results = []
        for factors in candidates:
            found = next(done)
            outputs = [found[name] for name in OUTPUTS]
            last = math.inf if None in outputs else max(outputs) - found["hit15"]
            least = None
            if heads:
                patterns = {pattern: measure.head_start(next(done), pattern) for pattern in measure.PATTERNS}
                least = measure.least(patterns.values())
                self.record(factors, note, last, found, patterns)
            else:
                self.record(factors, note, last, found, {})
            results.append((last, least, found))
        return results

    def record(self, factors, note, last, found, patterns):
        row = {"run": self.runs, "note": note, "last_output_ps": last,
               "head_s4a_ps": patterns.get("s4a"), "head_s4b_ps": patterns.get("s4b"),
               **{group: round(value, 4) for group, value in factors.items()},
               **{name: found.get(name) for name in ["hit15", "xtree.y3_1", "xtree.gbn4_0", "xtree.nv3_1"] + OUTPUTS}}
        self.points.append(row)

    def step(self, current, score, group, steps):
        candidates = [current | {group: current[group] * factor} for factor in steps]
        candidates = [factors for factors in candidates if self.allowed(factors)]
        heads = group in OR_GROUPS
        cost = len(candidates) * (3 if heads else 1)
        if not candidates or self.runs + cost > BUDGET - 3:
            return None
        results = self.evaluate(candidates, group, heads)
        best = None
        for factors, (last, least, found) in zip(candidates, results):
            if heads:
                better = rank(last, least) < rank(score[0] - 3, score[1])
            else:
                least, better = score[1], last < score[0] - 3
            if better and (best is None or rank(last, least) < rank(*best[1][:2])):
                best = (factors, (last, least, found))
        return best or False

    def search(self):
        current = dict(self.start)
        (last, head, crossings), = self.evaluate([current], "start", True)
        score = (last, head)
        print(f"{self.form} start: {last:.0f} ps, head start {shown(head)} ps", flush=True)
        order = [group for group in self.groups if group in OR_GROUPS] + [group for group in self.groups if group not in OR_GROUPS]
        checked = True
        for index, steps in enumerate(PASSES):
            for group in (order if index == 0 else order[::-1]):
                found = self.step(current, score, group, steps)
                if found is None:
                    continue
                if found:
                    current, (last, head, crossings) = found[0], found[1]
                    score = (last, head)
                    checked = group in OR_GROUPS
                    print(f"{group} -> {current[group]:.3f}: {last:.0f} ps, head start {shown(head)} ps "
                          f"({self.runs} runs)", flush=True)
        if not checked:
            (last, head, crossings), = self.evaluate([current], "final", True)
        return current, last, crossings, head


def chain(crossings, form, end="valid"):
    """The critical chain into end: each node with its crossing, walking back through the latest input."""
    nodes = [end]
    inputs = waits(form)
    while nodes[-1] in inputs:
        known = [node for node in inputs[nodes[-1]] if crossings.get(node) is not None]
        if not known:
            break
        nodes.append(max(known, key=crossings.get))
    return [(node, crossings[node]) for node in reversed(nodes)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=tree.FORMS, default="alternating")
    parser.add_argument("--foot", type=float, default=1.74, help="or_node foot in um at the start")
    args = parser.parse_args(argv)
    search = Search(args.form, args.foot)
    factors, best, crossings, head = search.search()
    table = tree.OUTPUT / f"path_search_{args.form}.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(search.points[0]))
        writer.writeheader()
        writer.writerows(search.points)
    sizes = search.sizes(factors)
    (tree.OUTPUT / f"path_search_{args.form}.json").write_text(json.dumps(
        {"factors": factors, "sizes": sizes, "last_output_ps": best, "head_start_ps": head, "crossings": crossings},
        indent=1))
    print(f"\nbest: last output {best:.0f} ps after hit15, head start {shown(head)} ps, {search.runs} runs")
    print("\n| group | factor | widths (um) |\n|---|---|---|")
    for group, members in search.groups.items():
        widths = ", ".join(f"{cell}.{device} {sizes[cell][device]:.2f}" for cell, device in members)
        print(f"| {group} | {factors[group]:.3f} | {widths} |")
    for end in ("valid", "win15"):
        print(f"\n{end}\n\n| node | crossing (ps) | stage (ps) |\n|---|---|---|")
        previous = None
        for node, at in chain(crossings, args.form, end):
            print(f"| {node} | {at:.0f} | {'' if previous is None else f'{at - previous:.0f}'} |")
            previous = at
    print("\n| output | crossing (ps) | after hit15 (ps) |\n|---|---|---|")
    for name in OUTPUTS:
        print(f"| {name} | {crossings[name]:.0f} | {crossings[name] - crossings['hit15']:.0f} |")
    print(f"\nwrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
