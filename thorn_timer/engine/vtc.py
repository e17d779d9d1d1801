import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from thorn_timer import description, extracted, ngspice, views
from thorn_timer.engine import batch, equations, parasitics
from thorn_timer.layout import blocks

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "thorn_timer" / "cells"
BENCH = ROOT / "benches" / "vtc.sp"
POINT_DECK = Path(__file__).parent / "decks" / "vtc_point.sp"
GRID_UM = 0.01

# SEARCH CYCLE, AS THE BENCH DRIVES IT
AUTOZERO_S = 100e-9
RESET_END_S = 22e-9
REFERENCE_A = 2e-6           # the bench's ibias into a 2/2 pMOS diode
REFERENCE_W_UM = 2.0
REFERENCE_L_UM = 2.0

# TARGETS OF THE FIRST SIZING
NOISE_V = 0.5e-3             # sampled noise line of the error budget, a pair at 3 sigma
NOISE_SIGMAS = 3.0
SETTLED_V = 1e-4
LAG_S = 0.4e-9               # 1 kohm on 400 fF, where the plan puts S_ramp's lag
BOOST_FRACTION = 0.9
COUPLING_RATIO = 0.85
SPAN_TOP_V = 0.9
AZ1_GATE_V = -0.32           # g1 while kicked, ss_1v0_m40, extracted hand design (doc/studies/vtc_sizing/levels.py)
MIM_SIDES_UM = (10.0, 20.0)
COLD = "ss_1v0_m40"

# SEARCH
AZ_BUDGET_MV = 0.8
AZ_LIMIT_MV = AZ_BUDGET_MV / 2
MP1_WIDTHS_UM = (1.0, 1.5, 2.0, 3.0)
C2_SIDES_UM = (5.0, 7.0)
BENCH_FIGURES = ("cross_mv_010", "cross_mv_050", "cross_mv_090", "delay_ps_010", "delay_ps_050", "delay_ps_090",
                 "az_error_mv", "n1_min_v", "lost_fc", "early")
POINT_FIGURES = ("trip_v", "gm_s", "bias_a", "n1_gate_f", "n2_gate_f", "switch_gate_f", "boot_f", "switch_ohm",
                 "az1_ohm", "mim_small_f", "mim_large_f")


class VtcError(ValueError):
    pass


# DESCRIPTIONS

def devices(cells=CELLS):
    """{(cell, device): device} of the comparator's cells as described in the folder cells."""
    found = {}
    for cell in ("vtc_core", "vtc_boot", "vtc_c1", "vtc_c2"):
        for instance in description.load(Path(cells) / f"{cell}.toml").instances:
            found[cell, instance.name] = instance.device
    return found


def reference_a_per_um(length_um):
    """Current of a stage load per um of width, which mirrors the reference only at the reference's length."""
    if abs(length_um - REFERENCE_L_UM) > 1e-9:
        raise VtcError(f"a stage load of L = {length_um} um does not mirror the {REFERENCE_L_UM} um reference")
    return REFERENCE_A / REFERENCE_W_UM


def up(value, grid=GRID_UM):
    """value rounded up to the drawing grid."""
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


# CORNER FIGURES

@dataclass(frozen=True)
class Mim:
    area_f_per_um2: float
    edge_um: float

    def capacitance_f(self, side_um):
        return self.area_f_per_um2 * (side_um + self.edge_um) ** 2

    def side_um(self, capacitance_f):
        return equations.mim_side_um(capacitance_f, self.area_f_per_um2, self.edge_um)


def mim_fit(small_f, large_f, sides=MIM_SIDES_UM):
    """The kit's square MIM, C = Ca (s + dw)^2, from the capacitance of two sides."""
    small, large = sides
    if not 0 < small_f < large_f:
        raise VtcError(f"MIM capacitances {small_f!r} and {large_f!r} F do not grow with the side")
    root = (math.sqrt(large_f) - math.sqrt(small_f)) / (large - small)
    return Mim(root ** 2, math.sqrt(small_f) / root - small)


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    vdd_v: float
    temp_c: float
    trip_v: float            # stage 1 shorted, at the hand bias
    gm_per_a: float          # MN1's gm/I there
    az1_ohm: float           # S_az1 as drawn, both halves of the T, at the trip point
    switch_ohm_um: float     # S_ramp at the top of the span with its gate boosted, times its width
    switch_gate_f_per_um: float
    boot_f_per_um2: float
    n1_gate_f: float
    n2_gate_f: float
    mim: Mim


