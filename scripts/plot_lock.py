#!/usr/bin/env python3
"""Lock transient of a loop bench run at typ: detector phase error per reference cycle of the
transistor loop and of the model on the same start, and vctrl."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_cycles(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no cycles")
    return [int(row["cycle"]) for row in rows], [float(row["error_ps"]) for row in rows]


def read_model(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no cycles")
    return [int(row["cycle"]) for row in rows], [float(row["error_s"]) * 1e12 for row in rows]


def read_vctrl(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise SystemExit(f"{path} holds no vctrl trace")
    return [float(row["time_ns"]) for row in rows], [float(row["vctrl_v"]) for row in rows]


def window_means(times, values, width):
    """Means over consecutive windows of the given width, which hide the
    ripple that the tanks leave on vctrl at twice their frequency."""
    sums = {}
    for t, v in zip(times, values):
        key = int(t // width)
        total, count = sums.get(key, (0.0, 0))
        sums[key] = (total + v, count + 1)
    # a last window cut short by the end of the run is left out
    keys = [k for k in sorted(sums) if (k + 1) * width <= times[-1]]
    return [(k + 0.5) * width for k in keys], [sums[k][0] / sums[k][1] for k in keys]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    cycles, errors = read_cycles(folder / "loop_cycles.csv")
    model_cycles, model_errors = read_model(folder / "model_cycles.csv")
    times, vctrl = read_vctrl(folder / "loop_vctrl.csv")
    times, vctrl = window_means(times, vctrl, 5.0)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=False)
    top.plot(cycles, errors, marker=".", linewidth=1, label="transistors (schematic)")
    top.plot(model_cycles, model_errors, linewidth=1, linestyle="--", label="model")
    tail = sum(errors[-20:]) / len(errors[-20:])
    top.axhspan(tail - 25, tail + 25, color="0.9")
    top.legend(fontsize=8)
    top.set_xlabel("reference cycle after release")
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(times, vctrl, marker=".", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl, 5 ns means (V)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("hokan-lo lock transient at typ, loop bench: whole transistor loop (schematic) and model", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
