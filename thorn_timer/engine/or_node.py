import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import optimize

from thorn_timer import description
from thorn_timer.engine import batch, equations, parasitics, score
from thorn_timer.engine.score import Limit

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "thorn_timer" / "cells"
DESCRIPTIONS = {"or_node": CELLS / "or_node.toml", "or_node_high": CELLS / "or_node_high.toml"}
TREE = "wta_tree"
TREE_DECK = Path(__file__).parent / "decks" / "tree_path.sp"
NODE_DECK = Path(__file__).parent / "decks" / "nodes.sp"
HIT_DRIVER = ROOT / "benches" / "hit_driver.sp"
GRID_UM = 0.01
GAIN = 0.01              # a round that lowers the whole-grid merit by less than this may be the last
HALVINGS = 3             # times a step that the block router cannot draw is halved before the rounds stop

# SIZING TARGETS
PATH_BUDGET_NS = 1.7     # leaf to valid at ss, -40 C, 1.0 V: the plan's rule 3
HEAD_START_PS = 40.0     # the floor of the plan's rule 6, which the project's own row holds
HOLD_FRACTION = 0.9      # x may droop by a tenth of vdd in 300 ns
FIGHT_FRACTION = 0.1     # x with an input high and the keeper on stays under a tenth of vdd
FIRST_SKEW_PS = 5.0      # the foot equation aims at half of what one level may take of the head start
X_STAGE_PS = 41.0        # a to x at ss, -40 C, 1.0 V, hand calculation of the or_node sizing note at 924a391

PATH = Limit("tree_path_ns", max=PATH_BUDGET_NS, scale=PATH_BUDGET_NS)
CONSTRAINTS = (
    Limit("head_start_ps", min=HEAD_START_PS, scale=HEAD_START_PS),
    Limit("wrong", max=0.0, scale=1.0),
    Limit("hold_fraction", min=HOLD_FRACTION, scale=1.0),
    Limit("fight_fraction", max=FIGHT_FRACTION, scale=1.0),
)
LIMITS = (PATH, *CONSTRAINTS)
TREE_RAW = ("supply", "latency_a", "latency_b", "head_a", "head_b", "wrong", "one_x1", "one_x2", "one_x3",
            "two_x1", "two_x2", "two_x3", "lead")
NODE_RAW = ("vm", "gm_n", "gmbs_n", "gds_n", "gds_input", "gm_p", "gds_p", "fight_low", "fight_high", "c_diff",
            "tau_ac", "supply", "hold_low", "hold_high")


@dataclass(frozen=True)
class Variable:
    name: str
    cells: tuple
    devices: tuple
    dimension: str
    low: float
    high: float


# The dynamic OR is the same in both node cells. The grants of levels 1 and 3 come straight from the filter of
# or_node_high, those of level 2 from the grant inverters of or_node. The root, or_root, keeps the sizes of the
# decision path study.
BOTH = ("or_node", "or_node_high")
VARIABLES = (
    Variable("input_w", BOTH, ("MA", "MB"), "w", 0.42, 4.0),
    Variable("foot_w", BOTH, ("MFOOT",), "w", 0.42, 6.0),
    Variable("driver_w", BOTH, ("MYP",), "w", 0.84, 8.0),
    Variable("keeper_l", BOTH, ("MKEEP",), "l", 0.35, 4.0),
    Variable("high_latch_p_w", ("or_node_high",), ("MLPA2", "MLPB2"), "w", 0.84, 6.0),
    Variable("high_filter_p_w", ("or_node_high",), ("MFPA", "MFPB"), "w", 0.42, 6.0),
    Variable("grant_n_w", ("or_node",), ("MGAN", "MGBN"), "w", 0.84, 4.0),
)


