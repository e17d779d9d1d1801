import sys
from pathlib import Path

TARGET = Path(__file__).with_suffix(".sp")
LEAVES = 16
STEPS = 4            # bisection steps after the run at 100 ps, down to 6.25 ps
HIGHEST_PS = 200
START_NS = 0.5       # ideal edge of the early source
HELD_NS = 2.6        # the arrivals and the latency run last this long after the early edge
WINDOW_NS = 2.0      # valid and the right address within this time of the first arrival
CHECK_NS = 2.9       # length of a bisection run, past the window of the slowest first arrival
STEP_PS = 50
HIT_DRIVER = (".subckt hit_driver in out vdd vss",
              "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35",
              "xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15",
              "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35",
              "xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15",
              ".ends hit_driver")
ROOT_INPUTS = ("xtree.y3_0", "xtree.y3_1")  # labelled in the top cell of wta_tree
UNREACHED_PS = -10000  # head start given to a pattern whose root input never rose

# PATTERNS
# name: (early leaves, late leaves); the winner is the single early leaf. The order is that of the latency at
# ss, -40 C, 1.0 V, slowest first, so a failing step of the bisection stops early.
PATTERNS = {
    "s4b": ((15,), tuple(range(0, 8))),
    "l7_8": ((7,), (8,)),
    "l15_14": ((15,), (14,)),
    "l8_0": ((8,), (0,)),
    "l8_7": ((8,), (7,)),
    "l14_15": ((14,), (15,)),
    "s3b": ((7,), (0, 1, 2, 3)),
    "s4a": ((0,), tuple(range(8, 16))),
    "l0_8": ((0,), (8,)),
    "s2b": ((3,), (0, 1)),
    "l1_0": ((1,), (0,)),
    "s2a": ((0,), (2, 3)),
    "l0_1": ((0,), (1,)),
    "s3a": ((0,), (4, 5, 6, 7)),
}


def winner(pattern):
    return PATTERNS[pattern][0][0]


def _choose(pattern):
    """Control lines that route the early and late sources to the pattern's leaves, all others held low."""
    early, late = PATTERNS[pattern]
    return [f"alter vse{leaf} dc = {int(leaf in early)}" for leaf in range(LEAVES)] + \
           [f"alter vsl{leaf} dc = {int(leaf in late)}" for leaf in range(LEAVES)]


def _circuit():
    lines = ["* SUPPLY AND PHASES",
             "* Each pattern is one transient from the operating point in precharge.",
             "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})",
             "veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})",
             "vstrobe strobe 0 0",
             "",
             "* ARRIVALS",
             f"vearly early 0 pulse(0 {{vdd}} {START_NS:g}n {{edge}} {{edge}} {HELD_NS:g}n {2 * HELD_NS + START_NS:g}n)",
             f"vlate late 0 pulse(0 {{vdd}} {{{START_NS:g}n+delta}} {{edge}} {{edge}} {{{HELD_NS:g}n-delta}} {2 * HELD_NS + START_NS:g}n)",
             "",
             "* HIT DRIVERS",
             "* Two inverters sized like the output of a leaf latch give each hit its edge, so no tree input sees an",
             "* ideal step. vse and vsl route the early and the late source to the leaves of a pattern.",
             *HIT_DRIVER]
    for leaf in range(LEAVES):
        lines += [f"vse{leaf} se{leaf} 0 0",
                  f"vsl{leaf} sl{leaf} 0 0",
                  f"bin{leaf} in{leaf} 0 v=v(early)*v(se{leaf})+v(late)*v(sl{leaf})",
                  f"xd{leaf} in{leaf} hit{leaf} vdd 0 hit_driver"]
    outputs = [f"win{leaf}" for leaf in range(LEAVES)] + [f"addr{bit}" for bit in range(4)] + ["valid"]
    lines += ["",
              "* TREE",
              "* Each output is loaded by a pin and the wire to it",
              f"xtree {' '.join(f'hit{leaf}' for leaf in range(LEAVES))} preb eval strobe {' '.join(outputs)} vdd 0 wta_tree"]
    lines += [f"c{net} {net} 0 {{load}}" for net in outputs]
    return lines


