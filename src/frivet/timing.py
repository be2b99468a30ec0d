# ------------------------------------------------------------------------------
# timing.py    crossing times, settling and fixture waveform error
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from frivet import FrivetError

THRESHOLDS     = (0.2, 0.5, 0.8)   # share of the transistor swing
SETTLE_WINDOW  = 1e-9              # s, end of the waveform
SETTLE_LIMIT   = 0.5e-3            # V, max minus min in the window
RATIO_SHARE    = 0.05              # of the transistor crossing time
RATIO_FLOOR    = 2e-12             # s
TIMED_SHARE    = 0.5               # of the rail, least timed swing
TIME_ROUNDING  = 1e-15             # s, margin on window and table ends
LEVEL_ROUNDING = 1e-9              # V, margin on the timed swing

EDGES = ("rise", "fall")


@dataclass
class Crossing:
    load:         str
    load_class:   str
    edge:         str
    threshold:    float     # share of the transistor swing
    level:        float     # V
    t_transistor: float     # s from the input's 50 % crossing
    t_model:      float     # s from the input's 50 % crossing
    dt:           float     # s, model minus transistor
    ratio:        float


@dataclass
class Untimed:
    load:       str
    load_class: str
    edge:       str
    swing:      float       # V, after minus before


# ---- Waveforms -----------------------------------------------------------------

def waveform(time, voltage, where):
    """Time and voltage as float arrays, refused when garbled."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)

    if time.ndim != 1 or time.shape != voltage.shape:
        raise FrivetError(f"{where}: {time.size} times against {voltage.size} voltages")
    if time.size < 2:
        raise FrivetError(f"{where}: fewer than 2 points ({time.size})")
    finite = np.isfinite(time) & np.isfinite(voltage)
    if not finite.all():
        raise FrivetError(f"{where}: NaN at point {np.argmin(finite)}")
    falling = np.flatnonzero(np.diff(time) <= 0)
    if falling.size:
        k = falling[0]
        raise FrivetError(f"{where}: time does not rise after point {k} "
                          f"({time[k]:.6g} s to {time[k + 1]:.6g} s)")
    return time, voltage


def check_settled(time, voltage, where):
    """Refuses a waveform whose last nanosecond still moves."""
    time, voltage = waveform(time, voltage, where)

    span = time[-1] - time[0]
    if span < SETTLE_WINDOW - TIME_ROUNDING:
        raise FrivetError(f"{where}: waveform of {span * 1e9:.4g} ns is shorter than "
                          f"the {SETTLE_WINDOW * 1e9:g} ns settling window")

    # Times are widened by TIME_ROUNDING, because the simulator's time points
    # miss the window start by a rounding step.
    window = voltage[time >= time[-1] - SETTLE_WINDOW - TIME_ROUNDING]
    movement = window.max() - window.min()
    if movement > SETTLE_LIMIT:
        raise FrivetError(f"{where}: not settled, the last {SETTLE_WINDOW * 1e9:g} ns "
                          f"moves {movement * 1e3:.3f} mV, limit {SETTLE_LIMIT * 1e3:g} mV")
    return time, voltage


# ---- Crossings -----------------------------------------------------------------

def last_crossing(time, voltage, level, rising, where="waveform"):
    """Time of the last crossing of level in one direction, or None."""
    time, voltage = waveform(time, voltage, where)

    before, after = voltage[:-1], voltage[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if not found.size:
        return None

    k = found[-1]
    fraction = (level - voltage[k]) / (voltage[k + 1] - voltage[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def ratio(dt, t):
    return abs(dt) / max(RATIO_SHARE * t, RATIO_FLOOR)


def time_edge(load, load_class, edge, transistor, model, rail):
    """Crossings of one edge into one load, or Untimed when the swing is small."""
    name = f"{load} {edge} edge"
    if edge not in EDGES:
        raise FrivetError(f"{name}: edge is neither rise nor fall")
    if not rail > 0:
        raise FrivetError(f"{name}: rail of {rail} V is not positive")

    transistor = check_settled(*transistor, f"{name}, transistor run")
    model = check_settled(*model, f"{name}, model run")

    # Levels and swing
    before, after = transistor[1][0], transistor[1][-1]
    swing = after - before
    if abs(swing) < TIMED_SHARE * rail - LEVEL_ROUNDING:
        return Untimed(load, load_class, edge, swing)
    rising = swing > 0
    if rising != (edge == "rise"):
        raise FrivetError(f"{name}: the transistor pad moves {swing:+.4g} V on a {edge} "
                          f"edge, check the stimulus and the pad polarity")

    # A model edge against the transistor's names the likely cause
    if (model[1][-1] - model[1][0]) * swing < 0:
        raise FrivetError(f"{name}: the model run moves against the transistor run; the "
                          "model's Polarity keyword and the pin map disagree")

    crossings = []
    for share in THRESHOLDS:
        level = before + share * swing
        times = {}
        for run, (time, voltage) in (("transistor", transistor), ("model", model)):
            times[run] = last_crossing(time, voltage, level, rising, f"{name}, {run} run")
            if times[run] is None:
                raise FrivetError(f"{name}: the {run} run never crosses the "
                                  f"{share * 100:g} % threshold ({level:.4g} V) "
                                  f"{'rising' if rising else 'falling'}")
        dt = times["model"] - times["transistor"]
        crossings.append(Crossing(load, load_class, edge, share, level, times["transistor"],
                                  times["model"], dt, ratio(dt, times["transistor"])))
    return crossings


def worst(crossings, load_class):
    """Crossing of the worst ratio in one load class. Untimed edges are passed over."""
    found = [item for item in crossings
             if isinstance(item, Crossing) and item.load_class == load_class]
    if not found:
        raise FrivetError(f"no timed edge in load class {load_class}")
    return max(found, key=lambda item: item.ratio)


# ---- Fixture waveforms ---------------------------------------------------------

def window_error(table_time, table_voltage, time, voltage, where="waveform"):
    """Worst difference, V, of a waveform and a V-t table over the table's window."""
    table_time, table_voltage = waveform(table_time, table_voltage, f"{where}, V-t table")
    time, voltage = waveform(time, voltage, where)

    start, stop = table_time[0], table_time[-1]
    if time[0] > start + TIME_ROUNDING or time[-1] < stop - TIME_ROUNDING:
        raise FrivetError(f"{where}: waveform from {time[0]:.6g} s to {time[-1]:.6g} s "
                          f"does not cover the V-t table from {start:.6g} s to {stop:.6g} s")

    inside = (time >= start) & (time <= stop)
    at = np.concatenate([table_time, time[inside]])
    table = np.concatenate([table_voltage, np.interp(time[inside], table_time,
                                                     table_voltage)])
    played = np.concatenate([np.interp(table_time, time, voltage), voltage[inside]])

    difference = np.abs(played - table)
    k = int(np.argmax(difference))
    return float(difference[k]), float(at[k])