def derived(tree, node):
    """The sizing figures of one corner from what the two decks printed there."""
    gm_n = equations.degenerated_gm_s(node["gm_n"], node["gds_input"], node["gmbs_n"])
    tau = equations.latch_tau_s(node["c_diff"], gm_n, node["gm_p"], node["gds_n"] + node["gds_p"])
    one = [tree[f"one_x{level}"] for level in (1, 2, 3)]
    two = [tree[f"two_x{level}"] for level in (1, 2, 3)]
    return {
        "tree_path_ns": max(tree["latency_a"], tree["latency_b"]) * 1e9,
        "head_start_ps": min(tree["head_a"], tree["head_b"]) * 1e12,
        "wrong": tree["wrong"],
        "lead_ps": tree["lead"] * 1e12,
        "one_x_ps": sum(one) * 1e12,
        "x_skew_ps": (sum(one) - sum(two)) * 1e12,
        "tau_ns": node["tau_ac"] * 1e9,
        "tau_equation_ns": tau * 1e9,
        "hold_fraction": min(node["hold_low"], node["hold_high"]) / node["supply"],
        "fight_fraction": max(node["fight_low"], node["fight_high"]) / node["supply"],
    }


def sizes_of(values):
    """{cell: {device: {dimension: size}}} for the variables' values, on the drawing grid."""
    sizes = {}
    for variable, value in zip(VARIABLES, values):
        snapped = round(min(max(value, variable.low), variable.high) / GRID_UM) * GRID_UM
        for cell in variable.cells:
            for device in variable.devices:
                sizes.setdefault(cell, {}).setdefault(device, {})[variable.dimension] = round(snapped, 4)
    return sizes


def values_of(cells=None):
    """The variables' values as the descriptions give them, from the first cell that each variable names."""
    cells = cells or {name: description.load(path) for name, path in DESCRIPTIONS.items()}
    drawn = {name: {i.name: i.device for i in cell.instances} for name, cell in cells.items()}
    return [getattr(drawn[v.cells[0]][v.devices[0]], v.dimension) for v in VARIABLES]


def first_sizing():
    """The descriptions' sizes, with the foot from the foot equation for FIRST_SKEW_PS a level."""
    values = values_of()
    names = [variable.name for variable in VARIABLES]
    ratio = equations.delay_ratio_for_skew(FIRST_SKEW_PS, X_STAGE_PS)
    values[names.index("foot_w")] = equations.foot_width_um(values[names.index("input_w")], ratio)
    return values


def deck(template, netlist, chosen):
    """One deck that runs every corner of chosen, which must share their models."""
    text = template.read_text()
    head, found, rest = text.partition("* EACH CORNER\n")
    block, found_end, tail = rest.partition("* END OF EACH CORNER\n")
    if not found or not found_end:
        raise batch.SimulationError(f"{template} has no EACH CORNER block")
    models = {corner.models() for corner in chosen}
    if len(models) != 1:
        raise batch.SimulationError("a sizing deck's corners must share their models")
    title, _, netlist_text = head.partition("\n")
    steps = "".join(f"alterparam supply={corner.vdd:g}\nreset\noption temp={corner.temp:g}\n"
                    f"echo \"@corner {corner.name}\"\n{block}" for corner in chosen)
    includes = f'.include "{netlist}"\n.include "{HIT_DRIVER}"\n'
    return f"{title}\n{models.pop()}{includes}{netlist_text}{steps}{tail}"


def jobs(netlist, grid):
    groups = {}
    for corner in grid:
        groups.setdefault((corner.process, corner.res, corner.cap, corner.vdd), []).append(corner)
    made = []
    for (process, res, cap, vdd), chosen in groups.items():
        stem = f"{process}_{res}_{cap}_{vdd:.1f}".replace(".", "v")
        names = tuple(corner.name for corner in chosen)
        made.append(batch.Job(f"tree_{stem}", deck(TREE_DECK, netlist, chosen), names, TREE_RAW))
        made.append(batch.Job(f"nodes_{stem}", deck(NODE_DECK, netlist, chosen), names, NODE_RAW))
    return made


def netlist(sizes, drawn, folder):
    """Write the tree's netlist at these sizes with the drawn parasitics into folder; its path."""
    folder = Path(folder)
    cells = parasitics.copy_cells(folder / "cells", sizes)
    tree = description.load(cells / f"{TREE}.toml")
    path = folder / f"{TREE}.spice"
    path.write_text(parasitics.netlist(tree, drawn))
    return path


