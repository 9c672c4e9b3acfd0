#!/usr/bin/env python3
"""Fits the HULDO loop model from block benches at one corner and compares its load step, noise and loop
margins with the transistors'."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import frame as readout

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = ["buf_1", "buf_2", "inv_1", "inv_2", "and2_1"]
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

class FitError(Exception):
    pass


# Reading ngspice output

def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise FitError(f"figure {name} is not a number: {value}")
        if not math.isfinite(found[name]):
            raise FitError(f"figure {name} is not finite: {value}")
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{source} printed no {missing[0]}")
    return found


def read_table(path, columns):
    """Columns of a wrdata file with vector names, checked for count and finite values."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path.name} holds a value that is not a number")
    if data.ndim != 2 or len(data) < 3 or data.shape[1] != len(names) or len(names) != columns:
        raise FitError(f"{path.name} has {len(data)} rows of {len(names)} columns, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds values that are not finite")
    return data


def complex_columns(data):
    """Frequency and complex vectors of an AC wrdata table (real and imaginary parts side by side)."""
    frequency = data[:, 0]
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range((data.shape[1] - 1) // 2)]


# Least squares

def levenberg_marquardt(residual, start, lower, upper, iterations=200):
    """Bounded Levenberg-Marquardt on parameters scaled to their start values."""
    start = np.asarray(start, float)
    scale = np.where(start != 0, np.abs(start), 1.0)
    lower = np.asarray(lower, float) / scale
    upper = np.asarray(upper, float) / scale
    x = start / scale

    def cost(point):
        value = residual(point * scale)
        return value, float(value @ value)

    value, total = cost(x)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(value), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved * scale) - value) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ value
        improved = False
        for _ in range(30):
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(x + change, lower, upper)
            trial_value, trial_total = cost(trial)
            if trial_total < total:
                improved = True
                shrink = (total - trial_total) / max(total, 1e-300)
                x, value, total = trial, trial_value, trial_total
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved or shrink < 1e-10:
            break
    return x * scale, math.sqrt(total / len(value))


def check_bounds(name, values, bounds):
    for key, (low, high) in bounds.items():
        value = values[key]
        span = high - low
        if not (low + 1e-6 * span < value < high - 1e-6 * span):
            raise FitError(f"{name}: {key} = {value:.4g} is at or outside its bounds [{low:.4g}, {high:.4g}]")


def fit(name, residual, bounds, start):
    keys = list(bounds)
    solution, error = levenberg_marquardt(residual, [start[key] for key in keys],
                                          [bounds[key][0] for key in keys], [bounds[key][1] for key in keys])
    values = dict(zip(keys, solution))
    check_bounds(name, values, bounds)
    return values, error


# Pass device

def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def pass_current(law, vsg, vsd, ut):
    """The model's pass-device law (huldo_loop.va, pass device)."""
    shifted = vsg - law["vth"] + law["dibl"] * vsd
    inversion = softplus(shifted / (2 * law["n_pass"] * ut))
    return law["ispec"] * inversion ** law["alpha"] * (1 + law["lambda"] * vsd)


PASS_BOUNDS = {"ispec": (1e-7, 10.0), "vth": (0.1, 1.5), "n_pass": (0.8, 3.0), "dibl": (0.0, 0.5),
               "lambda": (-1.0, 5.0), "alpha": (0.5, 3.0)}


def fit_pass_law(vsg, vsd, current, ut):
    """Relative error from 20 uA to 30 mA, where the regulator works."""
    used = (current > 20e-6) & (current < 30e-3)
    if used.sum() < 20:
        raise FitError("the pass device sweep holds too few points between 20 uA and 30 mA")
    vsg, vsd, current = vsg[used], vsd[used], current[used]

    def residual(point):
        law = dict(zip(PASS_BOUNDS, point))
        return np.log(np.maximum(pass_current(law, vsg, vsd, ut), 1e-15) / current)

    # a few starting thresholds, since the corners move it by 0.3 V and one start can settle on a bound
    best = None
    for threshold in [0.5, 0.7, 0.9, 1.1]:
        start = {"ispec": 1e-2, "vth": threshold, "n_pass": 1.2, "dibl": 0.05, "lambda": 0.2, "alpha": 1.0}
        try:
            values, error = fit("pass device law", residual, PASS_BOUNDS, start)
        except FitError as failure:
            last = failure
            continue
        if best is None or error < best[1]:
            best = (values, error)
    if best is None:
        raise last
    return best


