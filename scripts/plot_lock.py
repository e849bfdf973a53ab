# ============================================================================
# plot_lock.py            lock transient plot from the loop bench log
# ============================================================================
"""Plots the phase error of every reference cycle of both loop runs, with the model's."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(
    r"^(settle|xtor) cycle\s+(\d+)\s+phase error\s+(-?[\d.]+) ps\s+from lock point\s+(-?[\d.]+) ps"
    r"(?:\s+model\s+(-?[\d.]+) ps)?")


def read_cycles(path):
    runs = {"settle": [], "xtor": []}
    models = {"settle": [], "xtor": []}
    corner = "unknown corner"
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if match:
                runs[match.group(1)].append(float(match.group(4)))
                if match.group(5) is not None:
                    models[match.group(1)].append(float(match.group(5)))
            elif line.startswith("# corner "):
                corner = line.split()[2].rstrip(",")
    if not runs["settle"] or not runs["xtor"]:
        raise SystemExit(f"plot_lock: {path} holds no cycle lines of both runs")
    for run in models:
        if models[run] and len(models[run]) != len(runs[run]):
            raise SystemExit(f"plot_lock: {path} gives the model on only some {run} cycles")
    return runs, models, corner


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py LOOP_LOG OUTPUT.png")
    runs, models, corner = read_cycles(sys.argv[1])
    figure, (settle, xtor) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    settle.plot(range(1, len(runs["settle"]) + 1), runs["settle"], ".-", markersize=2, label="bench")
    settle.set_title("settling run (behavioural oscillator)", fontsize=9)
    xtor.plot(range(1, len(runs["xtor"]) + 1), runs["xtor"], ".-", markersize=3, color="C3", label="bench")
    xtor.set_title("all-transistor run, reference step at cycle 6", fontsize=9)
    for run, axis in (("settle", settle), ("xtor", xtor)):
        if models[run]:
            axis.plot(range(1, len(models[run]) + 1), models[run], "--", color="0.3",
                      linewidth=0.8, label="model")
            axis.legend(fontsize=7)
        axis.axhspan(-10, 10, color="0.9")
        axis.set_xlabel("reference cycle")
        axis.grid(True, linewidth=0.3)
    settle.set_ylabel("phase error from lock point (ps)")
    figure.suptitle(f"loop bench, {corner}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