def corner_figures(corner, printed, drawn):
    """CornerFigures from what the point deck printed at a corner, with drawn = devices() of its sizes."""
    for name in POINT_FIGURES:
        value = printed.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VtcError(f"{corner.name}: the point deck gave {name} = {value!r}")
    for name in ("gm_s", "bias_a", "n1_gate_f", "n2_gate_f", "switch_gate_f", "boot_f", "switch_ohm", "az1_ohm"):
        if printed[name] <= 0:
            raise VtcError(f"{corner.name}: the point deck gave {name} = {printed[name]!r}, which must be positive")
    switch, boot = drawn["vtc_boot", "MS"], drawn["vtc_boot", "MCB"]
    return CornerFigures(
        corner.name, corner.vdd, corner.temp, printed["trip_v"], printed["gm_s"] / printed["bias_a"],
        printed["az1_ohm"], printed["switch_ohm"] * switch.w, printed["switch_gate_f"] / switch.w,
        printed["boot_f"] / (boot.w * boot.l), printed["n1_gate_f"], printed["n2_gate_f"],
        mim_fit(printed["mim_small_f"], printed["mim_large_f"]))


@dataclass(frozen=True)
class Wiring:
    n1_f: float
    o1_f: float
    n2_f: float
    boosted_f: float         # the boosted gate and top plate of one switch, the larger of S_in and S_ramp


BOOSTED = (("tin", "xbin_g"), ("tramp", "xbramp_g"))


def wiring(netlist):
    """Wiring of the comparator's nodes in fF from its extracted netlist, to ground and to other nets."""
    try:
        found = extracted.wiring(netlist, ["n1", "o1", "n2", *[net for pair in BOOSTED for net in pair]])
    except extracted.ExtractionError as error:
        raise VtcError(str(error)) from None
    boosted = max(sum(found[net] for net in pair) for pair in BOOSTED)
    return Wiring(found["n1"] * 1e-15, found["o1"] * 1e-15, found["n2"] * 1e-15, boosted * 1e-15)


# FIRST SIZING

@dataclass(frozen=True)
class FirstSizing:
    c1_least_f: float        # kT/C of a pair at the hot corner
    c1_side_um: float
    c2_f: float              # for the coupling ratio at the hot corner
    c2_side_um: float
    loop_f: float            # the auto-zero loop at the cold corner
    behind_switch_f: float   # its part on n1, behind S_az1
    step_v: float
    settle_s: float
    bias_a: float
    mp1_w_um: float
    switch_w_um: float
    gate_f: float            # the boosted node
    boot_f: float
    mcb_w_um: float
    mcb_l_um: float


def autozero_loop_f(figures, c1_side_um, c2_side_um, drawn_wiring):
    """(all of the auto-zero loop's capacitance, the part of it on n1 behind S_az1) at a corner."""
    behind = figures.mim.capacitance_f(c1_side_um) + drawn_wiring.n1_f + figures.n1_gate_f
    return behind + figures.mim.capacitance_f(c2_side_um) + drawn_wiring.o1_f, behind


def least_current_a(figures, c1_side_um, c2_side_um, drawn_wiring):
    """Stage 1 current that settles from the reset to SETTLED_V in the time left of auto-zero at a corner."""
    loop, behind = autozero_loop_f(figures, c1_side_um, c2_side_um, drawn_wiring)
    return equations.least_bias_current_a(loop, AUTOZERO_S - RESET_END_S, figures.vdd_v - figures.trip_v,
                                          figures.gm_per_a, figures.az1_ohm, SETTLED_V, behind)


