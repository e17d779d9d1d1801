import sys

import pytest

from thorn_timer import ngspice
from thorn_timer.engine import corners
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import tree  # noqa: E402


def test_the_deck_is_what_its_generator_writes():
    assert (ROOT / "benches" / "tree.sp").read_text() == tree.text()


def test_the_patterns_cover_the_specification():
    pairs = {(early[0], late[0]) for early, late in tree.PATTERNS.values() if len(late) == 1}
    for first, second in ((0, 1), (15, 14), (7, 8), (0, 8)):
        assert (first, second) in pairs and (second, first) in pairs
    subtrees = [(early[0], late) for early, late in tree.PATTERNS.values() if len(late) > 1]
    for level in (2, 3, 4):
        size = 1 << (level - 1)
        sides = {"a" if leaf < late[0] else "b" for leaf, late in subtrees if len(late) == size}
        assert sides == {"a", "b"}, f"level {level}"
    for leaf, late in subtrees:
        size = len(late)
        assert leaf // (2 * size) == late[0] // (2 * size) and leaf // size != late[0] // size
        assert list(late) == list(range(late[0], late[0] + size))


def test_each_pattern_routes_only_its_own_leaves():
    for pattern, (early, late) in tree.PATTERNS.items():
        lines = tree._choose(pattern)
        assert {int(line.split()[1][3:]) for line in lines if line.startswith("alter vse") and line.endswith("= 1")} == set(early)
        assert {int(line.split()[1][3:]) for line in lines if line.startswith("alter vsl") and line.endswith("= 1")} == set(late)


# JUDGING
# Ideal waveforms stand in for the tree, so the control lines of the bench are tested without it. The hit of
# the winner crosses half of 1 V at 0.5 ns; valid, the address bits and the winners rise at the times given.

def _edge(name, at):
    return f"v{name} {name} 0 pwl(0 0 {at - 0.01:g}n 0 {at + 0.01:g}n 1)" if at else f"v{name} {name} 0 0"


