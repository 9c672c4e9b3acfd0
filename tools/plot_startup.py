#!/usr/bin/env python3
"""Plot VOUT, READY and the trim code from a start-up bench's run folder."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def draw(folder, target, title):
    data = np.loadtxt(folder / "startup.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise SystemExit(f"{folder / 'startup.txt'} does not hold time, VOUT, READY and the code")
    time_us = data[:, 0] * 1e6
    vout, ready, code = data[:, 1], data[:, 3], data[:, 5]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    upper.plot(time_us, vout, label="VOUT")
    upper.plot(time_us, ready, label="READY", alpha=0.7)
    upper.axhspan(1.188, 1.212, color="green", alpha=0.15, label="1.2 V within 1 %")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.step(time_us, code, where="post")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time from the start of the run (us)")
    lower.set_ylim(-1, 32)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_startup.py RUN_FOLDER PNG [TITLE]")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    draw(folder, target, sys.argv[3] if len(sys.argv) > 3 else f"start-up, {folder.name}")


if __name__ == "__main__":
    main()