def first_sizing(cold, hot, drawn_wiring, drawn):
    """Sizes from the equations: gm, R_on and the loop at the cold corner, kT/C and the MIM sides at the hot one.

    drawn = devices() gives the lengths that are kept, and the load of stage 1, which must mirror the reference."""
    c1_least = equations.sampled_noise_capacitance_f(NOISE_V, hot.temp_c, NOISE_SIGMAS, 2)
    c1_side = up(hot.mim.side_um(c1_least))

    n2_other = hot.n2_gate_f + drawn_wiring.n2_f
    c2 = equations.coupling_capacitance_f(n2_other, COUPLING_RATIO)
    c2_side = up(hot.mim.side_um(c2))

    # AUTO-ZERO FROM THE RESET
    loop, behind = autozero_loop_f(cold, c1_side, c2_side, drawn_wiring)
    bias = least_current_a(cold, c1_side, c2_side, drawn_wiring)
    mp1_w = up(bias / reference_a_per_um(drawn["vtc_core", "MP1"].l))

    # S_IN AND S_RAMP
    switch_w = up(equations.switch_width_um(cold.switch_ohm_um, cold.mim.capacitance_f(c1_side), LAG_S))
    gate = switch_w * cold.switch_gate_f_per_um + drawn_wiring.boosted_f
    boot = equations.boot_capacitance_f(gate, BOOST_FRACTION)
    mcb_l = drawn["vtc_boot", "MCB"].l
    mcb_w = up(boot / cold.boot_f_per_um2 / mcb_l)

    return FirstSizing(c1_least, c1_side, c2, c2_side, loop, behind, cold.vdd_v - cold.trip_v, AUTOZERO_S - RESET_END_S,
                       bias, mp1_w, switch_w, gate, boot, mcb_w, mcb_l)


def hand_checks(cold, hot, drawn_wiring, drawn):
    """The same equations run the other way on the hand design: {name: (value, unit)}."""
    c1_side = drawn["vtc_c1", "C1"].w
    c2_side = drawn["vtc_c2", "C1"].w
    loop, behind = autozero_loop_f(cold, c1_side, c2_side, drawn_wiring)
    mp1 = drawn["vtc_core", "MP1"]
    bias = mp1.w * reference_a_per_um(mp1.l)
    settle = equations.autozero_settling_s(loop, cold.gm_per_a * bias, bias, cold.vdd_v - cold.trip_v, cold.az1_ohm,
                                           SETTLED_V, behind)
    switch = drawn["vtc_boot", "MS"]
    gate = switch.w * cold.switch_gate_f_per_um + drawn_wiring.boosted_f
    boot = drawn["vtc_boot", "MCB"]
    boot_f = boot.w * boot.l * cold.boot_f_per_um2
    c2 = hot.mim.capacitance_f(c2_side)
    return {
        f"sampled noise of a pair, 3 sigma at {hot.corner}":
            (equations.sampled_noise_v(hot.mim.capacitance_f(c1_side), hot.temp_c, NOISE_SIGMAS, 2) * 1e3, "mV"),
        f"auto-zero from the reset to {SETTLED_V * 1e3:g} mV at {cold.corner}": (settle * 1e9, "ns"),
        f"lag of S_ramp at {cold.corner}": (cold.switch_ohm_um / switch.w * cold.mim.capacitance_f(c1_side) * 1e9, "ns"),
        f"boost at {cold.corner}": (boot_f / (boot_f + gate), "of vdd"),
        f"k2 at {hot.corner}": (c2 / (c2 + hot.n2_gate_f + drawn_wiring.n2_f), ""),
    }


# POINT DECK

def marked(text, corner_name):
    """A deck that prints '@corner NAME' ahead of its figures, as the batch runner splits them."""
    line = "set num_threads=1\n"
    if line not in text:
        raise VtcError("the deck does not set num_threads=1 in its control block")
    return text.replace(line, f'{line}echo "@corner {corner_name}"\n', 1)


