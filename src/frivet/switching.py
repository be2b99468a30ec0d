# ------------------------------------------------------------------------------
# switching.py    Ku and Kd of an edge from the parsed V-t tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from frivet import FrivetError
from frivet.extract import table_current
from frivet.raw import EDGES

GRID_STEP         = 1e-12     # s
DETERMINANT_SHARE = 1e-3      # least |det| over the larger diagonal product


@dataclass
class Coefficients:
    """Ku and Kd of one edge and column on the 1 ps grid, time from the input edge.

    hold is the driven state before the edge, (0, 1) for a rising edge and
    (1, 0) for a falling one, which the model holds until its table starts.
    """
    time:        np.ndarray
    ku:          np.ndarray
    kd:          np.ndarray
    determinant: float        # least |det| over the larger diagonal product
    hold:        tuple[float, float] = (0.0, 0.0)


def waveform_pair(model, edge):
    if edge not in EDGES:
        raise FrivetError(f"[Model] {model.name}: no edge {edge!r}")
    waveforms = getattr(model, edge)
    if len(waveforms) != 2:
        raise FrivetError(f"[Model] {model.name}: {len(waveforms)} [{edge.title()} Waveform] "
                          "tables, the switching coefficients need two")
    return waveforms


def column_value(triple, column, where):
    value = getattr(triple, column)
    if value is None or not np.isfinite(value):
        raise FrivetError(f"{where}: {column} is NA")
    return float(value)


def on_grid(waveform, column, grid, where):
    values = np.asarray(waveform.column(column), dtype=float)
    if not np.all(np.isfinite(values)):
        raise FrivetError(f"{where}: NA in the {column} column, which cannot be played")
    return np.interp(grid, waveform.time, values)


def slope(voltage, step):
    """Mean of the two adjacent segment slopes, one-sided at the ends."""
    segments = np.diff(voltage) / step
    if segments.size == 0:
        return np.zeros_like(voltage)
    return np.concatenate(([segments[0]], 0.5 * (segments[:-1] + segments[1:]),
                           [segments[-1]]))


def table_at(table, column, at):
    if table is None:
        return np.zeros_like(at)
    values = np.asarray(table.column(column), dtype=float)
    if not np.all(np.isfinite(values)):
        raise FrivetError(f"NA in the {column} column of an I-V table, which cannot be played")
    return table_current(table.voltage, values, at)


def check_determinant(a, b, c, d, grid, where):
    """Determinant of [[a, b], [c, d]] at every point, and its share of the larger product.

    The share is taken of the larger of |a d| and |b c|, so it does not hang on
    the order of the fixtures. Under 1e-3 the system is singular.
    """
    determinant = a * d - b * c
    scale = np.maximum(np.abs(a * d), np.abs(b * c))
    share = np.divide(np.abs(determinant), scale, out=np.zeros_like(scale), where=scale > 0)
    singular = np.flatnonzero(share < DETERMINANT_SHARE)
    if singular.size:
        k = singular[0]
        raise FrivetError(f"{where}: the two fixtures give a singular system at "
                          f"{grid[k] * 1e12:.0f} ps (determinant {share[k]:.3g} of the "
                          f"larger diagonal product, limit {DETERMINANT_SHARE:g})")
    return determinant, share


def solve(model, column, edge, c_comp=None):
    """Ku and Kd of one edge from its two V-t tables, at every 1 ps grid point.

    Into each fixture, Ku Ipu(Vcc - v) + Kd Ipd(v) equals the fixture current
    less both clamps and C_comp dv/dt, so the model driven into either of its
    fixtures replays the table whatever C_comp is. c_comp overrides the
    file's value of the column.

    Before the edge the model holds the driven state, as an IBIS simulator
    does, so a first row that is off the rest level of the I-V tables shows
    in the fixture replay.
    """
    where = f"[Model] {model.name} {edge} {column}"
    if model.pullup is None or model.pulldown is None:
        raise FrivetError(f"{where}: the switching coefficients need [Pullup] and [Pulldown]")
    waveforms = waveform_pair(model, edge)
    vcc = column_value(model.voltage_range, column, f"{where} [Voltage Range]")
    capacitance = (column_value(model.c_comp, column, f"{where} C_comp")
                   if c_comp is None else float(c_comp))

    # Shared grid
    start = max(float(waveform.time[0]) for waveform in waveforms)
    end   = min(float(waveform.time[-1]) for waveform in waveforms)
    count = int(np.floor((end - start) / GRID_STEP + 1e-6))
    if count < 1:
        raise FrivetError(f"{where}: the two V-t tables share no time window")
    grid = start + GRID_STEP * np.arange(count + 1)

    # Two equations at every grid point
    rows = []
    for number, waveform in enumerate(waveforms, 1):
        name = f"{where} waveform {number}"
        if not waveform.r_fixture > 0:
            raise FrivetError(f"{name}: R_fixture {waveform.r_fixture}")
        v = on_grid(waveform, column, grid, name)
        fixture = waveform.fixture_voltage(column)
        right = ((fixture - v) / waveform.r_fixture
                 - table_at(model.power_clamp, column, vcc - v)
                 - table_at(model.gnd_clamp, column, v)
                 - capacitance * slope(v, GRID_STEP))
        rows.append((table_at(model.pullup, column, vcc - v),
                     table_at(model.pulldown, column, v), right))
    (a, b, r1), (c, d, r2) = rows

    determinant, share = check_determinant(a, b, c, d, grid, where)
    ku = (r1 * d - b * r2) / determinant
    kd = (a * r2 - r1 * c) / determinant
    hold = (0.0, 1.0) if edge == "rising" else (1.0, 0.0)
    return Coefficients(grid, ku, kd, float(share.min()), hold)
