import re
import sys
import tomllib

import pytest

from thorn_timer import ngspice
from thorn_timer.engine import corners
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import orders  # noqa: E402

BENCH = ROOT / "benches" / "tree.sp"
LEAVES = 16
NEVER = 9999
HEADING = re.compile(r"\* [A-Z0-9' ,]+")


def _text():
    return BENCH.read_text().replace(".include hit_driver.sp", f'.include "{ROOT / "benches" / "hit_driver.sp"}"')


def _control():
    lines = _text().splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def _setting(start):
    return next(line for line in _control() if line.startswith(start)).split()[-1]


# The tree's nets as the deck names them
IDLE = tuple(int(value) for value in next(line for line in _control() if line.startswith("compose idle")).split()[3:])
ROOTS = (_setting("set root_a"), _setting("set root_b"))
ROOT_RISES = int(_setting("let root_rises"))


def _sections(first, last=None):
    """The control lines from the heading FIRST through the end of the section under LAST, left-aligned. A
    section ends at the next heading of its own depth or at a line of smaller indent."""
    lines = _control()
    start = next(index for index, line in enumerate(lines) if line.strip() == f"* {first}")
    depth = len(lines[start]) - len(lines[start].lstrip())
    stop = start + 1
    inside = first
    while stop < len(lines):
        line = lines[stop]
        indent = len(line) - len(line.lstrip())
        if line.strip() and indent < depth:
            break
        if line.strip() and indent == depth and HEADING.fullmatch(line.strip()):
            if inside == (last or first):
                break
            inside = line.strip()[2:]
        stop += 1
    return [line[depth:] for line in lines[start:stop]]


def _vectors(prefix=""):
    """{name: arrivals} of the compose lines of the deck whose names start with prefix."""
    found = {}
    for line in _control():
        match = re.fullmatch(r"compose (\w+) +values +([\d ]+)", line.strip())
        if match and match[1].startswith(prefix) and match[1] != "idle":
            found[match[1]] = [int(value) for value in match[2].split()]
    return found


def _listed(variable):
    line = next(line for line in _control() if line.startswith(f"set {variable} = "))
    return line.split("(")[1].split(")")[0].split()


def _patterns():
    every = _vectors()
    return {name: every[name] for name in _listed("patterns")}


def _winner(arrivals):
    return arrivals.index(0)


def _grant(level, node, side):
    return f"xtree.g{side}{'n' if IDLE[level - 1] else ''}{level}_{node}"


def _grants():
    return [_grant(level, node, side) for level in range(1, 5) for node in range(LEAVES >> level) for side in "ab"]


def _path(winner):
    """{grant: asserted level} of the grants toward the winner."""
    return {_grant(level, winner >> level, "ab"[winner >> (level - 1) & 1]): 1 - IDLE[level - 1]
            for level in range(1, 5)}


