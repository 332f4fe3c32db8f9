#!/usr/bin/env python3
"""Tuning curves of a vco bench run: frequency of every band against vctrl."""
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = defaultdict(list)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise SystemExit(f"{path} line {number} is not 'band control frequency'")
            band, control, frequency = int(words[0]), float(words[1]), float(words[2])
            curves[band].append((control, frequency / 1e9))
    if not curves:
        raise SystemExit(f"{path} holds no bands")
    return curves


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py VCO_TABLE CORNER OUTPUT.png")
    table, corner, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    curves = read_table(table)

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1,
                  color=plt.cm.viridis(band / 15))
    axes.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"hokan-lo tuning curves, bands 0 to 15, {corner} (schematic)", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