def _judged(tmp_path, pattern, valid_ns, bits_ns, wins_ns=None, hit_ns=0.5, latency=True):
    """Figures that the bench's judging prints for one pattern whose valid rises at valid_ns, whose address
    bits rise at bits_ns ({bit: ns}, None for a bit that stays low) and whose winners rise at wins_ns ({leaf: ns},
    by default the right one alone at 2 ns). hit_ns of None is a winner's hit that never rises."""
    address = tree.winner(pattern)
    wins_ns = {address: 2.0} if wins_ns is None else wins_ns
    sources = [_edge(f"hit{address}", hit_ns), _edge("valid", valid_ns)]
    sources += [_edge(f"addr{bit}", bits_ns.get(bit)) for bit in range(4)]
    sources += [_edge(f"win{leaf}", wins_ns.get(leaf)) for leaf in range(tree.LEAVES)]
    lines = ["judging of the tree bench on ideal waveforms", *sources, "rload valid 0 1meg", ".control",
             "set num_threads=1", "let half_supply = 0.5", "let latency = 0", "let misses = 0", "let wrong = 0",
             f"tran 10p {tree.START_NS + tree.HELD_NS:g}n", "let half = half_supply",
             *tree._judge(pattern, latency), "let const.misses = misses", "let const.wrong = wrong",
             "let latency_ns = latency * 1e9", 'echo "latency_ns = $&latency_ns"', 'echo "misses = $&misses"',
             'echo "wrong = $&wrong"', ".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    return ngspice.run(deck, tmp_path, ("latency_ns", "misses", "wrong"))


def _bits(pattern, at):
    return {bit: at for bit in range(4) if tree.winner(pattern) >> bit & 1}


@pytest.mark.parametrize("valid_ns, misses", [(2.49, 0), (2.51, 1)])
def test_valid_just_inside_and_just_past_the_window(tmp_path, pdk_root, valid_ns, misses):
    figures = _judged(tmp_path, "l15_14", valid_ns, _bits("l15_14", 2.0))
    assert figures["misses"] == misses
    assert figures["latency_ns"] == pytest.approx(valid_ns - 0.5, abs=0.01)


def test_a_late_address_bit_is_a_miss_and_sets_the_latency(tmp_path, pdk_root):
    bits = _bits("l15_14", 2.0)
    bits[3] = 2.6
    figures = _judged(tmp_path, "l15_14", 2.0, bits)
    assert figures["misses"] == 1
    assert figures["latency_ns"] == pytest.approx(2.1, abs=0.01)


def test_a_wrong_bit_counts_even_if_valid_is_in_time(tmp_path, pdk_root):
    bits = _bits("l0_1", 2.0)
    bits[2] = 1.5
    figures = _judged(tmp_path, "l0_1", 2.0, bits)
    assert (figures["misses"], figures["wrong"]) == (1, 1)


def test_valid_that_never_rises_takes_the_whole_run(tmp_path, pdk_root):
    figures = _judged(tmp_path, "l8_7", None, _bits("l8_7", 2.0))
    assert figures["misses"] == 1
    assert figures["latency_ns"] == pytest.approx(tree.START_NS + tree.HELD_NS - 0.5, abs=0.01)


def test_a_hit_that_never_rises_fails_the_pattern(tmp_path, pdk_root):
    figures = _judged(tmp_path, "l0_8", 2.0, _bits("l0_8", 2.0), hit_ns=None)
    assert (figures["misses"], figures["wrong"]) == (1, 1)


def test_a_missing_winner_is_a_miss(tmp_path, pdk_root):
    figures = _judged(tmp_path, "l8_0", 2.0, _bits("l8_0", 2.0), wins_ns={})
    assert (figures["misses"], figures["wrong"]) == (1, 0)


@pytest.mark.parametrize("pattern, second", [("l8_0", 0), ("l15_14", 14), ("s3b", 3)])
def test_a_second_winner_is_wrong_even_with_the_right_address(tmp_path, pdk_root, pattern, second):
    """The second winner's address bits are a subset of the right ones, so the address alone cannot show it."""
    assert second & tree.winner(pattern) == second
    wins = {tree.winner(pattern): 2.0, second: 2.2}
    figures = _judged(tmp_path, pattern, 2.0, _bits(pattern, 2.0), wins_ns=wins)
    assert (figures["misses"], figures["wrong"]) == (1, 1)


def test_the_right_winner_alone_passes(tmp_path, pdk_root):
    figures = _judged(tmp_path, "s3b", 2.0, _bits("s3b", 2.0))
    assert (figures["misses"], figures["wrong"]) == (0, 0)


@pytest.mark.parametrize("order", [("l0_1", "l1_0"), ("l1_0", "l0_1")])
def test_the_latency_is_the_worst_pattern_in_either_order(tmp_path, pdk_root, order):
    times = {"l0_1": 1.9, "l1_0": 2.2}
    lines = ["judging of two patterns on ideal waveforms", "vhit0 hit0 0 pwl(0 0 0.49n 0 0.51n 1)",
             "vhit1 hit1 0 pwl(0 0 0.49n 0 0.51n 1)", "vaddr1 addr1 0 0", "vaddr2 addr2 0 0", "vaddr3 addr3 0 0",
             ".param valid_at=1n", ".param bit_at=1n", ".param win0_at=1n", ".param win1_at=1n",
             "vvalid valid 0 pwl(0 0 {valid_at-10p} 0 {valid_at+10p} 1)",
             "vaddr0 addr0 0 pwl(0 0 {bit_at-10p} 0 {bit_at+10p} 1)",
             "vwin0 win0 0 pwl(0 0 {win0_at-10p} 0 {win0_at+10p} 1)",
             "vwin1 win1 0 pwl(0 0 {win1_at-10p} 0 {win1_at+10p} 1)",
             *(f"vwin{leaf} win{leaf} 0 0" for leaf in range(2, tree.LEAVES)),
             ".control", "set num_threads=1", "let half_supply = 0.5", "let latency = 0", "let misses = 0",
             "let wrong = 0"]
    for pattern in order:
        valid_at = times[pattern] + 0.5
        bit_at = valid_at if pattern == "l1_0" else 10
        win0_at, win1_at = (valid_at, 10) if pattern == "l0_1" else (10, valid_at)
        lines += [f"alterparam valid_at={valid_at}n", f"alterparam bit_at={bit_at}n",
                  f"alterparam win0_at={win0_at}n", f"alterparam win1_at={win1_at}n", "reset",
                  f"tran 10p {tree.START_NS + tree.HELD_NS:g}n", "let half = half_supply",
                  *tree._judge(pattern, True), "let const.misses = misses", "let const.wrong = wrong"]
    lines += ["let latency_ns = latency * 1e9", 'echo "latency_ns = $&latency_ns"', ".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", tmp_path, ("latency_ns",))
    assert figures["latency_ns"] == pytest.approx(2.2, abs=0.01)


# RESOLUTION
# An ideal tree stands in for wta_tree in the whole bench. lag integrates the early source less the late one,
# so it ends at 1 mV for each ps of arrival difference, exactly for two equal edges. The stand-in gives valid, the
# early leaf's address and its winner once the lead passes its threshold, and nothing below it, so every
# pattern passes at a difference at or above the threshold and fails below it.

def _ideal_tree(threshold_ps):
    decided = f"{{vdd}}*(v(lag) > {threshold_ps * 1e-3:g} ? 1 : 0)"
    lines = ["* IDEAL TREE", "rlag lag 0 1e12", "clag lag 0 1p", "blag 0 lag i=1e-3*(v(early)-v(late))/{vdd}",
             f"bvalid decided 0 v={decided}", "rvalid decided valid 2k"]
    for bit in range(4):
        leaves = "+".join(f"v(se{leaf})" for leaf in range(tree.LEAVES) if leaf >> bit & 1)
        lines += [f"baddr{bit} bit{bit} 0 v=v(valid)*({leaves})", f"raddr{bit} bit{bit} addr{bit} 1k"]
    for leaf in range(tree.LEAVES):
        lines += [f"bwin{leaf} chosen{leaf} 0 v=v(valid)*v(se{leaf})", f"rwin{leaf} chosen{leaf} win{leaf} 1k"]
    # Each root input is the first arrival in its half
    for side, net in enumerate(tree.ROOT_INPUTS):
        first = "0"
        for leaf in range(8 * side, 8 * side + 8):
            first = f"max({first}, v(in{leaf}))"
        lines.append(f"broot{side} {net} 0 v={first}")
    return lines


def _resolution(tmp_path, threshold_ps):
    lines = tree.text().splitlines()
    place = next(index for index, line in enumerate(lines) if line.startswith("xtree "))
    lines[place:place + 1] = _ideal_tree(threshold_ps)
    corner = corners.by_name(corners.grid(), "tt")
    deck = ngspice.bench("\n".join(lines) + "\n", corner)
    return ngspice.run(deck, tmp_path, ("latency_ns", "resolution_ps"))["resolution_ps"]


@pytest.mark.parametrize("threshold_ps, printed", [
    (97, 100),        # 100 ps passes and 93.75 ps fails
    (103, 106.25),    # 100 ps fails and 106.25 ps passes
    (250, 10000),     # 200 ps fails
])
def test_the_resolution_is_the_least_passing_step(tmp_path, pdk_root, threshold_ps, printed):
    assert _resolution(tmp_path, threshold_ps) == pytest.approx(printed, abs=1e-6)


def test_a_bisection_step_stops_at_its_first_miss():
    step = tree._run("")
    trans = [index for index, line in enumerate(step) if line.lstrip().startswith("tran ")]
    assert len(trans) == len(tree.PATTERNS)
    assert step[trans[0]] == step[trans[0]].lstrip()
    for index in trans[1:]:
        opened = max(i for i in range(index) if step[i] == "if misses < 1")
        assert step[index].startswith("  ") and "end" not in step[opened + 1:index]
    latency = tree._patterns("", True)
    assert "if misses < 1" not in latency and sum(line.startswith("tran ") for line in latency) == len(tree.PATTERNS)


# HEAD START
# Each pattern's root inputs are ideal edges of their own, so several patterns are judged in one run.

def _head_start_ps(tmp_path, crossings):
    """head_start_ps that the bench prints for {pattern: (early input ns, late input ns)}, None for an input
    that never rises."""
    sources, lines = [], []
    for index, (pattern, (early, late)) in enumerate(crossings.items()):
        inputs = (f"early{index}", f"late{index}")
        sources += [_edge(inputs[0], early), _edge(inputs[1], late)]
        lines += tree._head_start(pattern, inputs if tree.winner(pattern) < tree.LEAVES // 2 else inputs[::-1])
    deck = "\n".join(["head start of the tree bench on ideal waveforms", *sources, ".control", "set num_threads=1",
                      "let head_start = 1", "tran 1p 3n", "let half = 0.5", *lines,
                      "let head_start_ps = head_start * 1e12", 'echo "head_start_ps = $&head_start_ps"',
                      ".endc", ".end"]) + "\n"
    return ngspice.run(deck, tmp_path, ("head_start_ps",))["head_start_ps"]


def _floor_ps():
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "wta16.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["figure"] == "tree.head_start_ps")


@pytest.mark.parametrize("lead_ps, passes", [(41, True), (39, False)])
def test_a_head_start_just_either_side_of_the_floor(tmp_path, pdk_root, lead_ps, passes):
    figure = _head_start_ps(tmp_path, {"s4a": (1.0, 1.0 + lead_ps / 1000)})
    assert figure == pytest.approx(lead_ps, abs=0.5)
    assert (figure >= _floor_ps()) == passes


@pytest.mark.parametrize("first, second", [(41, 39), (39, 41)])
def test_the_head_start_is_the_least_over_the_patterns(tmp_path, pdk_root, first, second):
    figure = _head_start_ps(tmp_path, {"s4a": (1.0, 1.0 + first / 1000), "s4b": (1.2, 1.2 + second / 1000)})
    assert figure == pytest.approx(39, abs=0.5)


@pytest.mark.parametrize("early, late", [(None, 1.1), (1.0, None)])
def test_a_root_input_that_never_rises_fails_the_floor(tmp_path, pdk_root, early, late):
    figure = _head_start_ps(tmp_path, {"s4b": (1.2, 1.3), "s4a": (early, late)})
    assert figure == tree.UNREACHED_PS
    assert figure < _floor_ps()
