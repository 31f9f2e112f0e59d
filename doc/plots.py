#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from a model bench run
# ----------------------------------------------------------------------------

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model, model_blocks      # noqa: E402
from measure.edges import read_wrdata        # noqa: E402

SIZE = (6.0, 3.2)
DPI = 100
TRANSFER_POINTS = 3000


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def linearity(run, output):
    """DNL and INL of both halves' phase bins."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for held, measured, marker in (("start", "stop", "o"), ("stop", "start", "s")):
        table = np.loadtxt(os.path.join(run, f"{held}_held", "density.txt"))
        order = np.argsort(table[:, 0])
        upper.plot(table[order, 0], table[order, 1], marker=marker, markersize=3, label=f"{measured} half")
        lower.plot(table[order, 0], table[order, 2], marker=marker, markersize=3, label=f"{measured} half")
    for axis, name, limit in ((upper, "DNL (LSB)", 0.5), (lower, "INL (LSB)", 1.0)):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
        axis.axhline(-limit, color="grey", linewidth=0.8, linestyle="--")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("phase bin")
    save(figure, os.path.join(output, "model_linearity.png"))


def transfer(run, output):
    """Code against interval, stop half moving."""
    folder = os.path.join(run, "start_held")
    rows = np.loadtxt(os.path.join(folder, "stimulus.txt"))[:TRANSFER_POINTS]
    readings = model.read_codes(os.path.join(folder, "codes.txt"), rows[:, 0].astype(int))
    interval = (rows[:, 2] - rows[:, 1]) / 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(interval, [code for code, _ in readings], ".", markersize=2)
    axis.set_xlabel("interval (ns)")
    axis.set_ylabel("code (LSB)")
    axis.grid(alpha=0.3)
    save(figure, os.path.join(output, "model_transfer.png"))


def nodes(run, output):
    """Ring 0's five nodes from enable to lock."""
    _, names = model_blocks.ring_probes()
    waves = read_wrdata(os.path.join(run, "ring_waves.txt"), names)
    figure, axis = plt.subplots(figsize=SIZE)
    for stage in range(5):
        time, value = waves[f"n_r0_s{stage}"]
        inside = time < 2e-9
        axis.plot(time[inside] * 1e9, value[inside], linewidth=1, label=f"n_r0_s{stage}")
    time, level = waves["vref"]
    axis.plot(time[time < 2e-9] * 1e9, level[time < 2e-9], "k--", linewidth=0.8, label="decision level")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(output, "ccro_nodes.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py MODEL_RUN_FOLDER OUTPUT_FOLDER")
    run, output = sys.argv[1:]
    linearity(run, output)
    transfer(run, output)
    nodes(run, output)


if __name__ == "__main__":
    main()
