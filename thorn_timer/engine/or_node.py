import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import optimize

from thorn_timer import description
from thorn_timer.engine import batch, equations, score
from thorn_timer.engine.score import Limit

ROOT = Path(__file__).resolve().parents[2]
DESCRIPTION = ROOT / "thorn_timer" / "cells" / "or_node.toml"
DECK = Path(__file__).parent / "decks" / "or_node.sp"
GRID_UM = 0.01
GAIN = 0.01              # a round that lowers the whole-grid merit by less than this is the last

# SIZING TARGETS
SKEW_LIMIT_PS = 10.0
PATH_BUDGET_NS = 1.7     # 2 ns latency less 0.3 ns for the winner AND, the encoder and their wiring
HOLD_FRACTION = 0.9      # x may droop by a tenth of vdd in 300 ns
FIGHT_FRACTION = 0.1     # x with an input high and the keeper on stays under a tenth of vdd
FIRST_SKEW_PS = 5.0      # the foot equation aims at half the skew limit
X_STAGE_PS = 41.0        # a to x at ss, -40 C, 1.0 V, hand calculation of the or_node sizing note at 924a391

LIMITS = (
    Limit("foot_skew_ps", max=SKEW_LIMIT_PS, min=-SKEW_LIMIT_PS, scale=SKEW_LIMIT_PS),
    Limit("tree_path_ns", max=PATH_BUDGET_NS, scale=PATH_BUDGET_NS),
    Limit("hold_fraction", min=HOLD_FRACTION, scale=1.0),
    Limit("fight_fraction", max=FIGHT_FRACTION, scale=1.0),
)
RAW = ("vm", "gm_n", "gmbs_n", "gds_n", "gds_input", "gm_p", "gds_p", "fight_x", "c_diff", "tau_ac", "supply",
       "one_to_y", "two_to_y", "one_to_ga", "hold_min")


@dataclass(frozen=True)
class Variable:
    name: str
    devices: tuple
    dimension: str
    low: float
    high: float


VARIABLES = (
    Variable("input_w", ("MA", "MB"), "w", 0.42, 4.0),
    Variable("foot_w", ("MFOOT",), "w", 0.42, 6.0),
    Variable("driver_w", ("MYP",), "w", 0.42, 8.0),
    Variable("latch_p_w", ("MLPA2", "MLPB2"), "w", 0.42, 4.0),
    Variable("latch_n_l", ("MLNA2", "MLNB2"), "l", 0.15, 1.0),
    Variable("nand_w", ("MLNA", "MLNB"), "w", 0.42, 3.0),
    Variable("filter_p_w", ("MFPA", "MFPB"), "w", 0.42, 3.0),
    Variable("filter_n_w", ("MFNA", "MFNB"), "w", 0.42, 2.0),
    Variable("grant_n_w", ("MGAN", "MGBN"), "w", 0.42, 4.0),
    Variable("keeper_l", ("MKEEP",), "l", 0.35, 4.0),
)


def derived(raw):
    """The sizing figures of one corner from what the deck printed there."""
    gm_n = equations.degenerated_gm_s(raw["gm_n"], raw["gds_input"], raw["gmbs_n"])
    tau = equations.latch_tau_s(raw["c_diff"], gm_n, raw["gm_p"], raw["gds_n"] + raw["gds_p"])
    return {
        "tau_ns": raw["tau_ac"] * 1e9,
        "tau_equation_ns": tau * 1e9,
        "one_to_y_ps": raw["one_to_y"] * 1e12,
        "foot_skew_ps": (raw["two_to_y"] - raw["one_to_y"]) * 1e12,
        "one_to_ga_ps": raw["one_to_ga"] * 1e12,
        "tree_path_ns": (3 * raw["one_to_y"] + raw["one_to_ga"]) * 1e9,
        "hold_fraction": raw["hold_min"] / raw["supply"],
        "fight_fraction": raw["fight_x"] / raw["supply"],
    }