def point_deck(corner, drawn):
    """The point deck at a corner, with the sizes of drawn = devices()."""
    mn1, mp1, mn2, mp2 = (drawn["vtc_core", name] for name in ("MN1", "MP1", "MN2", "MP2"))
    az1, switch, boot = drawn["vtc_core", "MAZ1A"], drawn["vtc_boot", "MS"], drawn["vtc_boot", "MCB"]
    if (drawn["vtc_core", "MAZ1B"].w, drawn["vtc_core", "MAZ1B"].l) != (az1.w, az1.l):
        raise VtcError("the deck takes both halves of S_az1 alike")
    values = {"ref_w": REFERENCE_W_UM, "ref_l": REFERENCE_L_UM, "ref_a": REFERENCE_A, "mn1_w": mn1.w, "mn1_l": mn1.l,
              "mp1_w": mp1.w, "mp1_l": mp1.l, "mn2_w": mn2.w, "mn2_l": mn2.l, "mp2_w": mp2.w, "mp2_l": mp2.l,
              "az1_w": az1.w, "az1_l": az1.l, "az1_gate": AZ1_GATE_V, "top": SPAN_TOP_V, "boost": BOOST_FRACTION,
              "ms_w": switch.w, "ms_l": switch.l, "cb_w": boot.w, "cb_l": boot.l,
              "mim_small": MIM_SIDES_UM[0], "mim_large": MIM_SIDES_UM[1]}
    title, _, body = POINT_DECK.read_text().partition("\n")
    params = "".join(f".param {name}={value:g}\n" for name, value in values.items())
    return marked(ngspice.bench(f"{title}\n{params}{body}", corner), corner.name)


def measure(chosen, folder, cells=CELLS, workers=2, seed=batch.SEED, budget=None):
    """{corner: CornerFigures} from the point deck at each corner of chosen."""
    drawn = devices(cells)
    jobs = [batch.Job(f"point_{corner.name}", point_deck(corner, drawn), (corner.name,), POINT_FIGURES)
            for corner in chosen]
    runs = batch.run(jobs, folder, workers, seed, budget)
    return {corner.name: corner_figures(corner, runs[f"point_{corner.name}"][corner.name], drawn) for corner in chosen}


def hot_corner(chosen, figures):
    """The hottest corner with the least MIM capacitance per area, where kT/C is worst."""
    hottest = max(corner.temp for corner in chosen)
    warm = [corner.name for corner in chosen if corner.temp == hottest]
    return min(warm, key=lambda name: figures[name].mim.capacitance_f(10.0))


# DRAWN POINTS

@dataclass(frozen=True)
class Point:
    mp1_w_um: float
    c2_side_um: float

    @property
    def name(self):
        return f"mp1_{self.mp1_w_um:g}_c2_{self.c2_side_um:g}".replace(".", "v")

    def sizes(self):
        return {"vtc_core": {"MP1": {"w": self.mp1_w_um}},
                "vtc_c2": {"C1": {"w": self.c2_side_um, "l": self.c2_side_um}}}


def points(widths=MP1_WIDTHS_UM, sides=C2_SIDES_UM):
    return [Point(width, side) for width in widths for side in sides]


def extract(sizes, folder):
    """The extracted netlist of vtc with sizes written into copies of the descriptions in folder."""
    folder = Path(folder).resolve()
    cells = parasitics.copy_cells(folder / "cells", sizes)
    cell = description.load(cells / "vtc.toml")
    place = folder / "drawn"
    place.mkdir(parents=True, exist_ok=True)
    views.write_block_gds(cell.name, blocks.draw(cell), place / f"{cell.name}.gds")
    (place / f"{cell.name}.spice").write_text(description.spice(cell))
    return extracted.extract(cell.name, place)


def bench_jobs(netlist, chosen):
    text = BENCH.read_text()
    return [batch.Job(f"vtc_{corner.name}", marked(ngspice.bench(text, corner, [netlist]), corner.name),
                      (corner.name,), BENCH_FIGURES) for corner in chosen]


@dataclass(frozen=True)
class Worst:
    value: float
    corner: str


@dataclass
class Judged:
    point: Point
    current_a: float
    az_error: Worst = None
    delay: Worst = None
    n1_min: Worst = None
    early: float = None
    error: str = ""
    results: dict = field(default_factory=dict)

    @property
    def passes(self):
        return not self.error and self.az_error.value <= AZ_LIMIT_MV and self.early == 0


def _value(results, corner, figure):
    if corner not in results:
        raise VtcError(f"no bench results at {corner}")
    value = results[corner].get(figure)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VtcError(f"{corner}: the bench gave {figure} = {value!r}")
    return value


