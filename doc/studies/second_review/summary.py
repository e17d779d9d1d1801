import pathlib
import re
import sys

runs = pathlib.Path(sys.argv[1])
number = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+e[-+][0-9]+)")


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = number.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def table(prefix, columns):
    print("| run | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for log in sorted(runs.glob(prefix + "*.log")):
        values = figures(log)
        cells = ["%.4g" % values[c] if c in values else "missing" for c in columns]
        print("| " + log.stem + " | " + " | ".join(cells) + " |")
    print()


print("Written by doc/studies/second_review/run.sh, which runs summary.py on the logs in runs/.")
print()
table("az_", ["trip_settled", "k", "node1_min", "out_min", "residual_mv", "residual_in_mv", "settle_ns",
                "gm_trip", "tau_ns", "out_below_ns"])
table("noise_", ["idn", "vtrip", "gmn", "gmp", "gain", "hand_nv", "sim_1meg_nv", "sim_10meg_nv", "gamma_fit",
                 "window20_ns", "vn_window_mv", "vn_14ns_mv", "pair_3sigma_mv"])
table("mim_", ["slope_mv_ns", "cf_pf", "unit_ff", "unit_over_cf"])

print("| run | searches | window_ns | rms_mv | pair_3sigma_mv |")
print("|---|---|---|---|---|")
for result in sorted(runs.glob("jitter_*.jitter")):
    values = dict(line.split() for line in result.read_text().splitlines())
    print("| %s | %s | %s | %s | %s |" % (result.stem, values["searches"], values["window_ns"], values["rms_mv"],
                                         values["pair_3sigma_mv"]))
