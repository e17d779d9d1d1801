from thorn_timer.engine import or_node

COLUMNS = (("tau_ns", "tau (ns)", "{:.3f}"), ("tau_equation_ns", "tau, equation (ns)", "{:.3f}"),
           ("one_to_y_ps", "a to y (ps)", "{:.1f}"), ("foot_skew_ps", "foot skew (ps)", "{:+.1f}"),
           ("one_to_ga_ps", "a to ga (ps)", "{:.1f}"), ("tree_path_ns", "tree path (ns)", "{:.3f}"),
           ("hold_fraction", "x held (of vdd)", "{:.4f}"), ("fight_fraction", "x in fight (of vdd)", "{:.4f}"))


def sizes_table(sizes):
    lines = ["| device | W (um) | L (um) |", "|---|---|---|"]
    for device, dimensions in sizes.items():
        lines.append(f"| {device} | {dimensions.get('w', '')} | {dimensions.get('l', '')} |")
    return "\n".join(lines)


def corner_table(results, names):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for name in names:
        figures = results[name]
        lines.append(f"| {name} | " + " | ".join(form.format(figures[key]) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines)


def summary(tau, constraint):
    limits = {limit.figure: limit for limit in or_node.LIMITS}[constraint.figure]
    bound = " to ".join(f"{value:g}" for value in (limits.min, limits.max) if value is not None)
    return (f"worst tau: {tau.value:.3f} ns at {tau.corner}\n"
            f"least margin: {constraint.figure} = {constraint.value:.4g} at {constraint.corner} "
            f"(limit {bound}, margin {constraint.margin:+.3f} of its scale)")
