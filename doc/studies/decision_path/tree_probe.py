import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

OUT = ROOT / "build" / "studies" / "decision_path" / "tree_probe"
START_NS = 0.5
LOAD = "10f"
# Crossings along the path of leaf 15 and the AND-OR chain beside it, and the level-1 outputs of s2b
CROSSINGS = ["hit0", "hit3", "xtree.y1_0", "xtree.y1_1", "hit15", "xtree.y1_7", "xtree.gb1_7", "xtree.nv1_7", "xtree.y2_3", "xtree.gbn2_3", "xtree.v2_3",
             "xtree.y3_1", "xtree.gb3_1", "xtree.nv3_1", "xtree.gbn4_0", "xtree.gan4_0", "addr0", "addr1", "addr2",
             "addr3", "valid"]
# Grants whose excursion from idle is printed, with their idle level in units of vdd
EXCURSIONS = {"xtree.ga3_0": 0, "xtree.gb3_0": 0, "xtree.gan4_0": 1, "xtree.gbn4_0": 1}


def deck(early, late, lead_ps):
    """One search of the tree: leaf early at START_NS, the leaves in late lead_ps after it."""
    lines = ["decision path probe of wta_tree", f".include {ROOT / 'benches' / 'hit_driver.sp'}", "vdd vdd 0 {vdd}",
             "vpreb preb 0 pwl(0 0 0.1n 0 0.18n {vdd})", "veval eval 0 pwl(0 0 0.2n 0 0.28n {vdd})", "vstrobe strobe 0 0"]
    for leaf in range(16):
        if leaf == early or leaf in late:
            at = START_NS + (lead_ps / 1000 if leaf in late else 0)
            lines.append(f"vin{leaf} in{leaf} 0 pulse(0 {{vdd}} {at:g}n 80p 80p 20n 40n)")
        else:
            lines.append(f"vin{leaf} in{leaf} 0 0")
        lines.append(f"xd{leaf} in{leaf} hit{leaf} vdd 0 hit_driver")
    outputs = ["addr0", "addr1", "addr2", "addr3", "valid"]
    lines.append("xtree " + " ".join(f"hit{leaf}" for leaf in range(16)) + " preb eval strobe " + " ".join(outputs)
                 + " vdd 0 wta_tree")
    lines += [f"c{net} {net} 0 {LOAD}" for net in outputs]
    lines += [".control", "set num_threads=1", "tran 5p 5n", "let half = v(vdd)[0] / 2", "let supply = v(vdd)[0]"]
    for net in CROSSINGS:
        name = net.replace(".", "_")
        lines += [f"if vecmax(v({net})) > half and vecmin(v({net})) < half",
                  f"  meas tran t_{name} when v({net})=$&half cross=1", "end"]
    for net, idle in EXCURSIONS.items():
        name = net.replace(".", "_")
        lines += [f"let e_{name} = vecmax(abs(v({net}) - {idle} * supply)) / supply", f'echo "e_{name} = $&e_{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(netlist, corner, early, late, lead_ps=100):
    """{net: ps of its first crossing of vdd/2, or vdd fraction of a grant's largest excursion}."""
    folder = OUT / f"{corner.name}_{early}_{'_'.join(map(str, late))}"
    folder.mkdir(parents=True, exist_ok=True)
    printed = ngspice.execute(ngspice.bench(deck(early, late, lead_ps), corner, [Path(netlist).resolve()]), folder, 10)
    ngspice.check(printed)
    found = {}
    for line in printed.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name.startswith(("t_", "e_")):
            number = float(value.split()[0])
            found[name] = number * 1e12 if name.startswith("t_") else number
    return found


def main():
    parser = argparse.ArgumentParser(description="crossings along the decision path of one search of wta_tree")
    parser.add_argument("netlist", help="a netlist of wta_tree, schematic or extracted")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--pattern", action="append", required=True, help="EARLY:LATE,LATE,... such as 15:14")
    options = parser.parse_args()
    for name in options.corner:
        corner = corners.by_name(corners.grid(), name)
        for pattern in options.pattern:
            early, late = pattern.split(":")
            found = probe(options.netlist, corner, int(early), [int(leaf) for leaf in late.split(",")])
            print(f"{name} {pattern}: " + ", ".join(f"{key[2:]} {value:.0f}" if key.startswith("t_") else
                                                    f"{key[2:]} {value:.3f} vdd" for key, value in found.items()))


if __name__ == "__main__":
    main()
