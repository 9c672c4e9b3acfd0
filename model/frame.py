"""Readout frame for the HULDO loop model: a seeded pattern of reset and signal phases, and its figures."""

import numpy as np

# Each line has a reset phase and a signal phase, each 1 to 2 us long and each drawing its own
# current between 2 and 10 mA, so every edge comes within the 2 us that the rail has to settle.
# The columns start from no load and return to it for the blanking after the last line, where
# the loop has its least margin, so the tail is long enough to show a slow settling in full.
FRAME = {"lines": 32, "seed": 2026, "lead": 5e-6, "tail": 10e-6, "edge": 0.3e-6, "phase_shortest": 1e-6,
         "phase_longest": 2e-6, "current_low": 2e-3, "current_high": 10e-3, "current_idle": 0.0}
SETTLE_BAND = 6e-3
SETTLE_HOLD = 0.1e-6
RIPPLE_WINDOW = 2e-6


class FrameError(Exception):
    pass


def frame_pattern(frame=FRAME):
    """Edge start times and the current after each edge; the last edge returns the rail to the idle current."""
    generator = np.random.default_rng(frame["seed"])
    phases = 2 * frame["lines"]
    lengths = generator.uniform(frame["phase_shortest"], frame["phase_longest"], phases)
    currents = generator.uniform(frame["current_low"], frame["current_high"], phases)
    starts = frame["lead"] + np.concatenate([[0.0], np.cumsum(lengths)])
    return starts, np.concatenate([currents, [frame["current_idle"]]])


def frame_end(frame=FRAME):
    starts, _ = frame_pattern(frame)
    return starts[-1] + frame["tail"]


def load_corners(frame=FRAME):
    """Times and currents of the load's corners, each edge a ramp of frame["edge"]."""
    starts, currents = frame_pattern(frame)
    before = frame["current_idle"]
    times = [0.0]
    values = [before]
    for start, current in zip(starts, currents):
        times += [start, start + frame["edge"]]
        values += [before, current]
        before = current
    return times, values


def frame_load(frame=FRAME):
    """The load as a PWL source line for the frame deck."""
    text = " ".join(f"{time:.6e} {current:.6e}" for time, current in zip(*load_corners(frame)))
    return f"Iload VOUT 0 PWL({text})\n"


def load_at(time_points, frame=FRAME):
    return np.interp(time_points, *load_corners(frame))


def static_level(currents, levels):
    """VOUT against load from the model's own DC sweep, checked to cover 0 to 10 mA in order."""
    currents = np.asarray(currents, float)
    levels = np.asarray(levels, float)
    if len(currents) < 3 or len(currents) != len(levels) or not np.all(np.isfinite(levels)):
        raise FrameError("the DC sweep of the load holds too few or broken points")
    if np.any(np.diff(currents) <= 0) or currents[0] > 1e-9 or currents[-1] < 10e-3 * (1 - 1e-6):
        raise FrameError("the DC sweep of the load does not rise from 0 to 10 mA")
    if np.any(np.abs(levels - 1.2) > 0.05):
        raise FrameError("VOUT leaves 1.2 V by more than 50 mV in the DC sweep, so the model does not regulate")
    return lambda load: np.interp(load, currents, levels)


def frame_figures(time_points, out, level, frame=FRAME):
    """Droop and overshoot against the static level of the load then flowing, and the worst settling.
    VOUT has settled once it stays within 6 mV of that level until the next edge, and it must be
    inside for the last 0.1 us before that edge. An edge still unsettled when the next one comes
    is counted, and settles only when a later phase does, so a ringing loop reads longer than a phase."""
    time_points = np.asarray(time_points, float)
    out = np.asarray(out, float)
    starts, _ = frame_pattern(frame)
    end = frame_end(frame)
    if len(time_points) < 3 or time_points[0] > starts[0] - 0.1e-6 or time_points[-1] < end * (1 - 1e-9):
        raise FrameError("the frame waveform does not cover every edge")
    if np.any(np.diff(time_points) <= 0) or not np.all(np.isfinite(out)):
        raise FrameError("the frame waveform is not a finite record in time order")
    error = out - level(load_at(time_points, frame))
    framed = time_points >= starts[0]
    settle = 0.0
    unsettled = 0
    waiting = None
    for start, following in zip(starts, list(starts[1:]) + [end]):
        window = (time_points >= start) & (time_points < following)
        if window.sum() < 2:
            raise FrameError(f"the frame waveform has under two points between {start * 1e6:.3f} and {following * 1e6:.3f} us")
        outside = np.nonzero(window & (np.abs(error) > SETTLE_BAND))[0]
        since = start if waiting is None else waiting
        if len(outside) and time_points[outside[-1]] >= following - SETTLE_HOLD:
            unsettled += 1
            waiting = since
            continue
        settled = start if len(outside) == 0 else time_points[outside[-1] + 1]
        settle = max(settle, settled - since)
        waiting = None
    # the droop once the columns draw current, without the frame's first edge from no load
    lines = time_points >= starts[1]
    figures = {"frame_droop_mv": 1e3 * max(0.0, -error[framed].min()),
               "frame_line_droop_mv": 1e3 * max(0.0, -error[lines].min()),
               "frame_overshoot_mv": 1e3 * max(0.0, error[framed].max()),
               "frame_edges": float(len(starts)), "frame_unsettled": float(unsettled)}

    # a limit cycle at no load can stay inside the settling band, so the tail's last 2 us are read too
    tail = time_points >= end - RIPPLE_WINDOW
    figures["frame_ripple_mv"] = 1e3 * float(out[tail].max() - out[tail].min())
    if waiting is None:
        figures["frame_settle_us"] = 1e6 * settle
    return figures