def judge(point, current_a, results, names):
    """The worst figures of a point over the corners; a corner or figure that is missing or not a number raises."""
    if not names:
        raise VtcError("no corners to judge")
    values = {figure: [Worst(_value(results, name, figure), name) for name in names]
              for figure in ("az_error_mv", "delay_ps_050", "n1_min_v", "early")}
    for early in values["early"]:
        if early.value < 0 or early.value != int(early.value):
            raise VtcError(f"{early.corner}: the bench gave early = {early.value!r}, not a count")
    return Judged(point, current_a, max(values["az_error_mv"], key=lambda worst: worst.value),
                  max(values["delay_ps_050"], key=lambda worst: worst.value),
                  min(values["n1_min_v"], key=lambda worst: worst.value),
                  max(worst.value for worst in values["early"]), results=results)


def choose(judged):
    """The passing point of least current, and among those of that current the least worst delay; a tie keeps
    the first in the list. None when no point passes."""
    passing = [entry for entry in judged if entry.passes]
    if not passing:
        return None
    least = min(entry.current_a for entry in passing)
    return min((entry for entry in passing if entry.current_a == least), key=lambda entry: entry.delay.value)


@dataclass
class Outcome:
    figures: dict            # {corner: CornerFigures}
    cold: CornerFigures
    hot: CornerFigures
    wiring: Wiring
    first: FirstSizing
    hand: dict
    judged: list
    chosen: Judged
    runs: int
    seconds: float


def size(chosen, folder, workers=2, seed=batch.SEED, candidates=None, log=print):
    """The first sizing from the equations, then each candidate point drawn, extracted and run on the vtc bench at
    every corner of chosen. A point whose drawing, extraction or bench fails is kept with its error and never
    chosen."""
    began = time.monotonic()
    folder = Path(folder).resolve()
    candidates = points() if candidates is None else list(candidates)
    names = [corner.name for corner in chosen]
    if COLD not in names:
        raise VtcError(f"the first sizing needs the corner {COLD}")
    budget = batch.Budget(len(chosen) + len(candidates) * len(chosen))

    # FIRST SIZING
    drawn = devices()
    figures = measure(chosen, folder / "point", workers=workers, seed=seed, budget=budget)
    cold, hot = figures[COLD], figures[hot_corner(chosen, figures)]
    drawn_wiring = wiring(extract({}, folder / "hand"))
    first = first_sizing(cold, hot, drawn_wiring, drawn)
    hand = hand_checks(cold, hot, drawn_wiring, drawn)
    log(first_table(first, cold, hot, hand))
    log(corner_table(figures, first, drawn_wiring))

    # POINTS ON DRAWN PARASITICS
    per_um = reference_a_per_um(drawn["vtc_core", "MP1"].l)
    judged = []
    for point in candidates:
        place = folder / point.name
        try:
            netlist = extract(point.sizes(), place)
            runs = batch.run(bench_jobs(netlist, chosen), place / "runs", workers, seed, budget)
            results = {name: runs[f"vtc_{name}"][name] for name in names}
            entry = judge(point, point.mp1_w_um * per_um, results, names)
        except (VtcError, ngspice.SimulationError, extracted.ExtractionError, parasitics.ParasiticsError,
                blocks.RouteError, description.DescriptionError) as error:
            entry = Judged(point, point.mp1_w_um * per_um, error=str(error))
        judged.append(entry)
        log(point_line(entry))
    return Outcome(figures, cold, hot, drawn_wiring, first, hand, judged, choose(judged), budget.spent,
                   time.monotonic() - began)


# REPORT