def fit_admittance(frequency, gate, drain):
    """Gate and drain admittance of the pass cell with VIN and VOUT held: Cgs, Cgd, the Miller capacitor and Rz.
    The Miller branch is a capacitor at low frequency and its resistor far above the zero, so the capacitances
    are read at the ends of the sweep and the resistor from the real part at the top decade. The Miller
    capacitor's direct share, which has no resistor, is read with Cgd."""
    omega = 2 * np.pi * frequency
    low = (frequency >= 5e3) & (frequency <= 30e3)
    high = (frequency >= 50e6) & (frequency <= 200e6)
    if low.sum() < 2 or high.sum() < 2:
        raise FitError("the pass cell's AC sweep does not reach 10 kHz and 100 MHz")
    through_low = np.median(drain[low].imag / omega[low])
    through_high = np.median(drain[high].imag / omega[high])
    total_high = np.median(gate[high].imag / omega[high])
    resistance = 1 / np.median(gate[high].real)
    values = {"cgd": through_high, "cc": through_low - through_high, "cgs": total_high - through_high, "rz": resistance}
    bounds = {"cgd": (1e-15, 5e-12), "cc": (0.1e-12, 30e-12), "cgs": (1e-15, 10e-12), "rz": (100.0, 100e3)}
    check_bounds("pass cell admittance", values, bounds)
    return values


def fit_network(frequency, admittance):
    """Capacitance of what hangs on the gate besides the pass cell and the core, read from 50 kHz to 1 MHz."""
    band = (frequency >= 50e3) & (frequency <= 1e6)
    if band.sum() < 2:
        raise FitError("the gate network's AC sweep does not cover 50 kHz to 1 MHz")
    values = {"cgate": float(np.median(admittance[band].imag / (2 * np.pi * frequency[band])))}
    check_bounds("gate network", values, {"cgate": (1e-15, 10e-12)})
    return values


# Error amplifier

AMP_BOUNDS = {"n_pair": (0.8, 4.0), "offset": (-0.03, 0.03)}
MIRROR_BOUNDS = {"vsg_mirror": (0.2, 1.7), "n_mirror": (0.8, 5.0)}
STEP_TIMES = [10e-9, 200e-9]


def fit_amplifier(fb, out_current, reference, ut, itail):
    """Output current into OUT against FB, OUT held: a tanh of the pair with the measured tail current, fitted
    within 50 mV of REF."""
    used = np.abs(fb - reference) <= 0.0501
    if used.sum() < 10:
        raise FitError("the amplifier sweep holds too few points within 50 mV of REF")
    fb, out_current = fb[used], out_current[used]

    def residual(point):
        n_pair, offset = point
        return (itail * np.tanh((fb - reference - offset) / (2 * n_pair * ut)) - out_current) / 1e-6

    return fit("amplifier transfer", residual, AMP_BOUNDS, {"n_pair": 1.4, "offset": 0.0})


def fit_mirror(vsg, fb_current, itail, itrim, ut):
    """Diode law of the mirror load, VSG of DIODE against its current, from the DC sweep. The diode carries the FB
    side's current less the DAC's; points under a tenth of half the tail are left out, since there that difference
    is mostly the error of the tail current."""
    current = fb_current - itrim
    used = current > 0.05 * itail
    if used.sum() < 10:
        raise FitError("the amplifier sweep holds too few points with the mirror on")
    vsg, current = vsg[used], current[used]

    def residual(point):
        vsg_mirror, n_mirror = point
        return np.log(0.5 * itail * np.exp((vsg - vsg_mirror) / (n_mirror * ut)) / current)

    start = {"vsg_mirror": float(np.median(vsg)), "n_mirror": 1.5}
    return fit("mirror law", residual, MIRROR_BOUNDS, start)