def _floor(figure):
    rows = tomllib.loads((ROOT / "signoff" / "wta16.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["figure"] == figure)


# PATTERNS AND ORDERS

def test_the_patterns_cover_the_specification():
    patterns = _patterns()
    assert len(patterns) == 14
    pairs, subtrees = set(), []
    for arrivals in patterns.values():
        assert arrivals.count(0) == 1 and set(arrivals) <= {0, 100, NEVER}
        late = [leaf for leaf, at in enumerate(arrivals) if at == 100]
        if len(late) == 1:
            pairs.add((_winner(arrivals), late[0]))
        else:
            subtrees.append((_winner(arrivals), late))
    for first, second in ((0, 1), (15, 14), (7, 8), (0, 8)):
        assert (first, second) in pairs and (second, first) in pairs
    for level in (2, 3, 4):
        size = 1 << (level - 1)
        sides = {"a" if leaf < late[0] else "b" for leaf, late in subtrees if len(late) == size}
        assert sides == {"a", "b"}, f"level {level}"
    for leaf, late in subtrees:
        size = len(late)
        assert leaf // (2 * size) == late[0] // (2 * size) and leaf // size != late[0] // size
        assert late == list(range(late[0], late[0] + size))


def test_the_random_orders_are_the_same_on_every_run():
    written = [line.strip() for line in _control() if line.strip().startswith("compose order")]
    assert written == orders.lines() == orders.lines()
    assert _listed("orders") == [f"order{index}" for index in range(1, orders.COUNT + 1)]


@pytest.mark.parametrize("name", [f"order{index}" for index in range(1, orders.COUNT + 1)])
def test_a_random_order_brings_every_leaf_once(name):
    arrivals = _vectors("order")[name]
    assert len(arrivals) == LEAVES and max(arrivals) < NEVER
    first, second = sorted(arrivals)[:2]
    assert arrivals.count(0) == 1 and second - first >= 150


def test_the_bench_probes_nets_of_the_schematic():
    """The tree's ports in the deck's order, and every grant and root input that the deck probes."""
    text = (ROOT / "build" / "spice" / "wta_tree.spice").read_text()
    body = text[text.index(".subckt wta_tree "):]
    body = body[:body.index(".ends")]
    ports = body.splitlines()[0].split()[2:]
    instance = " ".join(line.lstrip("+") for line in _text().splitlines() if line.startswith(("xtree ", "+ addr0")))
    assert instance.split()[1:-1] == ports[:-1] + ["0"]
    nets = set(body.split())
    assert len(IDLE) == 4
    for net in [*ROOTS, *(grant.removeprefix("xtree.") for grant in _grants())]:
        assert net in nets, net


# JUDGING
# Ideal waveforms stand in for the tree, and the deck's own judging lines are run on them. Each net steps from
# one level to another at one time and may step again at a second. The hit of the winner crosses half of 1 V at
# 0.5 ns, and strobe rises 0.3 ns after valid.

def _steps(at_ns, to=1.0, start=0.0, back_ns=None, back=None):
    """pwl points of a net at start that steps to `to` at at_ns, and to `back` at back_ns."""
    at_ns = 50.0 if at_ns is None else at_ns
    back_ns, back = (at_ns + 50.0, to) if back_ns is None else (back_ns, back)
    return [0, start, (at_ns - 0.01) * 1e-9, start, (at_ns + 0.01) * 1e-9, to,
            (back_ns - 0.01) * 1e-9, to, (back_ns + 0.01) * 1e-9, back]


def _case(name, winner, valid_ns, bits_ns, grants=None, hit_ns=0.5, roots_ns=(None, None), arrived=(1, 1)):
    """Waveforms of one pattern: bits_ns holds {bit: ns} of the bits that rise, grants {net: pwl points} of the
    grants that differ from their path or idle level, and roots_ns the crossings of the root's inputs."""
    waves = {f"hit{leaf}": _steps(hit_ns if leaf == winner else None) for leaf in range(LEAVES)}
    waves["valid"] = _steps(valid_ns)
    waves["strobe"] = _steps(None if valid_ns is None else valid_ns + 0.3)
    waves |= {f"addr{bit}": _steps(bits_ns.get(bit)) for bit in range(4)}
    for net, asserted in _path(winner).items():
        waves[net] = _steps(0.9, to=asserted, start=1 - asserted)
    waves |= grants or {}
    for grant in _grants():
        idle = IDLE[int(grant[-3]) - 1]
        waves.setdefault(grant, _steps(None, to=idle, start=idle))
    for net, at_ns in zip(ROOTS, roots_ns):
        waves[f"xtree.{net}"] = _steps(at_ns, to=ROOT_RISES, start=1 - ROOT_RISES)
    return {"name": name, "winner": winner, "arrived": arrived, "waves": waves}


def _judged(tmp_path, cases, step=0, drop=(), config=()):
    """Figures that the deck's judging prints for the cases, run one after another in one deck."""
    first = cases[0]["waves"]
    sources = [f"v{net.replace('.', '_')} {net} 0 pwl({' '.join(f'{value:g}' for value in points)})"
               for net, points in first.items() if net not in drop]
    lines = ["judging of the tree bench on ideal waveforms", "vdd vdd 0 1", *sources, ".control",
             "set num_threads=1", *_sections("TREE NETS"), *config, *_sections("SEARCH STATE"), f"let step = {step}"]
    for case in cases:
        lines += ["setplot const", f"set name = {case['name']}", f"let winner = {case['winner']}",
                  f"let arrived_a = {case['arrived'][0]}", f"let arrived_b = {case['arrived'][1]}"]
        for net, points in case["waves"].items():
            if net not in drop:
                lines.append(f"alter @v{net.replace('.', '_')}[pwl] = [ {' '.join(f'{value:g}' for value in points)} ]")
        lines += ["tran 5p 6.5n", *_sections("WINNER'S HIT", "VERDICT")]
    lines += [*_sections("FIGURES OF STEP 0"), 'echo "misses = $&misses"', ".endc", ".end"]
    return _figures(ngspice.execute("\n".join(lines) + "\n", tmp_path), ("misses",))


def _figures(text, wanted):
    """The printed figures. A vector that is not there only draws a warning, on which signoff voids the run."""
    missing = re.search(r"^Warning from checkvalid: .*$", text, re.M)
    if missing:
        raise ngspice.SimulationError(f"ngspice reported: {missing[0]}")
    return ngspice.figures(text, wanted)


def _bits(winner, at_ns):
    return {bit: at_ns for bit in range(4) if winner >> bit & 1}


@pytest.mark.parametrize("setup_ps, passes", [(29, False), (31, True)])
def test_the_setup_just_either_side_of_the_row(tmp_path, setup_ps, passes):
    figures = _judged(tmp_path, [_case("l15_14", 15, 1.5 + setup_ps / 1000, _bits(15, 1.5))])
    assert figures["misses"] == 0
    assert figures["addr_setup_ps"] == pytest.approx(setup_ps, abs=0.5)
    assert (figures["addr_setup_ps"] >= _floor("tree.addr_setup_ps")) == passes


def test_a_bit_that_never_rises_fails_the_pattern_and_the_setup(tmp_path):
    bits = _bits(15, 1.5)
    del bits[2]
    figures = _judged(tmp_path, [_case("l15_14", 15, 1.6, bits)])
    assert figures["misses"] == 1
    assert figures["addr_setup_ps"] == -10000
    assert figures["latency_ns"] == 10


def test_valid_before_a_bit_fails_the_pattern(tmp_path):
    bits = _bits(15, 1.5)
    bits[3] = 1.65
    figures = _judged(tmp_path, [_case("l15_14", 15, 1.6, bits)])
    assert figures["misses"] == 1
    assert figures["addr_setup_ps"] == pytest.approx(-50, abs=0.5)
    assert figures["latency_ns"] == pytest.approx(1.15, abs=0.001)


def test_a_low_bit_that_rises_fails_the_pattern(tmp_path):
    bits = _bits(8, 1.5)
    bits[0] = 2.5
    figures = _judged(tmp_path, [_case("l8_7", 8, 1.6, bits)])
    assert figures["misses"] == 1


@pytest.mark.parametrize("order", [(60, 40), (40, 60)])
def test_the_setup_is_the_least_of_two_patterns_in_either_order(tmp_path, order):
    cases = [_case(name, winner, 1.5 + setup_ps / 1000, _bits(winner, 1.5))
             for (name, winner), setup_ps in zip((("s4b", 15), ("l8_7", 8)), order)]
    figures = _judged(tmp_path, cases)
    assert figures["addr_setup_ps"] == pytest.approx(40, abs=0.5)
    assert figures["misses"] == 0


@pytest.mark.parametrize("moved, fails", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("idle", [0, 1])
def test_a_losing_grant_either_side_of_a_tenth_of_vdd(tmp_path, idle, moved, fails):
    """Leaf 7 wins l7_8, so the lowest level whose grants idle at that level grants b. Its a grant moves away
    from idle and back."""
    level = IDLE.index(idle) + 1
    loser = _grant(level, 7 >> level, "a")
    away = idle - moved if idle else moved
    grants = {loser: _steps(1.0, to=away, start=idle, back_ns=1.3, back=idle)}
    figures = _judged(tmp_path, [_case("l7_8", 7, 1.5, _bits(7, 1.4), grants)])
    assert figures["misses"] == int(fails)


def test_a_missing_grant_voids_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        _judged(tmp_path, [_case("l7_8", 7, 1.5, _bits(7, 1.4))], drop=("xtree.gb3_1",))
    # signoff voids a run on the same warning
    assert "Warning from checkvalid: vector xtree.gb3_1 is not available" in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("valid_ns, latency_ns, misses", [(None, 10, 1), (2.49, 1.99, 0), (2.51, 2.01, 1)])
def test_the_latency_and_its_sentinel(tmp_path, valid_ns, latency_ns, misses):
    figures = _judged(tmp_path, [_case("l0_1", 0, valid_ns, {})])
    assert figures["latency_ns"] == pytest.approx(latency_ns, abs=0.001)
    assert figures["misses"] == misses


def test_the_latency_counts_a_late_bit(tmp_path):
    bits = _bits(15, 1.5)
    bits[1] = 2.2
    figures = _judged(tmp_path, [_case("l15_14", 15, 2.0, bits)])
    assert figures["latency_ns"] == pytest.approx(1.7, abs=0.001)


def test_a_droop_in_the_read_fails_the_pattern(tmp_path):
    """strobe rises at 1.8 ns, and valid dips 0.15 vdd from 2.0 ns to 2.2 ns."""
    case = _case("l15_14", 15, 1.5, _bits(15, 1.4))
    case["waves"]["valid"] = [0, 0, 1.49e-9, 0, 1.51e-9, 1, 1.99e-9, 1, 2.01e-9, 0.85]
    assert _judged(tmp_path, [case])["misses"] == 1


# HEAD START

@pytest.mark.parametrize("lead_ps, passes", [(41, True), (39, False)])
def test_a_head_start_just_either_side_of_the_floor(tmp_path, lead_ps, passes):
    case = _case("s4a", 0, 1.5, {}, roots_ns=(1.0, 1.0 + lead_ps / 1000), arrived=(1, 8))
    figure = _judged(tmp_path, [case])["head_start_ps"]
    assert figure == pytest.approx(lead_ps, abs=0.5)
    assert (figure >= _floor("tree.head_start_ps")) == passes


@pytest.mark.parametrize("first, second", [(41, 39), (39, 41)])
def test_the_head_start_is_the_least_over_the_patterns(tmp_path, first, second):
    cases = [_case("s4a", 0, 1.5, {}, roots_ns=(1.0, 1.0 + first / 1000), arrived=(1, 8)),
             _case("s4b", 15, 1.5, _bits(15, 1.4), roots_ns=(1.2 + second / 1000, 1.2), arrived=(8, 1))]
    assert _judged(tmp_path, cases)["head_start_ps"] == pytest.approx(39, abs=0.5)


@pytest.mark.parametrize("early, late", [(None, 1.1), (1.0, None)])
def test_a_root_input_that_never_crosses_fails_the_floor(tmp_path, early, late):
    cases = [_case("s4b", 15, 1.5, _bits(15, 1.4), roots_ns=(1.3, 1.2), arrived=(8, 1)),
             _case("s4a", 0, 1.5, {}, roots_ns=(early, late), arrived=(1, 8))]
    figure = _judged(tmp_path, cases)["head_start_ps"]
    assert figure == -10000
    assert figure < _floor("tree.head_start_ps")


def test_the_head_start_on_falling_root_inputs(tmp_path):
    """The root inputs named and timed on their falling edge, as three lines of the deck allow."""
    case = _case("s4a", 0, 1.5, {}, arrived=(1, 8))
    for net in ROOTS:
        del case["waves"][f"xtree.{net}"]
    case["waves"]["xtree.x3_0"] = _steps(1.0, to=0, start=1)
    case["waves"]["xtree.x3_1"] = _steps(1.05, to=0, start=1)
    config = ["set root_a = x3_0", "set root_b = x3_1", "let root_rises = 0"]
    assert _judged(tmp_path, [case], config=config)["head_start_ps"] == pytest.approx(50, abs=0.5)


# RESOLUTION
# An ideal tree stands in for wta_tree in the whole bench. Each leaf's lead integrates its own source less the
# latest of the others, so it ends at 1 mV for each ps by which it came first, exactly for the equal edges of
# the sources. The tree decides for a leaf whose lead passes the threshold, so every pattern passes at a
# difference at or above the threshold and fails below it. The sources are made global because the hits, which
# pass the drivers, are timed too coarsely at the bench's 50 ps step for a 3 ps margin.

def _ideal_tree(threshold_ps):
    ports = [f"hit{leaf}" for leaf in range(LEAVES)] + ["preb", "eval", "strobe"] + \
            [f"addr{bit}" for bit in range(4)] + ["valid", "vdd", "vss"]
    lines = [".global " + " ".join(f"in{leaf}" for leaf in range(LEAVES)), f".subckt wta_tree {' '.join(ports)}"]
    for leaf in range(LEAVES):
        others = "0"
        for other in range(LEAVES):
            if other != leaf:
                others = f"max({others},v(in{other}))"
        lines += [f"bothers{leaf} others{leaf} 0 v={others}",
                  f"blead{leaf} 0 lead{leaf} i=1m*max(v(in{leaf})-v(others{leaf}),0)/v(vdd)",
                  f"clead{leaf} lead{leaf} 0 1p", f"rlead{leaf} lead{leaf} 0 1e9",
                  f"bwon{leaf} won{leaf} 0 v=v(lead{leaf}) > {threshold_ps * 1e-3:g} ? 1 : 0"]

    # valid lags the address by about 60 ps
    every = "+".join(f"v(won{leaf})" for leaf in range(LEAVES))
    lines += [f"bvalid decided 0 v=v(vdd)*min({every},1)", "rvalid decided valid 10k"]
    for bit in range(4):
        chosen = "+".join(f"v(won{leaf})" for leaf in range(LEAVES) if leaf >> bit & 1)
        lines += [f"baddr{bit} bit{bit} 0 v=v(vdd)*min({chosen},1)", f"raddr{bit} bit{bit} addr{bit} 1k"]

    for level in range(1, 5):
        size = 1 << level
        for node in range(LEAVES // size):
            for side in "ab":
                low = node * size + (size // 2 if side == "b" else 0)
                won = "min(" + "+".join(f"v(won{leaf})" for leaf in range(low, low + size // 2)) + ",1)"
                level_of = f"v(vdd)*(1-{won})" if IDLE[level - 1] else f"v(vdd)*{won}"
                net = _grant(level, node, side).removeprefix("xtree.")
                lines.append(f"bg{side}{level}_{node} {net} 0 v={level_of}")
            first = "0"
            for leaf in range(node * size, (node + 1) * size):
                first = f"max({first},v(hit{leaf}))"
            lines += [f"by{level}_{node} y{level}_{node} 0 v={first}",
                      f"bx{level}_{node} x{level}_{node} 0 v=v(vdd)-v(y{level}_{node})"]
    return "\n".join(lines + [".ends wta_tree"]) + "\n"


def _whole_bench(tmp_path, threshold_ps):
    tree = tmp_path / "ideal_tree.spice"
    tree.write_text(_ideal_tree(threshold_ps))
    deck = ngspice.bench(_text(), corners.by_name(corners.grid(), "tt"), [tree])
    text = ngspice.execute(deck, tmp_path)
    return _figures(text, ("latency_ns", "addr_setup_ps", "head_start_ps", "resolution_ps")), text


@pytest.mark.parametrize("threshold_ps, printed", [
    (97, 100),        # 100 ps passes and 93.75 ps fails
    (103, 106.25),    # 100 ps fails and 106.25 ps passes
    (250, 10000),     # 200 ps fails
])
def test_the_resolution_is_the_least_passing_step(tmp_path, pdk_root, threshold_ps, printed):
    figures, text = _whole_bench(tmp_path, threshold_ps)
    assert figures["resolution_ps"] == pytest.approx(printed, abs=1e-6)
    runs = text.count("Doing analysis")
    walked = len(_patterns()) + orders.COUNT
    if threshold_ps == 97:
        # every run at 100 ps stops after its read
        assert text.count("tran simulation interrupted") == walked
        assert figures["addr_setup_ps"] == pytest.approx(60, abs=5)
        assert figures["head_start_ps"] == pytest.approx(100, abs=5)
    if threshold_ps == 250:
        # the step at 200 ps stops at its first pattern
        assert runs == walked + 1
        assert figures["latency_ns"] == 10