def sizes_of(values):
    """{device: {dimension: size}} for the variables' values, on the drawing grid."""
    sizes = {}
    for variable, value in zip(VARIABLES, values):
        snapped = round(min(max(value, variable.low), variable.high) / GRID_UM) * GRID_UM
        for device in variable.devices:
            sizes.setdefault(device, {})[variable.dimension] = round(snapped, 4)
    return sizes


def values_of(cell):
    drawn = {instance.name: instance.device for instance in cell.instances}
    return [getattr(drawn[variable.devices[0]], variable.dimension) for variable in VARIABLES]


def first_sizing(cell):
    """The description's sizes, with the foot from the foot equation for half the skew limit."""
    values = values_of(cell)
    names = [variable.name for variable in VARIABLES]
    ratio = equations.delay_ratio_for_skew(FIRST_SKEW_PS, X_STAGE_PS)
    values[names.index("foot_w")] = equations.foot_width_um(values[names.index("input_w")], ratio)
    return values


def deck(subcircuit, chosen):
    """One deck that runs every corner of chosen, which must share their models."""
    text = DECK.read_text()
    head, found, rest = text.partition("* EACH CORNER\n")
    block, found_end, tail = rest.partition("* END OF EACH CORNER\n")
    if not found or not found_end:
        raise batch.SimulationError(f"{DECK} has no EACH CORNER block")
    models = {corner.models() for corner in chosen}
    if len(models) != 1:
        raise batch.SimulationError("a sizing deck's corners must share their models")
    title, _, netlist_text = head.partition("\n")
    steps = "".join(f"alterparam supply={corner.vdd:g}\nreset\noption temp={corner.temp:g}\n"
                    f"echo \"@corner {corner.name}\"\n{block}" for corner in chosen)
    return f"{title}\n{models.pop()}.include \"{subcircuit}\"\n{netlist_text}{steps}{tail}"


def jobs(subcircuit, grid):
    groups = {}
    for corner in grid:
        groups.setdefault((corner.process, corner.res, corner.cap, corner.vdd), []).append(corner)
    return [batch.Job(f"{process}_{res}_{cap}_{vdd:.1f}".replace(".", "v"), deck(subcircuit, chosen),
                      tuple(corner.name for corner in chosen), RAW)
            for (process, res, cap, vdd), chosen in groups.items()]


