#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of one sign-off run (make datasheet-plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import plot_startup  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent.parent / "model"))
import frame as readout  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# load step timing of benches/load_step.sp
RISE_S = 2e-6
FALL_S = 8e-6


def table(path, columns):
    if not path.is_file():
        raise SystemExit(f"missing {path}: run the bench first")
    with open(path) as lines:
        header = 1 if lines.readline().split()[0] == "time" else 0
    data = np.loadtxt(path, ndmin=2, skiprows=header)
    if data.shape[0] < 10 or data.shape[1] < columns:
        raise SystemExit(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a curve")
    return data


def save(figure, target, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def load_edges(spec, target, title):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        data = table(spec / "load_step" / corner / "load_step.txt", 2)
        time, vout = data[:, 0], data[:, 1]
        for axis, edge in zip(axes, (RISE_S, FALL_S)):
            window = (time > edge - 0.2e-6) & (time < edge + 2.5e-6)
            axis.plot((time[window] - edge) * 1e6, (vout[window] - 1.2) * 1e3, color=COLOURS[corner], label=corner)
    axes[0].set_title("load 0 to 10 mA in 0.3 us", fontsize=9)
    axes[1].set_title("load 10 to 0 mA in 0.3 us", fontsize=9)
    axes[0].set_ylabel("VOUT - 1.2 V (mV)")
    for axis in axes:
        axis.set_xlabel("time from the edge (us)")
        axis.axhspan(-60, 60, color="green", alpha=0.1)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    save(figure, target, title)


def loop_gain(spec, target, title):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    for corner in CORNERS:
        for load, style, name in (("0", "-", "0 mA"), ("0.01", "--", "10 mA")):
            data = table(spec / "loop" / f"{corner}_iload_{load}" / "loop.txt", 4)
            magnitude.semilogx(data[:, 0], data[:, 1], style, color=COLOURS[corner], label=f"{corner}, {name}")
            phase.semilogx(data[:, 0], data[:, 3], style, color=COLOURS[corner])
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 70)
    magnitude.legend(fontsize=7, ncol=3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, target, title)


def psrr(spec, target, title):
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for corner in CORNERS:
        for vdd, style in (("1.6", "-"), ("1.8", "--"), ("2.0", ":")):
            data = table(spec / "psrr" / f"{corner}_vdd_{vdd}" / "psrr.txt", 2)
            axis.semilogx(data[:, 0], -data[:, 1], style, color=COLOURS[corner], label=f"{corner}, {vdd} V")
    axis.axhline(25, color="black", linewidth=0.6)
    axis.axvline(100e3, color="black", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR at 10 mA (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    save(figure, target, title)


def noise(spec, target, title):
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for corner in CORNERS:
        data = table(spec / "noise" / corner / "noise.txt", 2)
        axis.loglog(data[:, 0], data[:, 1] * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise at 10 mA (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, target, title)


def model_step(spec, target, title):
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for corner in CORNERS:
        folder = spec / "model" / corner
        for name, style, label in (("transistor_step.txt", "-", "transistors"), ("model_step.txt", "--", "model")):
            data = table(folder / name, 2)
            window = (data[:, 0] > RISE_S - 0.2e-6) & (data[:, 0] < RISE_S + 1.5e-6)
            axis.plot((data[window, 0] - RISE_S) * 1e6, (data[window, 1] - 1.2) * 1e3, style, color=COLOURS[corner],
                      label=f"{corner}, {label}")
    axis.set_xlabel("time from the 0 to 10 mA edge (us)")
    axis.set_ylabel("VOUT - 1.2 V (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, target, title)


def frame(spec, target, title):
    data = table(spec / "model" / "tt" / "model_frame.txt", 2)
    load = readout.load_at(data[:, 0]) * 1e3
    figure, (whole, first) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100)
    starts, _ = readout.frame_pattern()
    window = data[:, 0] < starts[8]
    for axis, shown, label in [(whole, slice(None), "time (us)"), (first, window, "time (us), the first four lines")]:
        axis.plot(data[shown, 0] * 1e6, (data[shown, 1] - 1.2) * 1e3, linewidth=0.6, color="tab:blue")
        axis.set_xlabel(label)
        axis.set_ylabel("VOUT - 1.2 V (mV)", color="tab:blue")
        axis.grid(alpha=0.3)
        current = axis.twinx()
        current.plot(data[shown, 0] * 1e6, load[shown], linewidth=0.6, color="tab:grey")
        current.set_ylabel("load (mA)", color="tab:grey")
    save(figure, target, title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a sign-off run's spec folder, such as build/signoff/huldo/spec")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run named in each title")
    arguments = parser.parse_args()
    spec, out, run = arguments.spec, arguments.out, arguments.run
    if not spec.is_dir():
        raise SystemExit(f"missing run folder {spec}")
    out.mkdir(parents=True, exist_ok=True)

    plot_startup.draw(spec / "startup" / "tt", out / "startup_tt.png", f"start-up at tt, extracted blocks, {run}")
    print(f"wrote {out / 'startup_tt.png'}")
    load_edges(spec, out / "load_edges.png", f"load edges, extracted blocks, {run}")
    loop_gain(spec, out / "loop_gain.png", f"loop gain at 0 and 10 mA, extracted blocks, {run}")
    psrr(spec, out / "psrr.png", f"supply rejection, extracted blocks, {run}")
    noise(spec, out / "noise_density.png", f"output noise density, extracted blocks, {run}")
    model_step(spec, out / "model_step.png", f"load step, model against extracted blocks, {run}")
    frame(spec, out / "frame_tt.png", f"readout frame at tt, loop model, {run}")


if __name__ == "__main__":
    main()