def first_table(first, cold, hot, hand):
    rows = [
        ("C1, least for kT/C of a pair", f"{first.c1_least_f * 1e15:.1f} fF", f"3 sigma within {NOISE_V * 1e3:g} mV at {hot.corner}"),
        ("C1 side", f"{first.c1_side_um:g} um", f"{hot.mim.area_f_per_um2 * 1e15:.3f} fF/um2, edge {hot.mim.edge_um:.3f} um at {hot.corner}"),
        ("C2", f"{first.c2_f * 1e15:.1f} fF", f"k2 = {COUPLING_RATIO:g} at {hot.corner}"),
        ("C2 side", f"{first.c2_side_um:g} um", ""),
        ("auto-zero loop", f"{first.loop_f * 1e15:.1f} fF", f"{first.behind_switch_f * 1e15:.1f} fF of it behind S_az1"),
        ("step from the reset", f"{first.step_v * 1e3:.0f} mV", f"vdd less the trip point {cold.trip_v:.3f} V at {cold.corner}"),
        ("stage 1 current", f"{first.bias_a * 1e6:.2f} uA", f"to {SETTLED_V * 1e3:g} mV in {first.settle_s * 1e9:.0f} ns, "
         f"gm/I {cold.gm_per_a:.1f} /V, S_az1 {cold.az1_ohm / 1e3:.1f} kohm"),
        ("MP1 width", f"{first.mp1_w_um:g} um", ""),
        ("S_in and S_ramp width", f"{first.switch_w_um:g} um", f"lag {LAG_S * 1e9:g} ns, {cold.switch_ohm_um / 1e3:.2f} kohm um at "
         f"{SPAN_TOP_V:g} V, gate {BOOST_FRACTION:g} vdd above it"),
        ("boosted node", f"{first.gate_f * 1e15:.1f} fF", f"MS gate {cold.switch_gate_f_per_um * 1e15:.2f} fF/um and wiring"),
        ("boot capacitor", f"{first.boot_f * 1e15:.1f} fF", f"{BOOST_FRACTION:g} of vdd on the gate"),
        ("MCB", f"{first.mcb_w_um:g} x {first.mcb_l_um:g} um", f"{cold.boot_f_per_um2 * 1e15:.2f} fF/um2"),
    ]
    lines = ["| quantity | first sizing | from |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {source} |" for name, value, source in rows]
    lines += ["", "| hand design | value |", "|---|---|"]
    lines += [f"| {name} | {f'{value:.4g} {unit}'.strip()} |" for name, (value, unit) in hand.items()]
    return "\n".join(lines)


def corner_table(figures, first, drawn_wiring):
    """The point deck's figures at each corner, and the current that the settling equation asks there with the
    first sizing's C1 and C2."""
    lines = ["| corner | trip (V) | gm/I (/V) | S_az1 (kohm) | S_ramp (kohm um) | MIM (fF/um2) | MIM edge (um) "
             "| stage 1 current (uA) |", "|---|---|---|---|---|---|---|---|"]
    for name, each in figures.items():
        try:
            current = f"{least_current_a(each, first.c1_side_um, first.c2_side_um, drawn_wiring) * 1e6:.2f}"
        except equations.EquationError as error:
            current = f"none, {error}"
        lines.append(f"| {name} | {each.trip_v:.3f} | {each.gm_per_a:.1f} | {each.az1_ohm / 1e3:.1f} | "
                     f"{each.switch_ohm_um / 1e3:.2f} | {each.mim.area_f_per_um2 * 1e15:.3f} | {each.mim.edge_um:.3f} | "
                     f"{current} |")
    return "\n".join(lines)


def point_line(entry):
    head = f"MP1 {entry.point.mp1_w_um:g} um ({entry.current_a * 1e6:.1f} uA), C2 {entry.point.c2_side_um:g} um"
    if entry.error:
        return f"{head}: failed, {entry.error}"
    return (f"{head}: az_error {entry.az_error.value:.4f} mV at {entry.az_error.corner}, delay_ps_050 "
            f"{entry.delay.value:.0f} ps at {entry.delay.corner}, n1 down to {entry.n1_min.value:.3f} V at "
            f"{entry.n1_min.corner}, early {entry.early:g}, {'passes' if entry.passes else 'fails'}")


def points_table(judged, chosen=None):
    lines = ["| MP1 W (um) | stage 1 current (uA) | C2 side (um) | worst az_error (mV) | at | worst delay_ps_050 (ps) | at "
             "| least n1 (V) | at | early |", "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in judged:
        mark = " (chosen)" if entry is chosen else ""
        if entry.error:
            lines.append(f"| {entry.point.mp1_w_um:g}{mark} | {entry.current_a * 1e6:.1f} | {entry.point.c2_side_um:g} "
                         f"| failed: {entry.error} | | | | | | |")
            continue
        lines.append(f"| {entry.point.mp1_w_um:g}{mark} | {entry.current_a * 1e6:.1f} | {entry.point.c2_side_um:g} | "
                     f"{entry.az_error.value:.4f} | {entry.az_error.corner} | {entry.delay.value:.0f} | "
                     f"{entry.delay.corner} | {entry.n1_min.value:.3f} | {entry.n1_min.corner} | {entry.early:g} |")
    return "\n".join(lines)
