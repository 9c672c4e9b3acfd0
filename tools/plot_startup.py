#!/usr/bin/env python3
"""Plot VOUT, READY and the trim code from a start-up bench's run folder."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load_step(folder):
    """Time, edge and size of the load step, read from the run folder's deck so that the caption
    always names the step that was simulated."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"missing {deck}: the caption needs the deck's load step")
    text = deck.read_text()
    step = re.search(r"(?m)^\.param .*\btstep=([\d.]+)u\b", text)
    source = re.search(r"(?m)^Iload VOUT 0 PWL\(0 0 \{tstep\} 0 \{tstep\+([\d.]+)u\} ([\d.]+)m\)", text)
    if not step or not source:
        raise SystemExit(f"{deck} gives no load step of the form tstep=...u and Iload ... PWL(0 0 {{tstep}} ...)")
    return float(step[1]), float(source[1]), float(source[2])


def draw(folder, target, title):
    data = np.loadtxt(folder / "startup.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise SystemExit(f"{folder / 'startup.txt'} does not hold time, VOUT, READY and the code")
    step_us, edge_us, step_ma = load_step(folder)
    time_us = data[:, 0] * 1e6
    vout, ready, code = data[:, 1], data[:, 3], data[:, 5]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.9), dpi=100)
    upper.plot(time_us, vout, label="VOUT")
    upper.plot(time_us, ready, label="READY", alpha=0.7)
    upper.axhspan(1.188, 1.212, color="green", alpha=0.15, label="1.2 V within 1 %")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.step(time_us, code, where="post")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time from the start of the run (us)")
    lower.set_ylim(-1, 32)
    for axis in (upper, lower):
        axis.axvline(step_us, color="grey", linestyle="--", linewidth=0.8)
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, "VOUT starts from a discharged rail with the logic in reset.\n"
                f"The load steps from 0 to {step_ma:g} mA at {step_us:g} us (dashed line) with a {edge_us:g} us edge.",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_startup.py RUN_FOLDER PNG [TITLE]")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    draw(folder, target, sys.argv[3] if len(sys.argv) > 3 else f"start-up, {folder.name}")


if __name__ == "__main__":
    main()