def fit_mirror_pole(frequency, diode):
    """Pole of DIODE against FB with OUT held, from 10 kHz to 20 MHz: the FB side's current through a short lag into
    the diode's pole, plus the feedthrough of M1's gate-drain capacitance."""
    used = (frequency >= 5e3) & (frequency <= 20e6)
    if used.sum() < 20 or frequency[0] > 20e3 or frequency[-1] < 20e6:
        raise FitError("the DIODE response does not cover 10 kHz to 20 MHz")
    s = 2j * np.pi * frequency[used]
    measured = diode[used]
    if np.median(measured[:3].real) >= 0:
        raise FitError("DIODE rises with FB, so the mirror's sense is wrong")
    bounds = {"gain": (0.01, 100.0), "tau_mirror": (0.1e-9, 1e-6), "tau_drive": (1e-12, 100e-9), "feedthrough": (-1.0, 1.0)}

    def residual(point):
        gain, tau_mirror, tau_drive, feedthrough = point
        error = (-gain / ((1 + s * tau_mirror) * (1 + s * tau_drive)) + feedthrough - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    start = {"gain": -float(measured[0].real), "tau_mirror": 20e-9, "tau_drive": 2e-9, "feedthrough": 0.0}
    values, _ = fit("mirror pole", residual, bounds, start)
    return values["tau_mirror"]


def mirror_doublet(s, tau_mirror):
    """The REF side's half of the transconductance at once, the FB side's through the mirror's pole."""
    return 0.5 * (1 + 1 / (1 + s * tau_mirror))


def fit_amplifier_ac(frequency, transconductance, output, tau_mirror):
    """gm and the pair's lag from the transconductance, output conductance and capacitance from the output
    admittance. The lag is one pole read from the phase between 1 and 5 MHz, near the loop's crossover, once the
    mirror's doublet is taken out."""
    omega = 2 * np.pi * frequency
    flat = (frequency >= 5e3) & (frequency <= 30e3)
    band = (frequency >= 1e6) & (frequency <= 5e6)
    cap_band = (frequency >= 50e3) & (frequency <= 500e3)
    if flat.sum() < 2 or band.sum() < 2 or cap_band.sum() < 2:
        raise FitError("the amplifier's AC sweep does not cover 10 kHz to 5 MHz")
    gm = np.median(transconductance[flat].real)
    if gm <= 0:
        raise FitError(f"the amplifier's transconductance is {gm:.3g} S, so the sense is wrong")
    ratio = transconductance[band] / gm / mirror_doublet(1j * omega[band], tau_mirror)
    tau = np.median(-ratio.imag / ratio.real / omega[band])
    # i(Vhold) flows into the source, so the core's own admittance is its negative
    gout = -np.median(output[flat].real)
    cout = -np.median(output[cap_band].imag / omega[cap_band])
    values = {"gm": gm, "tau_amp": tau, "gout": gout, "cout": cout}
    bounds = {"gm": (1e-6, 10e-3), "tau_amp": (0.1e-9, 1e-6), "gout": (1e-9, 1e-4), "cout": (1e-15, 10e-12)}
    check_bounds("amplifier AC", values, bounds)
    return values


def fit_feedback_lag(frequency, tap, ratio):
    """Lag from VOUT to the amplifier's FB through the divider and the run switch, one pole read from the phase
    between 1 and 5 MHz, and checked against the divider's ratio at 10 kHz."""
    omega = 2 * np.pi * frequency
    flat = (frequency >= 5e3) & (frequency <= 30e3)
    band = (frequency >= 1e6) & (frequency <= 5e6)
    if flat.sum() < 2 or band.sum() < 2 or frequency[-1] < 5e6:
        raise FitError("the feedback path's AC sweep does not cover 10 kHz to 5 MHz")
    gain = float(np.median(tap[flat].real))
    if abs(gain - ratio) > 0.02 * ratio:
        raise FitError(f"the feedback path passes {gain:.4g} of VOUT at 10 kHz, where the divider's ratio is {ratio:.4g}")
    response = tap[band] / gain
    tau = float(np.median(-response.imag / response.real / omega[band]))
    check_bounds("feedback lag", {"tau_fb": tau}, {"tau_fb": (1e-12, 1e-6)})
    return tau


def step_figures(time_points, current, edge, prefix):
    """Sink current after FB falls and source current after it rises, at STEP_TIMES past the edge, each from its
    level just before the edge. current holds the fall and the rise as two columns."""
    if time_points[-1] < edge + STEP_TIMES[-1] or not np.all(np.isfinite(current)):
        raise FitError(f"the amplifier step stops before {1e9 * (edge + STEP_TIMES[-1]):.0f} ns or is not finite")
    found = {}
    for column, sense, name in [(0, -1, "sink"), (1, 1, "source")]:
        before = np.interp(edge - 1e-9, time_points, current[:, column])
        for delay in STEP_TIMES:
            change = sense * (np.interp(edge + delay, time_points, current[:, column]) - before)
            found[f"{prefix}amp_{name}_{1e9 * delay:.0f}ns_ua"] = 1e6 * change
    if min(found.values()) <= 0:
        raise FitError(f"the amplifier step moves the wrong way: {found}")
    return found


# Spike reducers

LAGS = 4
REDUCER_BOUNDS = {"gain": (0.1e-6, 1e-3), "threshold": (0.0, 5.0), "limit": (1e-6, 1e-3), "tau": (0.2e-9, 200e-9),
                  "half": (1e-6, 20e-3), "power": (0.3, 12.0)}
KNEE = 0.05


def reducer_response(params, time_points, slope, load):
    """The model's boost (huldo_loop.va, spike reducers) for slopes in V/us, by exact steps of the lag chain.
    slope holds one ramp, or one ramp a row with load holding each row's pass current."""
    single = np.ndim(slope) == 1
    slope = np.atleast_2d(slope)
    load = np.broadcast_to(np.asarray(load, float), (slope.shape[0],))
    states = np.zeros((LAGS, slope.shape[0]))
    each = params["tau"] / LAGS
    last = np.zeros((len(time_points), slope.shape[0]))
    for k in range(1, len(time_points)):
        decay = math.exp(-(time_points[k] - time_points[k - 1]) / each)
        driving = slope[:, k - 1]
        for stage in range(LAGS):
            previous = states[stage].copy()
            states[stage] = driving + (previous - driving) * decay
            driving = 0.5 * (previous + states[stage])
        last[k] = states[-1]
    share = 1 / (1 + (np.maximum(load, 1e-9) / params["half"]) ** params["power"])
    drive = params["gain"] * KNEE * softplus((last - params["threshold"]) / KNEE)
    output = params["limit"] * np.tanh(drive / params["limit"]) * share
    output[0] = 0.0
    return output[:, 0] if single else output.T


def fit_reducer(cases, name="reducer"):
    """cases: (time, slope in V/us, pass current, measured boost) for each ramp; the fit runs on a 0.5 ns grid.
    name is the side, as the error messages give it."""
    time_points = cases[0][0]
    grid = np.arange(time_points[0], time_points[-1], 0.5e-9)
    slopes = np.array([np.interp(grid, t, slope) for t, slope, _, _ in cases])
    loads = np.array([load for _, _, load, _ in cases])
    boosts = np.array([np.interp(grid, t, boost) for t, _, _, boost in cases])
    if not np.all(np.isfinite(boosts)) or not np.all(np.isfinite(slopes)):
        raise FitError(f"the {name} boost holds values that are not finite")
    peak = float(np.max(boosts))
    if peak < 1e-6:
        raise FitError(f"the {name} gives under 1 uA on every ramp")
    if -float(np.min(boosts)) > 0.5 * peak:
        raise FitError(f"the {name} boost runs from {1e6 * np.min(boosts):.3g} to {1e6 * peak:.3g} uA, so its sense is wrong")

    def residual(point):
        params = dict(zip(REDUCER_BOUNDS, point))
        return ((reducer_response(params, grid, slopes, loads) - boosts) / peak).ravel()

    start = {"gain": peak / 3, "threshold": 0.5, "limit": peak * 1.2, "tau": 10e-9, "half": 0.5e-3, "power": 1.5}
    return fit(f"{name} boost", residual, REDUCER_BOUNDS, start)


# Noise

def fit_noise(frequency, density):
    """Input-referred density (V/rtHz) as white plus flicker, each point weighted by its own power."""
    if len(frequency) < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise FitError("the amplifier's noise density is short, not finite or not positive")
    if frequency[0] > 200 or frequency[-1] < 50e3:
        raise FitError("the amplifier's noise density does not cover 200 Hz to 50 kHz")
    power = density ** 2
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise FitError(f"the noise density gives white {white:.3g} and flicker {flicker:.3g} V2/Hz")
    return {"noise_white": white, "noise_flicker": flicker}


# Simulation

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as missing:
            raise FitError(f"the corner's environment is incomplete: {missing}")
        self.ut = BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)
        self.cells = self.folder / "model_cells.spice"
        self.runs = 0

    def prepare(self, osdi):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        library = kit.read_text()
        parts = [self.netlist.read_text()]
        for cell in STANDARD_CELLS:
            found = re.search(rf"(?ms)^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends", library)
            if not found:
                raise FitError(f"sky130_fd_sc_hd__{cell} is not in {kit}")
            parts.append(found.group(0))
        self.cells.write_text("\n".join(parts) + "\n")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
            f"osdi {osdi}\n")

    def run(self, bench, params=None, model=None, transistors=True, name=None):
        """name, when given, names the deck and its log, so that a bench can run at several loads."""
        name = name or bench
        lines = [f"* HULDO model fit, {name} at {self.name}", f".include {self.header}"]
        if transistors:
            lines.append(f".include {self.cells}")
        else:
            lines.append(f".param vdd={self.vdd}")
        lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        if model:
            lines.append(model)
        lines += [f".include {ROOT / 'benches' / ('model_' + bench + '.sp')}", ".end", ""]
        deck = self.folder / f"model_{name}.sp"
        deck.write_text("\n".join(lines))
        started = time.time()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=900)
        text = done.stdout + done.stderr
        (self.folder / f"model_{name}.log").write_text(text)
        self.runs += time.time() - started
        errors = [line for line in text.split("\n")
                  if re.match(r"\s*(Error|ERROR)\b", line) or "out of bounds" in line or "failed!" in line]
        if done.returncode or errors:
            raise FitError(f"ngspice failed on {name}: {errors[0] if errors else 'exit ' + str(done.returncode)}")
        return text


