from thorn_timer.engine import or_node

COLUMNS = (("tree_path_ns", "leaf to valid (ns)", "{:.3f}"), ("head_start_ps", "head start (ps)", "{:.1f}"),
           ("wrong", "wrong bits", "{:.0f}"), ("x_skew_ps", "x skew, 3 levels (ps)", "{:+.1f}"),
           ("tau_ns", "root tau (ns)", "{:.3f}"), ("tau_equation_ns", "root tau, equation (ns)", "{:.3f}"),
           ("hold_fraction", "x held (of vdd)", "{:.4f}"), ("fight_fraction", "x in fight (of vdd)", "{:.4f}"))
# Nets of each node cell whose wiring every round reports
REPORTED = {"or_node": ("x", "f", "o1", "o2", "y", "gan", "gbn"), "or_node_high": ("x", "f", "o1", "o2", "y", "ga", "gb")}


def sizes_table(sizes):
    lines = ["| cell | device | W (um) | L (um) |", "|---|---|---|---|"]
    for cell, devices in sizes.items():
        for device, dimensions in devices.items():
            lines.append(f"| {cell} | {device} | {dimensions.get('w', '')} | {dimensions.get('l', '')} |")
    return "\n".join(lines)


def corner_table(results, names):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for name in names:
        figures = results[name]
        lines.append(f"| {name} | " + " | ".join(form.format(figures[key]) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines)


def wiring_table(rounds):
    """Each round's wiring in fF on the reported nets of the node cells, and the largest move of any net."""
    columns = [(cell, net) for cell, nets in REPORTED.items() for net in nets]
    lines = ["| round | " + " | ".join(f"{cell}.{net}" for cell, net in columns) + " | largest move |",
             "|---" * (len(columns) + 2) + "|"]
    for index, (drawn, moved) in enumerate(rounds, 1):
        cells = [f"{drawn.wiring[cell][net]:.2f}" for cell, net in columns]
        most = "first" if moved is None else f"{max(moved.values()):.1%} ({max(moved, key=moved.get)})"
        lines.append(f"| {index} | " + " | ".join(cells) + f" | {most} |")
    return "\n".join(lines)


def summary(path, constraint):
    limit = {limit.figure: limit for limit in or_node.LIMITS}[constraint.figure]
    bound = " to ".join(f"{value:g}" for value in (limit.min, limit.max) if value is not None)
    return (f"longest leaf to valid: {path.value:.3f} ns at {path.corner} (budget {or_node.PATH_BUDGET_NS} ns)\n"
            f"least margin of a constraint: {constraint.figure} = {constraint.value:.4g} at {constraint.corner} "
            f"(limit {bound}, margin {constraint.margin:+.3f} of its scale)")
