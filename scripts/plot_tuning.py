# ============================================================================
# plot_tuning.py          oscillator band coverage from the vco bench
# ============================================================================
"""Plots each band's frequency at both ends of the control window."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bands(path):
    bands, kvco = {}, []
    with open(path) as table:
        for line in table:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "band":
                bands.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] == "kvco":
                kvco.append((float(words[2]), float(words[3])))
    if len(bands) != 32:
        raise SystemExit(f"plot_tuning: {path} holds {len(bands)} bands, not 32")
    return bands, kvco


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py VCO_BANDS.txt CORNER OUTPUT.png")
    bands, kvco = read_bands(sys.argv[1])
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, points in sorted(bands.items()):
        points.sort()
        axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], "-", linewidth=0.8,
                  color=plt.cm.viridis(band / 31))
    if kvco:
        kvco.sort()
        axis.plot([v for v, _ in kvco], [f / 1e9 for _, f in kvco], "k.", markersize=4)
    axis.axhspan(4.4, 4.6, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"vco bench, {sys.argv[2]}, schematic: bands 0 to 31, ends of the window",
                   fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