def model_card(values):
    return ".model huldo_loop_fitted huldo_loop\n" + "\n".join(f"+ {key}={value:.6g}" for key, value in values.items())


LOADS = {"idle": 0.0, "full": 10e-3}


def loop_margins(corner, bench, prefix, **options):
    """Phase and gain margins of one loop deck at no load and at 10 mA, under the names the bench prints."""
    margins = {}
    for level, load in LOADS.items():
        text = corner.run(bench, {"iload": load}, name=f"{bench}_{level}", **options)
        # a phase that never reaches -180 degrees within the sweep prints no gain margin, which is refused
        found = require(figures(text), ["pm_deg", "gm_db"], f"the {bench} deck at {level}")
        margins[f"{prefix}pm_{level}_deg"] = found["pm_deg"]
        margins[f"{prefix}gm_{level}_db"] = found["gm_db"]
    return margins


def main():
    started = time.time()
    corner = Corner()
    osdi = ROOT / "build/huldo_loop.osdi"
    if not osdi.exists():
        raise FitError(f"{osdi} is missing: run make model")
    corner.prepare(osdi)
    folder = corner.folder
    model = {}

    # pass device, divider and run switch
    text = corner.run("pass")
    found = require(figures(text), ["gate_idle", "gate_mid", "gate_full", "divider_resistance", "divider_ratio",
                                    "switch_resistance"], "the pass bench")
    sweep = read_table(folder / "pass_iv.txt", 4)
    law, law_error = fit_pass_law(sweep[:, 1], sweep[:, 2], sweep[:, 3], corner.ut)
    model.update(law)
    gates = {level: found[f"gate_{level}"] for level in ["idle", "mid", "full"]}
    caps = []
    for level in gates:
        frequency, (gate, drain) = complex_columns(read_table(folder / f"pass_ac_{level}.txt", 5))
        caps.append(fit_admittance(frequency, gate, drain))
    # Cgs and Cgd at the 1 mA point, between idle and full load
    model.update(caps[1])
    frequency, (network,) = complex_columns(read_table(folder / "gate_network.txt", 3))
    model.update(fit_network(frequency, network))
    model["rdiv"] = found["divider_resistance"]
    model["ratio"] = found["divider_ratio"]
    model["rswitch"] = found["switch_resistance"]

    # error amplifier: the pair from the DC sweep with its tail current, the mirror's law and pole
    text = corner.run("amp", {"out_hold": gates["mid"]})
    currents = require(figures(text), ["trim_current", "tail_current"], "the amplifier bench")
    itail, itrim = currents["tail_current"], currents["trim_current"]
    check_bounds("amplifier currents", {"itail": itail, "itrim": itrim},
                 {"itail": (1e-6, 100e-6), "itrim": (1e-9, 0.2 * itail)})
    sweep = read_table(folder / "amp_dc.txt", 4)
    amplifier, amplifier_error = fit_amplifier(sweep[:, 1], sweep[:, 2], 0.9, corner.ut, itail)
    mirror, mirror_error = fit_mirror(corner.vdd - sweep[:, 3], 0.5 * (itail + sweep[:, 2]), itail, itrim, corner.ut)
    frequency, (transconductance, diode) = complex_columns(read_table(folder / "amp_gm.txt", 5))
    _, (output,) = complex_columns(read_table(folder / "amp_out.txt", 3))
    tau_mirror = fit_mirror_pole(frequency, diode)
    dynamic = fit_amplifier_ac(frequency, transconductance, output, tau_mirror)
    mirror_rest = 0.5 * itail * (1 + math.tanh(-amplifier["offset"] / (2 * amplifier["n_pair"] * corner.ut))) - itrim
    model.update({"itail": itail, "n_pair": amplifier["n_pair"], "offset": amplifier["offset"],
                  "gout": dynamic["gout"], "out_rest": gates["mid"], "cout": dynamic["cout"], "tau_amp": dynamic["tau_amp"],
                  **mirror, "cdiode": tau_mirror * mirror_rest / (mirror["n_mirror"] * corner.ut), "itrim": itrim})

    # feedback path into FB, loaded by the amplifier's input
    corner.run("feedback", {"out_hold": gates["mid"]})
    frequency, (tap,) = complex_columns(read_table(folder / "feedback.txt", 3))
    model["tau_fb"] = fit_feedback_lag(frequency, tap, model["ratio"])

    # spike reducers
    corner.run("reducer", {f"gate_{level}": gate for level, gate in gates.items()})
    table = read_table(folder / "reducer_out.txt", 17)
    time_points = table[:, 0]
    rest = np.searchsorted(time_points, 0.19e-6)
    ramp = (time_points > 0.21e-6) & (time_points < 0.39e-6)
    # both coupling capacitors hang on the sense input, which ramps at 1 V/us in the first case
    model["csense"] = abs(float(np.median(table[ramp, 1]))) / 1e6
    def slope_of(value, depth=0.2):
        end = 0.2e-6 + depth / abs(value) * 1e-6
        return np.where((time_points >= 0.2e-6) & (time_points < end), value, 0.0)
    loads = {level: float(pass_current(law, corner.vdd - gate, corner.vdd - 1.2, corner.ut)) for level, gate in gates.items()}

    # columns of reducer_out.txt: slope, gate level and depth of each case, falls then rises
    falls = [(2, -1, "idle", 0.2), (3, -4, "idle", 0.2), (4, -15, "idle", 0.2), (5, -15, "idle", 0.4), (6, -4, "mid", 0.2),
             (7, -4, "full", 0.2), (8, -15, "mid", 0.2), (9, -15, "full", 0.2)]
    rises = [(10, 1, "idle"), (11, 4, "idle"), (12, 15, "idle"), (13, 4, "mid"), (14, 1, "full"), (15, 4, "full"),
             (16, 15, "full")]
    cases = [(time_points, -slope_of(value, depth), loads[level], -(table[:, column] - table[rest, column]))
             for column, value, level, depth in falls]
    under, under_error = fit_reducer(cases, "undershoot reducer")
    model.update({f"under_{key}": value for key, value in under.items()})
    cases = [(time_points, slope_of(value), loads[level], table[:, column] - table[rest, column])
             for column, value, level in rises]
    over, over_error = fit_reducer(cases, "overshoot reducer")
    model.update({f"over_{key}": value for key, value in over.items()})

    # amplifier noise at the 10 mA point, referred to FB
    corner.run("amp_noise", {"gate_full": gates["full"]})
    density = read_table(folder / "amp_noise.txt", 2)
    model.update(fit_noise(density[:, 0], density[:, 1]))

    card = model_card(model)
    (folder / "model_card.spice").write_text(card + "\n")

    # amplifier step with OUT held, transistors then model
    corner.run("amp_step", {"out_hold": gates["mid"]})
    table = read_table(folder / "amp_step.txt", 3)
    step = step_figures(table[:, 0], table[:, 1:], 50e-9, "transistor_")
    # The transistor bench drives FB itself, so the model's step leaves out the feedback lag.
    corner.run("fitted_amp_step", {"out_hold": gates["mid"], "sense_rest": 0.9 / model["ratio"],
                                    "sense_step": 0.15 / model["ratio"]}, model=model_card({**model, "tau_fb": 0.0}),
               transistors=False)
    table = read_table(folder / "fitted_amp_step.txt", 3)
    step.update(step_figures(table[:, 0], table[:, 1:], 50e-9, ""))

    # load steps, transistors then model
    transistor = require(figures(corner.run("load_step")), ["undershoot_mv", "overshoot_mv"], "the transistor load step")
    loop = require(figures(corner.run("step", model=card, transistors=False)), ["undershoot_mv", "overshoot_mv", "settle_us"],
                   "the model's load step")

    # output noise at 10 mA, each on its own .noise
    transistor_noise = require(figures(corner.run("noise")), ["noise_uvrms"], "the transistor noise deck")["noise_uvrms"]
    loop_noise = require(figures(corner.run("fitted_noise", model=card, transistors=False)), ["noise_uvrms"],
                         "the model's noise deck")["noise_uvrms"]

    # loop margins at no load and 10 mA, each loop broken at its divider tap
    margins = loop_margins(corner, "fitted_loop", "", model=card, transistors=False)
    margins.update(loop_margins(corner, "loop", "transistor_"))

    # readout frame, after the model's own load line
    corner.run("frame", {"tend": readout.frame_end()}, model=card + "\n" + readout.frame_load(), transistors=False)
    static = read_table(folder / "model_frame_static.txt", 2)
    waveform = read_table(folder / "model_frame.txt", 2)
    frame = readout.frame_figures(waveform[:, 0], waveform[:, 1], readout.static_level(static[:, 0], static[:, 1]))
    if "frame_settle_us" not in frame:
        print(f"{frame['frame_unsettled']:.0f} of {frame['frame_edges']:.0f} frame edges are not within 6 mV of their "
              "level when the next edge comes, so the frame has no settling time", file=sys.stderr)

    error_pct = abs(loop["undershoot_mv"] - transistor["undershoot_mv"]) / transistor["undershoot_mv"] * 100
    results = {
        "undershoot_error_pct": error_pct,
        "undershoot_mv": loop["undershoot_mv"],
        "transistor_undershoot_mv": transistor["undershoot_mv"],
        "overshoot_mv": loop["overshoot_mv"],
        "transistor_overshoot_mv": transistor["overshoot_mv"],
        "settle_us": loop["settle_us"],
        **frame,
        "noise_uvrms": loop_noise,
        "transistor_noise_uvrms": transistor_noise,
        "noise_error_pct": abs(loop_noise - transistor_noise) / transistor_noise * 100,
        **margins,
        **step,
        "pass_fit_error_pct": 100 * law_error,
        "amp_fit_error_ua": amplifier_error,
        "mirror_fit_error_pct": 100 * mirror_error,
        "under_fit_error_pct": 100 * under_error,
        "over_fit_error_pct": 100 * over_error,
        "amp_gain_db": 20 * math.log10(dynamic["gm"] / dynamic["gout"]),
        "bench_s": time.time() - started,
    }
    for key, value in model.items():
        print(f"fit_{key} = {value:.6g}")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, readout.FrameError) as failure:
        print(f"model fit failed: {failure}", file=sys.stderr)
        sys.exit(1)
