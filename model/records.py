#!/usr/bin/env python3
"""Long records on the HULDO loop model, fitted at typical: 10 ms of output noise against the model's .noise."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

RECORD = 10e-3
STEP = 2e-6
SEED = 20261224
BAND = (100.0, 100e3)


def input_noise(white, flicker, count, step, seed):
    """Seeded samples whose density is white + flicker / f (V2/Hz), shaped in the frequency domain."""
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, step)
    density = np.zeros_like(frequency)
    density[1:] = white + flicker / frequency[1:]
    spectrum = (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    spectrum *= np.sqrt(density * count / (4 * step))
    spectrum[0] = 0
    return np.fft.irfft(spectrum, count)


def band_rms(samples, step, low, high):
    """RMS of a uniformly sampled record within a band, from its one-sided periodogram with a Hann window."""
    samples = np.asarray(samples, float) - np.mean(samples)
    if len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise fit.FitError("the record is too short or not finite")
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft(samples * window)
    frequency = np.fft.rfftfreq(len(samples), step)
    density = 2 * step * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise fit.FitError("the record does not resolve the band")
    return math.sqrt(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def run(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode or any(line.lstrip().startswith(("Error", "ERROR")) for line in text.split("\n")):
        raise fit.FitError(f"ngspice failed on {name}")
    return text


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model-records").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulated = folder / "sim"
    # a fit left in the folder is reused; make model-records empties the folder first
    if not (simulated / "spec/model/tt/model_card.spice").exists():
        subprocess.run(["signoff", "sim", "signoff/huldo.toml", "model", "--corner", "tt", "-j", "1", "--samples", "0",
                        "--out", str(simulated)], cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero on the missed frame_droop row, so the fitted card is what counts
    card_path = simulated / "spec/model/tt/model_card.spice"
    log = simulated / "spec/model/tt/command.log"
    if not card_path.exists() or not log.exists() or "undershoot_error_pct" not in log.read_text():
        raise fit.FitError("the model bench at tt gave no fitted model")
    card = card_path.read_text()
    values = {line.split("=")[0][2:]: float(line.split("=")[1]) for line in card.split("\n") if line.startswith("+ ")}
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {ROOT / 'build/huldo_loop.osdi'}\n")
    loop = ["Vsupply VIN 0 1.8", "Nloop VIN 0 VREF VOUT VOUT huldo_loop_fitted", "Crail VOUT 0 100p", "Rload VOUT 0 120", card]

    # .noise on the model, reference noiseless
    text = run(folder, "model_noise", ["* HULDO model output noise at 10 mA", "Vreference VREF 0 0.9 AC 1"] + loop + [
        ".control", "set num_threads=1", "noise v(VOUT) Vreference dec 20 100 100k", "setplot noise2",
        "let noise_uvrms = onoise_total * 1e6", "print noise_uvrms", ".endc", ".end"])
    analysed = fit.figures(text)["noise_uvrms"]

    # the same noise as a seeded record at REF, which the loop sees as the amplifier's input; the
    # divider's and the run switch's thermal noise join the amplifier's white part at 27 C
    count = int(round(RECORD / STEP))
    thermal = 4 * 1.380649e-23 * 300.15 * (values["ratio"] * (1 - values["ratio"]) * values["rdiv"] + values["rswitch"])
    samples = input_noise(values["noise_white"] + thermal, values["noise_flicker"], count, STEP, SEED)
    # inline PWL points, since the source reads no file in this ngspice
    points = [f"+ {k * STEP:.9e} {0.9 + value:.9e}" for k, value in enumerate(samples)]
    run(folder, "model_noise_record", ["* HULDO model, 10 ms of output noise", "Vreference VREF 0 PWL("] + points + ["+ )"] + loop + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save VOUT",
        f"tran {STEP:.3g} {RECORD:.6g} 0 {STEP / 2:.3g}", f"linearize VOUT", "let out = v(VOUT)",
        "wrdata record.txt out", ".endc", ".end"])
    table = fit.read_table(folder / "record.txt", 2)
    settled = table[:, 0] >= 1e-3
    recorded = band_rms(table[settled, 1], table[1, 0] - table[0, 0], *BAND)
    source_rms = band_rms(samples, STEP, *BAND) / values["ratio"]
    print(f"noise_uvrms = {analysed:.4g}")
    print(f"record_noise_uvrms = {1e6 * recorded:.4g}")
    print(f"record_input_over_ratio_uvrms = {1e6 * source_rms:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, KeyError) as failure:
        print(f"model record failed: {failure}", file=sys.stderr)
        sys.exit(1)