def evaluate(sizes, grid, folder, workers=2, budget=None, seed=batch.SEED, raw=False):
    """{corner: sizing figures} of or_node with these sizes over a grid of corners.

    The netlist is the schematic, with the junctions that the layout draws; raw=True returns what the deck
    printed instead of the sizing figures."""
    cell = description.load(DESCRIPTION, sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit = folder / "or_node.spice"
    subcircuit.write_text(description.spice(cell))
    runs = batch.run(jobs(subcircuit, grid), folder, workers, seed, budget)
    merged = {}
    for figures in runs.values():
        merged.update(figures)
    return {name: merged[name] if raw else derived(merged[name]) for name in (corner.name for corner in grid)}


@dataclass
class Outcome:
    sizes: dict
    results: dict
    tau: score.Worst
    constraint: score.Worst
    evaluations: int
    runs: int
    seconds: float
    active: list = field(default_factory=list)
    history: list = field(default_factory=list)


def judge(results, names):
    """The worst simulated tau and the least constraint margin over the corners."""
    return score.greatest(results, "tau_ns", names), score.worst(results, LIMITS, names)


def shortfall(results, names):
    """The margins missed, each limit's least margin at its own worst corner, added up."""
    return sum(max(0.0, -score.worst(results, [limit], names).margin) for limit in LIMITS)


def merit(results, names):
    """What the optimiser lowers: the worst tau in ns, plus 100 ns for each unit of margin missed.

    The shortfalls of the limits are added rather than the largest taken, so a limit that can be met (the foot
    skew) is not given up to match one that cannot (the tree path with the drawn diffusion)."""
    return score.greatest(results, "tau_ns", names).value + 100.0 * shortfall(results, names)


def deciding(results, names):
    """The corners that decide: where tau is greatest and where each limit has its least margin."""
    picks = [score.greatest(results, "tau_ns", names).corner]
    picks += [score.worst(results, [limit], names).corner for limit in LIMITS]
    return list(dict.fromkeys(picks))


def size(grid, folder, workers=2, evaluations=60, rounds=8, seed=batch.SEED, start=None, log=print):
    """Size or_node for the worst corner of the grid.

    Each round evaluates the whole grid, adds the corners that decide there to an active set, and runs COBYLA on
    the active set alone for at most the given number of evaluations, lowering the merit.
    Each round starts COBYLA afresh from the point that the last one reached. The rounds stop once the grid is decided by
    corners already in the set and the last round lowered the merit by less than GAIN. The result is the point
    whose whole-grid evaluation ranks best, so the worst corner of the grid always decides."""
    if evaluations < len(VARIABLES) + 2:
        # COBYLA raises a smaller count to this by itself, which would break the count that was asked for
        raise ValueError(f"a round needs at least {len(VARIABLES) + 2} evaluations, one more than its first simplex")
    if rounds < 1:
        raise ValueError("a sizing needs at least one round")
    began = time.monotonic()
    folder = Path(folder)
    cell = description.load(DESCRIPTION)
    names = [corner.name for corner in grid]
    by_name = {corner.name: corner for corner in grid}
    point = [float(value) for value in (start or first_sizing(cell))]
    most_active = rounds * (1 + len(LIMITS))
    budget = batch.Budget((rounds + 1) * len(jobs(Path("unused.spice"), grid)) + rounds * evaluations * most_active)
    cache, full, active, history = {}, [], [], []

    def key(values):
        return tuple(sorted((device, tuple(sorted(d.items()))) for device, d in sizes_of(values).items()))

    def on_active(values):
        token = (key(values), tuple(active))
        if token not in cache:
            chosen = [by_name[name] for name in active]
            results = evaluate(sizes_of(values), chosen, folder / f"active{len(cache)}", workers, budget, seed)
            cache[token] = merit(results, active)
            history.append((sizes_of(values), cache[token]))
        return cache[token]

    def on_grid(values):
        results = evaluate(sizes_of(values), grid, folder / f"grid{len(full)}", workers, budget, seed)
        tau, constraint = judge(results, names)
        full.append((values, results, tau, constraint, merit(results, names)))
        each = [score.worst(results, [limit], names) for limit in LIMITS]
        log(f"grid evaluation {len(full)}: worst tau {tau.value:.3f} ns at {tau.corner}; "
            + ", ".join(f"{w.figure} {w.value:.4g} at {w.corner} ({w.margin:+.3f})" for w in each))
        return results

    previous = math.inf
    for round_index in range(rounds):
        results = on_grid(point)
        new = [name for name in deciding(results, names) if name not in active]
        if not new and full[-1][4] > previous * (1 - GAIN):
            break
        previous = min(previous, full[-1][4])
        active.extend(new)
        log(f"round {round_index + 1}: active corners {', '.join(active)}")
        logs = numpy.log(point)
        scale = [(math.log(v.low) - l, math.log(v.high) - l) for v, l in zip(VARIABLES, logs)]

        def values_at(offset, logs=logs):
            return [float(value) for value in numpy.exp(logs + offset)]

        def objective(offset):
            return on_active(values_at(offset))

        constraints = [{"type": "ineq", "fun": lambda offset, i=i, low=low: offset[i] - low} for i, (low, _) in enumerate(scale)]
        constraints += [{"type": "ineq", "fun": lambda offset, i=i, high=high: high - offset[i]} for i, (_, high) in enumerate(scale)]
        found = optimize.minimize(objective, numpy.zeros(len(VARIABLES)), method="COBYLA", constraints=constraints,
                                  options={"rhobeg": 0.25, "maxiter": evaluations, "tol": 0.02})
        point = [min(max(value, v.low), v.high) for value, v in zip(values_at(found.x), VARIABLES)]
    else:
        on_grid(point)

    best = min(full, key=lambda entry: entry[4])
    return Outcome(sizes_of(best[0]), best[1], best[2], best[3], len(cache) + len(full), budget.spent,
                   time.monotonic() - began, list(active), history)