def evaluate(sizes, grid, folder, drawn, workers=2, budget=None, seed=batch.SEED, raw=False):
    """{corner: sizing figures} of the tree with these sizes over a grid of corners.

    The netlist is the schematic with the junctions that the layout draws, the wiring of each cell and the routes
    between them from drawn, the parasitics of a drawing; raw=True returns what the decks printed instead."""
    folder = Path(folder)
    runs = batch.run(jobs(netlist(sizes, drawn, folder), grid), folder, workers, seed, budget)
    tree, node = {}, {}
    for name, figures in runs.items():
        (tree if name.startswith("tree_") else node).update(figures)
    names = [corner.name for corner in grid]
    if raw:
        return {name: {"tree": tree[name], "nodes": node[name]} for name in names}
    return {name: derived(tree[name], node[name]) for name in names}


def draw(sizes, folder):
    """The parasitics of the tree drawn with these sizes."""
    cells = parasitics.copy_cells(Path(folder) / "cells", sizes)
    return parasitics.draw(cells / f"{TREE}.toml", Path(folder) / "drawn")


@dataclass
class Outcome:
    sizes: dict
    results: dict
    path: score.Worst
    constraint: score.Worst
    evaluations: int
    runs: int
    seconds: float
    active: list = field(default_factory=list)
    history: list = field(default_factory=list)
    rounds: list = field(default_factory=list)    # (parasitics, moves from the round before or None) a round


def judge(results, names):
    """The worst path and the least margin of the constraints over the corners."""
    return score.greatest(results, "tree_path_ns", names), score.worst(results, CONSTRAINTS, names)


def shortfall(results, names):
    """The margins missed, each constraint's least margin at its own worst corner, added up."""
    return sum(max(0.0, -score.worst(results, [limit], names).margin) for limit in CONSTRAINTS)


def merit(results, names):
    """What the optimiser lowers: the worst path in ns, plus 100 ns for each unit of a constraint's margin missed.

    The shortfalls are added rather than the largest taken, so a constraint that can be met is not given up to
    match one that cannot."""
    return score.greatest(results, "tree_path_ns", names).value + 100.0 * shortfall(results, names)


def deciding(results, names):
    """The corners that decide: where the path is longest and where each constraint has its least margin."""
    picks = [score.greatest(results, "tree_path_ns", names).corner]
    picks += [score.worst(results, [limit], names).corner for limit in CONSTRAINTS]
    return list(dict.fromkeys(picks))


