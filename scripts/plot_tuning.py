# ============================================================================
# plot_tuning.py          oscillator tuning curves from the vco bench
# ============================================================================
"""Plots every band's tuning curve from the points that vco_post.tcl writes."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BANDS = 32
LEAST_POINTS = 5


def read_curves(path):
    curves = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 4:
                raise SystemExit(f"plot_tuning: {path} line {number} is garbled: {line.strip()!r}")
            band, vctrl, frequency, _ = int(words[0]), float(words[1]), float(words[2]), words[3]
            curves.setdefault(band, []).append((vctrl, frequency))
    if sorted(curves) != list(range(BANDS)):
        raise SystemExit(f"plot_tuning: {path} holds {len(curves)} bands, not {BANDS}")
    short = [band for band, points in curves.items() if len(points) < LEAST_POINTS]
    if short:
        raise SystemExit(f"plot_tuning: bands {short} have fewer than {LEAST_POINTS} points")
    return curves


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py VCO_CURVES.txt CORNER RUN_FOLDER OUTPUT.png")
    curves_path, corner, run_folder, output = sys.argv[1:]
    curves = read_curves(curves_path)

    figure, axis = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], ".-", linewidth=0.8,
                  markersize=3, color=plt.cm.viridis(band / (BANDS - 1)))
    axis.axhspan(4.4, 4.6, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"schematic, signoff sim signoff/chargeramp.toml vco --corner {corner}\n"
                   f"run {run_folder}: bands 0 to 31", fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
