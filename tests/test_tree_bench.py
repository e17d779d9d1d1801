import sys

import pytest

from thorn_timer import ngspice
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
# the winner crosses half of 1 V at 0.5 ns; valid and the address bits rise at the times given.

def _judged(tmp_path, pattern, valid_ns, bits_ns, latency=True):
    """Figures that the bench's judging prints for one pattern whose valid rises at valid_ns and whose address
    bits rise at bits_ns ({bit: ns}, None for a bit that stays low)."""
    address = tree.winner(pattern)
    sources = ["vhit hit 0 pwl(0 0 0.49n 0 0.51n 1)"]
    sources[0] = sources[0].replace("vhit hit", f"vhit hit{address}")

    def edge(name, at):
        return f"v{name} {name} 0 pwl(0 0 {at - 0.01:g}n 0 {at + 0.01:g}n 1)" if at else f"v{name} {name} 0 0"

    sources.append(edge("valid", valid_ns))
    sources += [edge(f"addr{bit}", bits_ns.get(bit)) for bit in range(4)]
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


@pytest.mark.parametrize("order", [("l0_1", "l1_0"), ("l1_0", "l0_1")])
def test_the_latency_is_the_worst_pattern_in_either_order(tmp_path, pdk_root, order):
    times = {"l0_1": 1.9, "l1_0": 2.2}
    lines = ["judging of two patterns on ideal waveforms", "vhit0 hit0 0 pwl(0 0 0.49n 0 0.51n 1)",
             "vhit1 hit1 0 pwl(0 0 0.49n 0 0.51n 1)", "vaddr1 addr1 0 0", "vaddr2 addr2 0 0", "vaddr3 addr3 0 0",
             ".param valid_at=1n", ".param bit_at=1n",
             "vvalid valid 0 pwl(0 0 {valid_at-10p} 0 {valid_at+10p} 1)",
             "vaddr0 addr0 0 pwl(0 0 {bit_at-10p} 0 {bit_at+10p} 1)", ".control", "set num_threads=1",
             "let half_supply = 0.5", "let latency = 0", "let misses = 0", "let wrong = 0"]
    for pattern in order:
        valid_at = times[pattern] + 0.5
        bit_at = valid_at if pattern == "l1_0" else 10
        lines += [f"alterparam valid_at={valid_at}n", f"alterparam bit_at={bit_at}n", "reset",
                  f"tran 10p {tree.START_NS + tree.HELD_NS:g}n", "let half = half_supply",
                  *tree._judge(pattern, True), "let const.misses = misses", "let const.wrong = wrong"]
    lines += ["let latency_ns = latency * 1e9", 'echo "latency_ns = $&latency_ns"', ".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", tmp_path, ("latency_ns",))
    assert figures["latency_ns"] == pytest.approx(2.2, abs=0.01)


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
