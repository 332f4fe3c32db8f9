#!/usr/bin/env python3
"""Tuning curves of a vco bench run: frequency and local gain of every band against vctrl."""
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


# slope over +-0.05 V at each level that has both neighbours, in MHz/V
def local_gains(points):
    by_control = {round(control, 3): frequency for control, frequency in points}
    gains = []
    for control in sorted(by_control):
        below, above = round(control - 0.05, 3), round(control + 0.05, 3)
        if below in by_control and above in by_control:
            gains.append((control, (by_control[above] - by_control[below]) / 0.1 * 1e3))
    return gains


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py VCO_TABLE CORNER OUTPUT.png")
    table, corner, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    curves = read_table(table)

    figure, (tuning, gain) = plt.subplots(2, 1, figsize=(6.4, 7.0), sharex=True)
    for band in sorted(curves):
        points = sorted(curves[band])
        color = plt.cm.viridis(band / 15)
        tuning.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1, color=color)
        gains = local_gains(points)
        gain.plot([g[0] for g in gains], [g[1] for g in gains], marker=".", linewidth=1, color=color)
    tuning.axhspan(6.24, 6.56, color="0.9", zorder=0)
    tuning.axvspan(0.3, 0.9, color="0.95", zorder=0)
    gain.axvspan(0.3, 0.9, color="0.95", zorder=0)
    tuning.set_ylabel("VCO frequency (GHz)")
    gain.set_ylabel("local gain over +-0.05 V (MHz/V)")
    gain.set_xlabel("vctrl (V)")
    gain.set_ylim(bottom=0)
    for axes in (tuning, gain):
        axes.grid(True, linewidth=0.3)
    tuning.set_title(f"hokan-lo tuning curves, bands 0 to 15, {corner} (schematic)", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
