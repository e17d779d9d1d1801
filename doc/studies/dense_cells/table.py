"""Per-net wiring and junction of or_node: wiring from an extracted netlist, junction from a netlist's ad, as, pd
and ps, with a zero-bias estimate from the tt models' cj, cjsw and cjswg."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import extracted  # noqa: E402

# cj in fF/um2, cjsw and cjswg in fF/um, of the tt models of nfet_01v8_lvt and pfet_01v8_lvt
JUNCTION = {"nfet": (1.2095, 0.03230, 0.17953), "pfet": (0.76536, 0.09160, 0.23916)}
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__([np]fet)_01v8_lvt\s+(.*)$")


def junctions(path):
    """{net: (um2, um, fF at zero bias)} of every drain and source in a netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        drain, source, kind, rest = match.groups()
        sizes = {key: float(value) for key, value in re.findall(r"(\w+)=([-0-9.eE+]+)", rest)}
        if "ad" not in sizes:
            raise ValueError(f"{path}: {line.split()[0]} has no junction sizes")
        area_cap, side, gate_side = JUNCTION[kind]
        for net, area, perimeter in ((drain, sizes["ad"], sizes["pd"]), (source, sizes["as"], sizes["ps"])):
            edge = sizes["w"]
            capacitance = area * area_cap + max(perimeter - edge, 0.0) * side + edge * gate_side
            old = found.get(net, (0.0, 0.0, 0.0))
            found[net] = (old[0] + area, old[1] + perimeter, old[2] + capacitance)
    return found


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: table.py EXTRACTED JUNCTION_NETLIST NET ...")
    wiring = extracted.wiring(sys.argv[1], sys.argv[3:])
    junction = junctions(sys.argv[2])
    print("| net | wiring (fF) | junction area (um2) | junction perimeter (um) | junction at 0 V (fF) |")
    print("|---|---|---|---|---|")
    for net in sys.argv[3:]:
        area, perimeter, capacitance = junction.get(net, (0.0, 0.0, 0.0))
        print(f"| {net} | {wiring[net]:.2f} | {area:.2f} | {perimeter:.2f} | {capacitance:.2f} |")


if __name__ == "__main__":
    main()