def _judge(pattern, latency):
    """Control lines that judge one pattern's run. misses counts a pattern without valid, the right address and
    the right winner within the window. With latency set, latency becomes the worst time from first arrival to
    valid and the right address over the patterns so far."""
    address = winner(pattern)
    lines = [f"meas tran mh_{pattern} max v(hit{address})",
             f"if mh_{pattern} > half",
             f"  meas tran t0_{pattern} when v(hit{address})=$&half rise=1",
             "else",
             # A winner's hit that never rose is a miss. The window then starts at the ideal edge, so the
             # measures below still run, and the pattern takes the whole run as its latency.
             f"  let t0_{pattern} = {START_NS:g}e-9",
             "  let misses = misses + 1",
             "  let wrong = wrong + 1",
             "end",
             f"let until = t0_{pattern} + {WINDOW_NS:g}e-9",
             f"meas tran mv_{pattern} find v(valid) at=$&until",
             f"if mv_{pattern} < half", "  let misses = misses + 1", "end",
             f"meas tran mw_{pattern} find v(win{address}) at=$&until",
             f"if mw_{pattern} < half", "  let misses = misses + 1", "end"]
    # Every other winner is held low over the whole run, so a second winner counts even where its address
    # bits are a subset of the right ones.
    for leaf in range(LEAVES):
        if leaf != address:
            lines += [f"meas tran mx_{pattern}_{leaf} max v(win{leaf})",
                      f"if mx_{pattern}_{leaf} > half", "  let misses = misses + 1", "  let wrong = wrong + 1", "end"]
    rising = ["valid"]
    for bit in range(4):
        net = f"addr{bit}"
        if address >> bit & 1:
            rising.append(net)
            lines += [f"meas tran mb_{pattern}_{bit} find v({net}) at=$&until",
                      f"if mb_{pattern}_{bit} < half", "  let misses = misses + 1", "end"]
        else:
            # A bit that must stay low is held to that over the whole run, so a wrong winner that later
            # loses its bit again still counts.
            lines += [f"meas tran mz_{pattern}_{bit} max v({net})",
                      f"if mz_{pattern}_{bit} > half", "  let misses = misses + 1", "  let wrong = wrong + 1", "end"]
    if latency:
        # An output is timed only once its peak shows that it rose, so no measure can fail. One that never
        # rose while the arrivals were held is given the whole run.
        for index, net in enumerate(rising):
            lines += [f"meas tran mp_{pattern}_{index} max v({net})",
                      f"if mp_{pattern}_{index} > half",
                      f"  meas tran tr_{pattern}_{index} when v({net})=$&half rise=1",
                      f"  let took = tr_{pattern}_{index} - t0_{pattern}",
                      "else",
                      f"  let took = {START_NS + HELD_NS:g}e-9 - t0_{pattern}",
                      "end",
                      "if took > const.latency", "  let const.latency = took", "end"]
    return lines


def _head_start(pattern, inputs=ROOT_INPUTS):
    """Control lines that take the head start left at the root's inputs in one pattern, the late input's
    crossing less the early one's, and keep the least over the patterns so far in head_start."""
    early, late = inputs if winner(pattern) < LEAVES // 2 else inputs[::-1]
    lines = [f"meas tran re_{pattern} max v({early})",
             f"meas tran rl_{pattern} max v({late})",
             f"let lead = {UNREACHED_PS}e-12",
             f"if re_{pattern} > half",
             f"  if rl_{pattern} > half",
             f"    meas tran te_{pattern} when v({early})=$&half rise=1",
             f"    meas tran tl_{pattern} when v({late})=$&half rise=1",
             f"    let lead = tl_{pattern} - te_{pattern}",
             "  end",
             "end",
             "if lead < const.head_start", "  let const.head_start = lead", "end"]
    return lines