def size(grid, folder, workers=2, evaluations=40, rounds=6, seed=batch.SEED, start=None, log=print):
    """Size the OR levels of the tree for the worst corner of the grid, on drawn parasitics.

    Each round draws the tree at the round's point and extracts its cells and the tree, evaluates the whole grid
    on those parasitics, adds the corners that decide there to an active set, and runs COBYLA on the active set
    alone for at most the given number of evaluations, lowering the merit. The rounds stop once no net's wiring
    moved by more than 5% from the round before, the grid is decided by corners already in the set and the last
    round lowered the merit by less than GAIN. The result is the point whose whole-grid evaluation ranks best,
    each point evaluated on its own drawing, so the worst corner of the grid always decides."""
    if evaluations < len(VARIABLES) + 2:
        # COBYLA raises a smaller count to this by itself, which would break the count that was asked for
        raise ValueError(f"a round needs at least {len(VARIABLES) + 2} evaluations, one more than its first simplex")
    if rounds < 1:
        raise ValueError("a sizing needs at least one round")
    began = time.monotonic()
    folder = Path(folder)
    names = [corner.name for corner in grid]
    by_name = {corner.name: corner for corner in grid}
    point = [float(value) for value in (start or first_sizing())]
    most_active = len(grid)
    budget = batch.Budget((rounds + 1) * len(jobs(Path("unused.spice"), grid))
                          + rounds * evaluations * 2 * most_active)
    cache, full, active, history, drawings = {}, [], [], [], []

    def key(values):
        return tuple(sorted((cell, device, tuple(sorted(d.items())))
                            for cell, devices in sizes_of(values).items() for device, d in devices.items()))

    def on_active(values, drawn):
        token = (key(values), tuple(active), len(drawings))
        if token not in cache:
            chosen = [by_name[name] for name in active]
            results = evaluate(sizes_of(values), chosen, folder / f"active{len(cache)}", drawn, workers, budget, seed)
            cache[token] = merit(results, active)
            history.append((sizes_of(values), cache[token]))
        return cache[token]

    def on_grid(values):
        place = folder / f"round{len(full)}"
        drawn = draw(sizes_of(values), place)
        moved = parasitics.moves(drawings[-1][0].flat(), drawn.flat()) if drawings else None
        drawings.append((drawn, moved))
        results = evaluate(sizes_of(values), grid, place / "grid", drawn, workers, budget, seed)
        path, constraint = judge(results, names)
        full.append((values, results, path, constraint, merit(results, names)))
        each = [score.worst(results, [limit], names) for limit in LIMITS]
        most = f", wiring moved at most {max(moved.values()):.1%}" if moved else ""
        log(f"grid evaluation {len(full)}{most}: "
            + ", ".join(f"{w.figure} {w.value:.4g} at {w.corner} ({w.margin:+.3f})" for w in each))
        return results, drawn, moved

    def drawable(values, round_index):
        """The grid's results at values, or, where the tree cannot be drawn there, at the point halfway back to the
        last drawn one, up to HALVINGS times; None where no such point draws."""
        for _ in range(HALVINGS + 1):
            try:
                return values, on_grid(values)
            except parasitics.UndrawableError as error:
                if not full:
                    raise
                log(f"round {round_index + 1}: {error}; the step from the last drawn point is halved")
                values = [math.sqrt(old * new) for old, new in zip(full[-1][0], values)]
        log(f"round {round_index + 1}: no point of the step draws, so the rounds stop at the last drawn point")
        return values, None

    previous = math.inf
    for round_index in range(rounds):
        point, drawn_grid = drawable(point, round_index)
        if drawn_grid is None:
            break
        results, drawn, moved = drawn_grid
        new = [name for name in deciding(results, names) if name not in active]
        if moved is not None and parasitics.settled(*[d[0].flat() for d in drawings[-2:]]) and not new \
                and full[-1][4] > previous * (1 - GAIN):
            break
        previous = min(previous, full[-1][4])
        active.extend(new)
        log(f"round {round_index + 1}: active corners {', '.join(active)}")
        logs = numpy.log(point)
        scale = [(math.log(v.low) - l, math.log(v.high) - l) for v, l in zip(VARIABLES, logs)]

        def values_at(offset, logs=logs):
            return [float(value) for value in numpy.exp(logs + offset)]

        def objective(offset, drawn=drawn):
            return on_active(values_at(offset), drawn)

        constraints = [{"type": "ineq", "fun": lambda offset, i=i, low=low: offset[i] - low} for i, (low, _) in enumerate(scale)]
        constraints += [{"type": "ineq", "fun": lambda offset, i=i, high=high: high - offset[i]} for i, (_, high) in enumerate(scale)]
        found = optimize.minimize(objective, numpy.zeros(len(VARIABLES)), method="COBYLA", constraints=constraints,
                                  options={"rhobeg": 0.25, "maxiter": evaluations, "tol": 0.02})
        point = [min(max(value, v.low), v.high) for value, v in zip(values_at(found.x), VARIABLES)]
    else:
        drawable(point, rounds)

    best = min(full, key=lambda entry: entry[4])
    return Outcome(sizes_of(best[0]), best[1], best[2], best[3], len(cache) + len(full), budget.spent,
                   time.monotonic() - began, list(active), history, drawings)


def foot_head_start_ps(foot_w, input_w, lead_ps, stage_ps=X_STAGE_PS, levels=3):
    """The head start that the foot equation leaves at the root: the lead at the leaves less the skew of each OR
    level, a level's pull-down with one input against two over the hand-calculated a-to-x delay."""
    ratio = equations.foot_delay_ratio(foot_w, input_w)
    return lead_ps - levels * stage_ps * (1 - 1 / ratio)