def _patterns(indent, latency):
    """Every pattern once, each from the precharged operating point. A bisection step stops at its first
    missed pattern, since one miss decides it; the latency run goes through every pattern."""
    stop = START_NS + HELD_NS if latency else CHECK_NS
    lines = []
    for index, pattern in enumerate(PATTERNS):
        block = [f"* {pattern}", *_choose(pattern), f"tran {STEP_PS:g}p {stop:g}n", "let half = half_supply",
                 *_judge(pattern, latency), "let const.misses = misses", "let const.wrong = wrong"]
        if latency and pattern.startswith("s4"):
            block += _head_start(pattern)
        if latency or index == 0:
            lines += block
        else:
            lines += ["if misses < 1", *("  " + line for line in block), "end"]
    # misses and wrong are carried from run to run through the const plot
    return [indent + line for line in lines]


def _run(indent):
    return [f"{indent}let start = {START_NS:g}e-9 + trial",
            f"{indent}let width = {HELD_NS:g}e-9 - trial",
            f"{indent}alter @vlate[pulse] = [ 0 $&supply_level $&start $&rise $&rise $&width {2 * HELD_NS + START_NS:g}e-9 ]",
            f"{indent}let const.misses = 0",
            f"{indent}let const.wrong = 0",
            *_patterns(indent, False)]


def text():
    saved = " ".join(f"v({net})" for net in [f"hit{leaf}" for leaf in range(LEAVES)] + [f"win{leaf}" for leaf in range(LEAVES)]
                     + [f"addr{bit}" for bit in range(4)] + ["valid", "vdd"] + list(ROOT_INPUTS))
    lines = [
        "tree bench: latency at 100 ps and time resolution by bisection over fourteen arrival patterns",
        "* Written by `python3 benches/tree.py` from benches/tree.py; edit that, not this deck.",
        ".param delta=100p",
        ".param edge=80p",
        ".param load=10f",
        "",
        *_circuit(),
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        "",
        "* SEARCH STATE",
        "* Vectors made before the first run live in the const plot, which every run can read, and are set",
        "* later as const.NAME. Each run makes a plot of its own. alter moves the late edge and routes the",
        "* sources without rebuilding the circuit, which reset would do.",
        "let supply_level = 0",
        "let half_supply = 0",
        "let rise = 80e-12",
        "let low = 0",
        "let high = 100e-12",
        "let found = 1",
        "let trial = 0",
        "let latency = 0",
        "let head_start = 1",
        "let misses = 0",
        "let wrong = 0",
        "op",
        "let const.supply_level = v(vdd)",
        "let const.half_supply = v(vdd) / 2",
        "",
        "* LATENCY",
        "* Second arrival 100 ps after the first. This run is also the first step of the bisection.",
        *_patterns("", True),
        "if wrong > 0",
        f"  let const.latency = {HELD_NS:g}e-9",
        "end",
        "let latency_ns = latency * 1e9",
        'echo "latency_ns = $&latency_ns"',
        "* The least head start at the root's inputs over the patterns of one leaf against a whole half",
        "let head_start_ps = head_start * 1e12",
        'echo "head_start_ps = $&head_start_ps"',
        "",
        "* RESOLUTION",
        f"* Bisection in {STEPS} steps below 100 ps when 100 ps passed, or between 100 and {HIGHEST_PS} ps once",
        f"* {HIGHEST_PS} ps has passed. The figure is the least difference that passed, so it lies at most one",
        f"* last step above the true least. When {HIGHEST_PS} ps fails too, the figure is set far past the limit.",
        "if misses > 0",
        "  let const.low = 100e-12",
        f"  let const.high = {HIGHEST_PS}e-12",
        f"  let const.trial = {HIGHEST_PS}e-12",
        *_run("  "),
        "  if misses > 0",
        "    let const.found = 0",
        "  end",
        "end",
        "if found > 0",
        f"  repeat {STEPS}",
        "    let const.trial = (low + high) / 2",
        *_run("    "),
        "    if misses > 0",
        "      let const.low = trial",
        "    else",
        "      let const.high = trial",
        "    end",
        "  end",
        "  let resolution_ps = high * 1e12",
        "else",
        "  let resolution_ps = 10000",
        f'  echo "no arrival difference up to {HIGHEST_PS} ps passed every pattern"',
        "end",
        'echo "resolution_ps = $&resolution_ps"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    TARGET.write_text(text())
    print(f"wrote {TARGET}")
    sys.exit(0)
