# ------------------------------------------------------------------------------
# extract.py    I-V and V-t tables, clamp split, C_comp and [Ramp]
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from frivet import FrivetError
from frivet.corners import COLUMNS
from frivet.ibis.model import IVTable, Ramp, Triple, Waveform
from frivet.ibis.numbers import round6, round6_array
from frivet.raw import EDGES
from frivet.timing import last_crossing

GRID_STEP            = 5e-3          # V, raw sweep and row grid
ROUNDING             = 1e-9          # V, margin at the ends of a raw sweep
CONDUCTANCE_FLOOR    = 1e-3          # S
IV_STOP              = 1e-3          # V
IV_ROW_LIMIT         = 100
C_BAND               = (10e6, 1e9)   # Hz
BAND_ROUNDING        = 1e-6          # relative, frequencies of the AC run
CHARGE_TOLERANCE     = 0.05          # relative
CCOMP_SPREAD_WARNING = 0.10          # relative

SWEEPS = ("pad_voltage", "i_low", "i_high", "i_hiz")


@dataclass
class Selection:
    rows:   np.ndarray      # chosen rows, table coordinate
    values: np.ndarray      # shape (column, row)
    error:  float           # worst measure reached, V


@dataclass
class CComp:
    value:        float     # F, mean of Im(Y)/(2 pi f) over bias and band
    spread:       float     # worst (max - min) / mean across the band at one bias
    charge:       float     # F, ramp charge over its swing
    charge_error: float     # (charge - value) / value
    bias_spread:  float = 0.0   # (max - min) / mean of the band means over bias


# ---- Raw data ----------------------------------------------------------------

def read_sweep(x, y, at, name, margin=ROUNDING):
    """Linear interpolation of a raw sweep. A read further outside than margin fails."""
    x  = np.asarray(x, dtype=float)
    y  = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)

    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise FrivetError(f"{name}: raw sweep of {x.size} voltages and {y.size} values")
    finite = np.isfinite(x) & np.isfinite(y)
    if not finite.all():
        raise FrivetError(f"{name}: NaN in the raw sweep at point {np.argmin(finite)}")
    if np.any(np.diff(x) <= 0):
        raise FrivetError(f"{name}: raw sweep points are not in rising order")
    if not np.all(np.isfinite(at)):
        raise FrivetError(f"{name}: read at NaN")

    outside = (at < x[0] - margin) | (at > x[-1] + margin)
    if outside.any():
        raise FrivetError(f"{name}: read at {at[outside][0]:.6g} outside the raw sweep "
                          f"{x[0]:.6g} to {x[-1]:.6g}")
    return np.interp(at, x, y)


def table_current(voltage, current, at):
    """A table played back linearly, extrapolated along its end segments."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    at      = np.asarray(at, dtype=float)

    first = (current[1] - current[0]) / (voltage[1] - voltage[0])
    last  = (current[-1] - current[-2]) / (voltage[-1] - voltage[-2])
    inner = np.interp(at, voltage, current)
    below = current[0] + (at - voltage[0]) * first
    above = current[-1] + (at - voltage[-1]) * last
    return np.where(at < voltage[0], below, np.where(at > voltage[-1], above, inner))


def checked(raws):
    if len(raws) != len(COLUMNS):
        raise FrivetError(f"{len(raws)} corners of raw data, need typ, min and max")

    for raw, column in zip(raws, COLUMNS):
        where = f"corner {raw.corner.name}" + (f" ({raw.folder})" if raw.folder else "")
        if raw.corner.column != column:
            raise FrivetError(f"{where}: column {raw.corner.column} "
                              f"in the place of {column}")
        if not (np.isfinite(raw.rail) and raw.rail > 0):
            raise FrivetError(f"{where}: rail {raw.rail} V")

        length = None
        for sweep in SWEEPS:
            values = present(getattr(raw, sweep), float)
            if values.ndim != 1 or values.size < 2:
                raise FrivetError(f"{where}: {sweep} missing")
            if not np.all(np.isfinite(values)):
                raise FrivetError(f"{where}: NaN in {sweep} at point "
                                  f"{np.argmin(np.isfinite(values))}")
            if length is not None and values.size != length:
                raise FrivetError(f"{where}: {sweep} has {values.size} points, "
                                  f"pad_voltage has {length}")
            length = values.size
        if np.any(np.diff(raw.pad_voltage) <= 0):
            raise FrivetError(f"{where}: pad_voltage is not in rising order")
    return raws


def present(values, kind):
    return np.asarray([] if values is None else values, dtype=kind)


def as_table(selection):
    return IVTable(selection.rows.copy(), *(values.copy() for values in selection.values))


# ---- Row selection -----------------------------------------------------------

CONE_MARGIN = 1e-9          # relative, narrowing of the stop in the cones
CONE_BLOCK  = 1 << 15       # raw points judged in one array
FIRST_SPAN  = 16            # candidates, first window tried from a row
ROW_BATCH   = 64            # rows expanded together


def iv_scale(x, y):
    """Divisor of the I-V measure, local conductance plus the floor."""
    return np.abs(np.gradient(y, x)) + CONDUCTANCE_FLOOR


def vt_scale(x, y):
    return np.ones_like(y)


def row_grid(lo, hi, step, required, name):
    tolerance = step * 1e-6
    required  = np.unique(np.concatenate((np.asarray(required, dtype=float), [lo, hi])))
    if required[0] < lo - tolerance or required[-1] > hi + tolerance:
        raise FrivetError(f"{name}: required rows {required[0]:.6g} to {required[-1]:.6g} "
                          f"outside the table range {lo:.6g} to {hi:.6g}")

    count   = int(np.floor((hi - lo) / step + 1e-6))
    grid    = lo + step * np.arange(count + 1)
    nearest = np.clip(np.rint((required - lo) / step).astype(int), 0, count)
    on_grid = np.abs(grid[nearest] - required) <= tolerance
    grid[nearest[on_grid]] = required[on_grid]

    candidates = np.union1d(grid, required[~on_grid])
    chosen     = np.isin(candidates, required)
    return candidates, chosen


class Chords:
    """Chords between candidate rows that hold every column under the stop.

    Each raw point that a chord from row i judges bounds the chord's slope to
    an interval. The running intersection of these intervals, taken over the
    raw points in rising order, is the cone of row i, and the chord to row j
    holds when its slope lies inside the cone at the last raw point it judges.
    Once the cone is empty no farther row is reached from row i.
    """

    def __init__(self, points, candidates, values, stop, tolerance):
        self.candidates = candidates
        self.values     = values

        # Raw points of every column end to end
        # A window of raw points runs on past its column's end, into the next
        # column or the zero tail. Those points are read but never used.
        sizes  = [x.size for x, _, _ in points]
        offset = np.concatenate(([0], np.cumsum(sizes)[:-1]))
        tail   = np.zeros(max(sizes) + 1)
        self.x = np.concatenate([x for x, _, _ in points] + [tail])
        self.y = np.concatenate([y for _, y, _ in points] + [tail])

        # The cones use a stop narrowed by CONE_MARGIN. Their rounding differs
        # from that of the direct measure, and a chord they pass must also
        # pass the direct measure.
        self.band  = np.concatenate([divisor for _, _, divisor in points] + [tail])
        self.band *= stop * (1 - CONE_MARGIN)

        # First and last raw point judged from each candidate
        left, right = candidates - tolerance, candidates + tolerance
        self.first  = np.array([start + np.searchsorted(x, left, "left")
                                for start, (x, _, _) in zip(offset, points)])
        self.last   = np.array([start - 1 + np.searchsorted(x, right, "right")
                                for start, (x, _, _) in zip(offset, points)])

    def judge(self, starts, targets, begin, carried):
        """Which chords from each start to each target hold, by column.

        Raw points from begin on are judged here, and the cones carried in
        hold those before. The verdicts come by column, start and target,
        with the cones at the last target of each start.
        """
        count   = len(self.values)
        judged  = (self.last[:, targets] - begin[:, :, None]).reshape(-1, targets.shape[1])
        width   = judged[:, -1] + 1
        column  = np.repeat(np.arange(count), starts.size)[:, None]
        apex    = np.tile(starts, count)[:, None]
        ends    = np.tile(targets, (count, 1))
        begin   = begin.ravel()
        low     = carried[0].ravel().copy()
        high    = carried[1].ravel().copy()
        verdict = np.empty(judged.shape, dtype=bool)

        # Rows are judged in blocks of a few hundred kilobytes. Arrays of
        # megabytes ran about three times slower.
        rows = max(1, CONE_BLOCK // max(int(width.max()), targets.shape[1], 1))
        for first in range(0, width.size, rows):
            part  = slice(first, first + rows)
            left  = self.candidates[apex[part]]
            level = self.values[column[part], apex[part]]
            slope = ((self.values[column[part], ends[part]] - level)
                     / (self.candidates[ends[part]] - left))
            below = np.full(slope.shape, -np.inf)
            above = np.full(slope.shape, np.inf)

            points = int(width[part].max())
            if points > 0:
                index = begin[part, None] + np.arange(points)
                dx    = self.x.take(index) - left
                gap   = self.y.take(index) - level
                band  = self.band.take(index)

                # Slope bounds of each raw point
                # A raw point at the row itself divides by zero. Its bounds come
                # out infinite, open where it holds and empty where it fails,
                # and NaN, which empties the cone, where it lies on the stop.
                with np.errstate(divide="ignore", invalid="ignore"):
                    lower = (gap - band) / dx
                    upper = np.add(gap, band, out=gap) / dx
                rising  = np.maximum.accumulate(np.minimum(lower, upper), axis=1)
                falling = np.minimum.accumulate(np.maximum(lower, upper, out=upper), axis=1)

                # Cone at the last raw point of each target
                fresh = judged[part] >= 0
                at    = np.maximum(judged[part], 0) + points * np.arange(len(slope))[:, None]
                below[fresh] = rising.ravel()[at[fresh]]
                above[fresh] = falling.ravel()[at[fresh]]

            below = np.maximum(below, low[part, None])
            above = np.minimum(above, high[part, None])
            verdict[part]         = (below < slope) & (slope < above)
            low[part], high[part] = below[:, -1], above[:, -1]

        shape = (count, *targets.shape)
        return verdict.reshape(shape), low.reshape(shape[:2]), high.reshape(shape[:2])

    def reach(self, starts, end):
        """Every chord from the starts to a row up to end, as sources and targets.

        The window of rows tried from each start doubles while every cone of
        that start stays open.
        """
        sources, targets = [], []
        begin   = self.first[:, starts]
        carried = (np.full(begin.shape, -np.inf), np.full(begin.shape, np.inf))
        done, span = 0, FIRST_SPAN
        while starts.size:
            rows     = starts[:, None] + np.arange(done + 1, span + 1)
            feasible = rows <= end
            rows     = np.minimum(rows, end)
            verdict, low, high = self.judge(starts, rows, begin, carried)
            feasible &= verdict.all(axis=0)
            found, offsets = np.nonzero(feasible)
            sources.append(starts[found])
            targets.append(rows[found, offsets])

            # Farther rows only from starts whose cones are all still open
            more    = np.all(low < high, axis=0) & (starts + span < end)
            starts  = starts[more]
            begin   = self.last[:, rows[more, -1]] + 1
            carried = (low[:, more], high[:, more])
            done, span = span, 2 * span
        return np.concatenate(sources), np.concatenate(targets)

    def path(self, start, end):
        """Fewest rows from start to end, and the farthest row reached.

        The search is breadth first from start. Rows of one step are expanded
        farthest first, and it stops as soon as end is reached. Each row is
        entered from the farthest row of the step before that reaches it. The
        rows are None when end is out of reach.
        """
        parent    = np.full(end - start + 1, -1)
        parent[0] = start
        frontier  = np.array([start])
        while parent[-1] < 0 and frontier.size:
            fresh = []
            for batch in range(0, frontier.size, ROW_BATCH):
                sources, targets = self.reach(frontier[::-1][batch:batch + ROW_BATCH], end)
                new              = parent[targets - start] < 0
                order            = np.lexsort((-sources[new], targets[new]))
                sources          = sources[new][order]
                targets, largest = np.unique(targets[new][order], return_index=True)
                parent[targets - start] = sources[largest]
                fresh.append(targets)
                if parent[-1] >= 0:
                    break
            frontier = np.unique(np.concatenate(fresh))

        reached = start + int(np.flatnonzero(parent >= 0)[-1])
        if parent[-1] < 0:
            return None, reached
        rows, i = [], parent[-1]
        while i != start:
            rows.append(int(i))
            i = parent[i - start]
        return rows[::-1], reached


def select_rows(columns, lo, hi, required, limit, name,
                stop=IV_STOP, scale=iv_scale, step=GRID_STEP, labels=COLUMNS):
    """Fewest rows shared by every column that hold each column under the stop.

    Between two required rows, the rows are a shortest chain of candidates
    whose chords each hold every column under the stop. A chain that places
    each row as far on as it can is not the shortest where the chord error
    does not grow with its length, as on a ringing waveform.
    """
    if len(labels) != len(columns):
        labels = [str(k) for k in range(len(columns))]
    candidates, chosen = row_grid(lo, hi, step, required, name)
    if chosen.sum() > limit:
        raise FrivetError(f"{name}: {chosen.sum()} required rows, limit {limit}")

    # Values at every candidate row
    # Values are rounded as the IBIS file writes them, so the stop holds for
    # the table that ships and not only for the unrounded one.
    tolerance = step * 1e-6
    values = np.array([read_sweep(column[0], column[1], candidates, f"{name} {label}",
                                  margin=tolerance)
                       for column, label in zip(columns, labels)])
    values = round6_array(values)

    # Raw points inside the range, in rising order
    points = []
    for column, label in zip(columns, labels):
        x       = np.asarray(column[0], dtype=float)
        y       = np.asarray(column[1], dtype=float)
        divisor = np.asarray(column[2], dtype=float) if len(column) > 2 else scale(x, y)
        inside  = (x >= lo - tolerance) & (x <= hi + tolerance)
        if divisor.shape != x.shape:
            raise FrivetError(f"{name} {label}: {divisor.size} divisors of the error "
                              f"measure for {x.size} raw points")
        wrong = inside & ~(divisor > 0)
        if wrong.any():
            k = int(np.argmax(wrong))
            raise FrivetError(f"{name} {label}: divisor {divisor[k]:.6g} of the error "
                              f"measure at {x[k]:.6g}, need a positive number")
        order   = np.argsort(x[inside])
        points.append((x[inside][order], y[inside][order], divisor[inside][order]))
    chords = Chords(points, candidates, values, stop, tolerance)

    def segment_error(i, j):
        """Worst measure of the chord from row i to row j, and its column."""
        worst, column = 0.0, 0
        left, right = candidates[i], candidates[j]
        for k, (x, y, divisor) in enumerate(points):
            first = np.searchsorted(x, left - tolerance, "left")
            last  = np.searchsorted(x, right + tolerance, "right")
            if last <= first:
                continue
            slope = (values[k, j] - values[k, i]) / (right - left)
            chord = values[k, i] + slope * (x[first:last] - left)
            error = float(np.max(np.abs(chord - y[first:last]) / divisor[first:last]))
            if error > worst:
                worst, column = error, k
        return worst, column

    def worst_error(chosen):
        """Worst measure over every column with the given rows, and its column."""
        rows = candidates[chosen]
        worst, column = 0.0, 0
        for k, (x, y, divisor) in enumerate(points):
            if x.size:
                error = float(np.max(np.abs(np.interp(x, rows, values[k, chosen]) - y)
                                     / divisor))
                if error > worst:
                    worst, column = error, k
        return worst, column

    # Rows between required rows
    anchors = np.flatnonzero(chosen)
    for start, end in zip(anchors[:-1], anchors[1:]):
        rows, reached = chords.path(start, end)
        if rows is None:
            error, column = segment_error(reached, reached + 1)
            raise FrivetError(f"{name}: {error * 1e3:.3f} mV error between neighbouring "
                              f"grid points at {candidates[reached]:.6g} in the "
                              f"{labels[column]} column, stop {stop * 1e3:g} mV")
        for i in rows:
            if chosen.sum() >= limit:
                error, column = worst_error(chosen)
                raise FrivetError(f"{name}: {error * 1e3:.3f} mV error reached with "
                                  f"{chosen.sum()} rows, worst in the {labels[column]} "
                                  f"column; more than {limit} rows are needed to hold "
                                  f"every column under {stop * 1e3:g} mV")
            chosen[i] = True

    worst, _ = worst_error(chosen)
    return Selection(candidates[chosen], values[:, chosen], worst)


# ---- Pull and clamp tables ---------------------------------------------------

def sweep_ends(rails):
    """Widest row range that every column's sweep holds.

    Pad-relative tables run over the whole sweep, Vcc_ss - 2 Vcc_ff to
    Vcc_ff - (Vcc_ss - 2 Vcc_ff). Rail-relative ones start at the same value,
    the lowest row that keeps the ff column inside its sweep.
    """
    start = min(rails) - 2 * max(rails)
    return start, max(rails) - start


def rails_of(raws):
    rails = [float(raw.rail) for raw in raws]
    return rails, max(rails), min(rails)


def pull_targets(raws, clamps):
    """Drive currents less the clamps as played back, with the driven divisor.

    Subtracting the clamp tables rather than the raw 3-stated sweep puts
    their interpolation error into the pull table, and judging by the
    conductance of the driven sweep holds the model of each driven state, pull
    table and clamps together, under the stop.
    """
    gnd, power = clamps
    pulldown, pullup = [], []
    for raw, column in zip(raws, COLUMNS):
        pad      = raw.pad_voltage
        clamping = clamp_current(gnd, power, raw, column, pad)
        pulldown.append((pad, raw.i_low - clamping, iv_scale(pad, raw.i_low)))
        pullup.append((raw.rail - pad[::-1], (raw.i_high - clamping)[::-1],
                       iv_scale(pad, raw.i_high)[::-1]))
    return pulldown, pullup


def ground_targets(raws, low):
    """3-stated current up to the lowest rail, zero above."""
    return [(raw.pad_voltage, np.where(raw.pad_voltage <= low + ROUNDING, raw.i_hiz, 0.0))
            for raw in raws]


def power_targets(raws, gnd, low):
    """3-stated current less the GND clamp as played back, rail-relative.

    The rest starts at Vcc_ss in every column. The POWER clamp thus also
    carries the pad range between Vcc_ss and a higher column rail.
    """
    power = []
    for raw, column in zip(raws, COLUMNS):
        pad     = raw.pad_voltage[::-1]
        offset  = raw.rail - pad
        rest    = raw.i_hiz[::-1] - table_current(gnd.voltage, gnd.column(column), pad)
        current = np.where(offset <= raw.rail - low + ROUNDING, rest, 0.0)
        power.append((offset, current))
    return power


def pull_tables(raws, clamps):
    """[Pulldown] and [Pullup], clamp-subtracted, columns typ, min, max."""
    raws = checked(raws)
    rails, high, low = rails_of(raws)
    start, stop = sweep_ends(rails)
    required = [0.0, *rails, -high, 2 * high]

    pulldown, pullup = pull_targets(raws, clamps)
    return (as_table(select_rows(pulldown, start, stop, required + [start, stop],
                                 IV_ROW_LIMIT, "[Pulldown]")),
            as_table(select_rows(pullup, start, 2 * high, required + [start],
                                 IV_ROW_LIMIT, "[Pullup]")))


def clamp_tables(raws):
    """[GND Clamp] and [POWER Clamp] that replay the 3-stated sweep together."""
    raws = checked(raws)
    rails, high, low = rails_of(raws)

    # GND clamp up to the lowest rail
    # The first zero row is placed two grid steps past the boundary. Both raw
    # neighbours of that row are zero and it reads an exact zero, which a row
    # one step past the boundary misses by rounding of the grid.
    start, _ = sweep_ends(rails)
    required = [0.0, *rails, start, -high, high, low + 2 * GRID_STEP]
    gnd = as_table(select_rows(ground_targets(raws, low), start, high, required,
                               IV_ROW_LIMIT, "[GND Clamp]"))

    # POWER clamp takes the rest
    required = [0.0, *rails, start, -high, high, high - low + 2 * GRID_STEP]
    power_clamp = as_table(select_rows(power_targets(raws, gnd, low), start, high, required,
                                       IV_ROW_LIMIT, "[POWER Clamp]"))
    return gnd, power_clamp


def table_error(table, targets):
    """Worst I-V measure of each column of a table against its target, V."""
    lo, hi = float(table.voltage[0]), float(table.voltage[-1])
    errors = {}
    for column, target in zip(COLUMNS, targets):
        x, y    = np.asarray(target[0], dtype=float), np.asarray(target[1], dtype=float)
        divisor = np.asarray(target[2], dtype=float) if len(target) > 2 else iv_scale(x, y)
        order   = np.argsort(x)
        x, y, divisor = x[order], y[order], divisor[order]
        inside  = (x >= lo - ROUNDING) & (x <= hi + ROUNDING)
        played  = np.interp(x[inside], table.voltage, table.column(column))
        errors[column] = float(np.max(np.abs(played - y[inside]) / divisor[inside]))
    return errors


def table_errors(raws, tables):
    """Worst measure of every table and column, as extracted."""
    raws = checked(raws)
    _, _, low = rails_of(raws)
    clamps = (tables.gnd_clamp, tables.power_clamp)
    pulldown, pullup = pull_targets(raws, clamps)
    return {"[Pulldown]":    table_error(tables.pulldown, pulldown),
            "[Pullup]":      table_error(tables.pullup, pullup),
            "[GND Clamp]":   table_error(tables.gnd_clamp, ground_targets(raws, low)),
            "[POWER Clamp]": table_error(tables.power_clamp,
                                         power_targets(raws, tables.gnd_clamp, low))}


def replay(played, sweep, raw, upper, name):
    """Worst measure of a played-back current against a sweep, and where, V.

    Judged at every raw point from -upper to 2 upper, with upper = Vcc_ff.
    """
    pad = np.asarray(raw.pad_voltage, dtype=float)
    at  = np.concatenate(([-upper], pad[(pad > -upper) & (pad < 2 * upper)], [2 * upper]))

    expected    = read_sweep(pad, sweep, at, name)
    conductance = read_sweep(pad, np.abs(np.gradient(sweep, pad)), at, name)
    error       = np.abs(played(at) - expected) / (conductance + CONDUCTANCE_FLOOR)
    if not np.all(np.isfinite(error)):
        raise FrivetError(f"{name}: NaN in a table")
    worst = int(np.argmax(error))
    return float(error[worst]), float(at[worst])


def clamp_current(gnd, power, raw, column, at):
    """Both clamp tables played back at pad voltages."""
    return clamps_at(gnd, power, column, raw.rail, at)


def clamps_at(gnd, power, column, rail, at):
    return (table_current(gnd.voltage, gnd.column(column), at)
            + table_current(power.voltage, power.column(column), rail - at))


def driven_current(tables, column, state, rail, at):
    """Pull table of a driven state and both clamps played back at pad voltages."""
    if state == "drive_low":
        pull = table_current(tables.pulldown.voltage, tables.pulldown.column(column), at)
    elif state == "drive_high":
        pull = table_current(tables.pullup.voltage, tables.pullup.column(column), rail - at)
    else:
        raise FrivetError(f"no driven state {state!r}")
    return pull + clamps_at(tables.gnd_clamp, tables.power_clamp, column, rail, at)


def replay_error(gnd, power, raw, column):
    """Worst measure of both clamp tables against the 3-stated sweep, V."""
    error, _ = replay(lambda at: clamp_current(gnd, power, raw, column, at), raw.i_hiz,
                      raw, float(gnd.voltage[-1]), f"clamp replay {column}")
    return error


def driven_replay_error(tables, raw, column, state):
    """Worst measure of pull table and clamps against a driven sweep, and where."""
    name = f"driven replay {column} {state}"
    sweeps = {"drive_low": raw.i_low, "drive_high": raw.i_high}
    if state not in sweeps:
        raise FrivetError(f"{name}: no driven state {state!r}")
    return replay(lambda at: driven_current(tables, column, state, raw.rail, at),
                  sweeps[state], raw, float(tables.gnd_clamp.voltage[-1]), name)


# ---- C_comp ------------------------------------------------------------------

def c_comp(raw):
    """C_comp of one corner from the admittance runs and the charge check."""
    name = f"C_comp {raw.corner.name}" + (f" ({raw.folder})" if raw.folder else "")

    bias      = present(raw.ac_bias, float)
    frequency = present(raw.ac_frequency, float)
    current   = present(raw.ac_current, complex)
    if bias.size == 0 or frequency.size == 0:
        raise FrivetError(f"{name}: admittance runs missing")
    if current.shape != (bias.size, frequency.size):
        raise FrivetError(f"{name}: admittance of shape {current.shape}, "
                          f"need {bias.size} bias points by {frequency.size} frequencies")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(frequency))
            and np.all(np.isfinite(current))):
        raise FrivetError(f"{name}: NaN in the admittance runs")

    # Band of the mean
    band = ((frequency >= C_BAND[0] * (1 - BAND_ROUNDING))
            & (frequency <= C_BAND[1] * (1 + BAND_ROUNDING)))
    if (not band.any() or frequency[band].min() > C_BAND[0] * (1 + BAND_ROUNDING)
            or frequency[band].max() < C_BAND[1] * (1 - BAND_ROUNDING)):
        raise FrivetError(f"{name}: admittance runs do not span 10 MHz to 1 GHz")

    # Mean over the swing
    # The bias points are weighted by the share of the swing each stands for
    # (trapezoid rule), so C_comp is the charge per volt of a swing from 0 V
    # to the rail, the quantity the ramp measures. An equal weight would count
    # the end points, where the drain junctions' capacitance is highest, twice.
    if bias.size < 2 or np.any(np.diff(bias) <= 0):
        raise FrivetError(f"{name}: bias points {bias.tolist()} are not rising")
    capacitance = current[:, band].imag / (2 * np.pi * frequency[band])
    weights     = np.r_[np.diff(bias)[0], bias[2:] - bias[:-2], np.diff(bias)[-1]] / 2
    value       = float(np.sum(weights * capacitance.mean(axis=1)) / np.sum(weights))
    if value <= 0:
        raise FrivetError(f"{name}: capacitance {value:.6g} F from the admittance runs")
    # Spread across the band, and over bias
    # Junction capacitance follows the pad bias, so the band is judged at one
    # bias at a time and the bias dependence is reported on its own.
    means  = capacitance.mean(axis=1)
    spread = float(np.max((capacitance.max(axis=1) - capacitance.min(axis=1)) / means))
    bias_spread = float((means.max() - means.min()) / value)

    charge = ramp_capacitance(raw, name)
    return CComp(value, spread, charge, (charge - value) / value, bias_spread)


def ramp_capacitance(raw, name):
    arrays = []
    for sweep in ("ramp_time", "ramp_voltage", "ramp_current"):
        values = present(getattr(raw, sweep), float)
        if values.ndim != 1 or values.size < 2:
            raise FrivetError(f"{name}: {sweep} missing")
        if not np.all(np.isfinite(values)):
            raise FrivetError(f"{name}: NaN in {sweep}")
        arrays.append(values)
    time, voltage, current = arrays
    if not (time.size == voltage.size == current.size):
        raise FrivetError(f"{name}: charge check vectors of unequal length")
    if np.any(np.diff(time) <= 0):
        raise FrivetError(f"{name}: ramp_time is not in rising order")

    # Ramp window
    # Only the rising part is integrated. The flat part after the ramp
    # carries leakage and settling current that is not charge of C_comp.
    swing = voltage[-1] - voltage[0]
    if swing <= 0:
        raise FrivetError(f"{name}: the ramp does not rise ({swing:.6g} V)")
    tolerance = 1e-6 * swing
    first = int(np.argmax(voltage > voltage[0] + tolerance))
    end   = first + int(np.argmax(voltage[first:] >= voltage[-1] - tolerance))
    start = first - 1

    # Leakage out
    # The 3-stated DC current at each ramp voltage is taken from the sweep of
    # the same corner. At ss (100 C) it is tens of nanoamperes, about 0.5 % of
    # the charge current.
    window  = slice(start, end + 1)
    leakage = read_sweep(raw.pad_voltage, raw.i_hiz, voltage[window], f"{name} leakage")
    flowing = current[window] - leakage
    charge  = float(np.sum(0.5 * (flowing[1:] + flowing[:-1]) * np.diff(time[window])))
    return charge / float(voltage[end] - voltage[start])


def check_c_comp(fit, name):
    """Admittance and ramp charge must agree within 5 %."""
    if not (np.isfinite(fit.value) and np.isfinite(fit.charge_error)):
        raise FrivetError(f"{name}: C_comp is NaN")
    if abs(fit.charge_error) > CHARGE_TOLERANCE:
        raise FrivetError(f"{name}: C_comp {fit.value:.6g} F from the admittance and "
                          f"{fit.charge:.6g} F from the ramp charge differ by "
                          f"{fit.charge_error * 100:+.2f} %, limit "
                          f"{CHARGE_TOLERANCE * 100:g} %")


def spread_warning(fit, name):
    """Sentence for [Notes] when C_comp spreads over 10 % across the band."""
    if fit.spread <= CCOMP_SPREAD_WARNING:
        return None
    return (f"C_comp of {name} spreads by {fit.spread * 100:.1f} % across 10 MHz to 1 GHz "
            f"at one bias point, more than {CCOMP_SPREAD_WARNING * 100:g} %.")


# ---- V-t tables --------------------------------------------------------------

VT_STOP      = 0.5e-3        # V
VT_ROW_LIMIT = 1000
VT_ROW_STEP  = 1e-12         # s, row grid
VT_TAIL      = 1e-9          # s, kept after the last move outside the row stop
RAMP_SHARES  = (0.2, 0.8)


def window_end(raws, name):
    """The shortest run's end on the row grid."""
    ends = []
    for raw in raws:
        time = present(raw.vt_time, float)
        if time.ndim != 1 or time.size < 2:
            raise FrivetError(f"{name}: corner {raw.corner.name} has no V-t run "
                              f"({raw.vt_folder or 'no folder'})")
        ends.append(time[-1])
    end = np.floor(min(ends) / VT_ROW_STEP + 1e-6) * VT_ROW_STEP
    if end <= 0:
        raise FrivetError(f"{name}: the V-t runs end before the input edge")
    return float(end)


def final_level(time, voltage):
    """Time-weighted mean of a waveform over its last VT_TAIL."""
    tail = time >= time[-1] - VT_TAIL
    if np.count_nonzero(tail) < 2 or time[-1] == time[tail][0]:
        return float(voltage[-1])
    return float(np.trapezoid(voltage[tail], time[tail]) / (time[-1] - time[tail][0]))


def band_exit(time, voltage):
    """Last raw time more than the row stop from the final level."""
    time, voltage = present(time, float), present(voltage, float)
    away = np.flatnonzero(np.abs(voltage - final_level(time, voltage)) > VT_STOP)
    return float(time[away[-1]]) if away.size else float(time[0])


def table_end(columns, run_end, name):
    """Last row of a V-t table: VT_TAIL after the last raw point, in any column,
    that lies more than the row stop from that column's final level.

    Many simulators hold a waveform table for its whole length, so a table
    that runs to the end of its transient limits the toggle rate.
    """
    leaves = []
    for time, voltage in columns:
        if time.size < 2 or time.shape != voltage.shape:
            raise FrivetError(f"{name}: a waveform of {voltage.size} points against "
                              f"{time.size} times")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
            raise FrivetError(f"{name}: NaN in a raw waveform")
        leaves.append(band_exit(time, voltage))
    end = np.ceil((max(leaves) + VT_TAIL) / VT_ROW_STEP - 1e-6) * VT_ROW_STEP
    if end > run_end + VT_ROW_STEP / 2:
        raise FrivetError(f"{name}: a column leaves {VT_STOP * 1e3:g} mV of its final level "
                          f"at {max(leaves) * 1e9:.4f} ns, less than "
                          f"{VT_TAIL * 1e9:g} ns before the run ends at {run_end * 1e9:.4f} ns")
    return float(end)


def fixture_voltages(fixture, raws):
    """V_fixture of each column, typ, min, max."""
    _, share, volts = fixture.fixture_terms()
    return [round6(share * raw.rail + volts) for raw in raws]


def waveform_tables(raws, fixtures):
    """[Rising Waveform] and [Falling Waveform] of each fixture, by edge.

    The three columns share their time rows, and each column holds its own
    raw waveform within 0.5 mV from the start of the input ramp to the table's
    end. Both tables of an edge end at the later of their two ends
    (table_end), because the switching coefficients are solved over the
    window that the two share and held after it.
    """
    raws = checked(raws)
    tables = {edge: [] for edge in EDGES}
    for edge in EDGES:
        columns, ends = {}, []
        for fixture in fixtures:
            name = f"[{edge.title()} Waveform] {fixture.name}"
            columns[fixture.name] = []
            for raw in raws:
                pad = raw.vt_pad.get((edge, fixture.name))
                if pad is None:
                    raise FrivetError(f"{name}: corner {raw.corner.name} has no waveform "
                                      f"({raw.vt_folder or 'no folder'})")
                columns[fixture.name].append((present(raw.vt_time, float),
                                              present(pad, float)))
            ends.append(table_end(columns[fixture.name], window_end(raws, name), name))

        end = max(ends)
        for fixture in fixtures:
            name = f"[{edge.title()} Waveform] {fixture.name}"
            selection = select_rows(columns[fixture.name], 0.0, end, [0.0, end],
                                    VT_ROW_LIMIT, name, stop=VT_STOP, scale=vt_scale,
                                    step=VT_ROW_STEP)
            resistance, _, _ = fixture.fixture_terms()
            typ, minimum, maximum = fixture_voltages(fixture, raws)
            tables[edge].append(Waveform(
                r_fixture=round6(resistance), v_fixture=typ, v_fixture_min=minimum,
                v_fixture_max=maximum, time=selection.rows.copy(),
                typ=selection.values[0].copy(), min=selection.values[1].copy(),
                max=selection.values[2].copy()))
    return tables


def waveform_error(table, raw, column, edge, fixture_name):
    """Worst difference of a written V-t column from its raw waveform, V."""
    time = present(raw.vt_time, float)
    pad  = present(raw.vt_pad[(edge, fixture_name)], float)
    inside = (time >= table.time[0]) & (time <= table.time[-1])
    played = np.interp(time[inside], table.time, table.column(column))
    return float(np.max(np.abs(played - pad[inside])))


# ---- [Ramp] ------------------------------------------------------------------

def ramp_fixtures(fixtures):
    """Fixtures of [Ramp]: to ground for the rising edge, to the rail for the falling.

    These are the loads that the IBIS specification's [Ramp] section names,
    and both must have one resistance, the R_load of the file.
    """
    ground = [f for f in fixtures if f.fixture_terms()[1:] == (0.0, 0.0)]
    rail   = [f for f in fixtures if f.fixture_terms()[1:] == (1.0, 0.0)]
    if len(ground) != 1 or len(rail) != 1:
        raise FrivetError("[Ramp] needs one fixture to ground and one to the rail, found "
                          f"{[f.name for f in ground]} and {[f.name for f in rail]}")
    if ground[0].fixture_terms()[0] != rail[0].fixture_terms()[0]:
        raise FrivetError(f"[Ramp] fixtures {ground[0].name} and {rail[0].name} differ in "
                          "resistance, and [Ramp] holds one R_load")
    return ground[0], rail[0]


def ramp_rate(time, voltage, where):
    """dV and dt of 20 % to 80 % of a waveform's swing, last crossings."""
    time, voltage = present(time, float), present(voltage, float)
    if time.size < 2 or time.shape != voltage.shape:
        raise FrivetError(f"{where}: waveform missing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise FrivetError(f"{where}: NaN in the waveform")
    swing = float(voltage[-1] - voltage[0])
    if swing == 0:
        raise FrivetError(f"{where}: the waveform does not swing")

    times = []
    for share in RAMP_SHARES:
        crossing = last_crossing(time, voltage, voltage[0] + share * swing, swing > 0)
        if crossing is None:
            raise FrivetError(f"{where}: no crossing of {share * 100:g} % of the swing")
        times.append(crossing)
    dt = times[1] - times[0]
    if dt <= 0:
        raise FrivetError(f"{where}: the 80 % crossing does not follow the 20 % one")
    return (RAMP_SHARES[1] - RAMP_SHARES[0]) * abs(swing), dt


def ramp(raws, fixtures):
    """[Ramp] of every column from the raw waveforms."""
    raws = checked(raws)
    ground, rail = ramp_fixtures(fixtures)
    rates = {"rising": [], "falling": []}
    for raw in raws:
        for edge, fixture in (("rising", ground), ("falling", rail)):
            pad = raw.vt_pad.get((edge, fixture.name))
            where = f"[Ramp] {edge} into {fixture.name}, corner {raw.corner.name}"
            if pad is None:
                raise FrivetError(f"{where}: waveform missing")
            rates[edge].append(ramp_rate(raw.vt_time, pad, where))

    def triple(values):
        return Triple(*(round6(value) for value in values))

    return Ramp(dv_rise=triple(dv for dv, _ in rates["rising"]),
                dt_rise=triple(dt for _, dt in rates["rising"]),
                dv_fall=triple(dv for dv, _ in rates["falling"]),
                dt_fall=triple(dt for _, dt in rates["falling"]),
                r_load=round6(ground.fixture_terms()[0]))


# ---- Timing test load --------------------------------------------------------

LEVEL_GRID = 1e-4            # V, pad voltage step of the level search


def check_tables(model):
    missing = [title for title, table in (("[Pulldown]", model.pulldown),
                                          ("[Pullup]", model.pullup),
                                          ("[GND Clamp]", model.gnd_clamp),
                                          ("[POWER Clamp]", model.power_clamp))
               if table is None]
    if missing:
        raise FrivetError(f"[Model] {model.name} has no {' or '.join(missing)}")


def load_level(model, column, state, resistance, voltage):
    """Settled pad voltage of a driven state into a resistor to a voltage.

    The current into the pad and the current out through the resistor both
    rise with the pad voltage, so their difference crosses zero once.
    """
    check_tables(model)
    rail = getattr(model.voltage_range, column)
    pad = np.arange(-rail, 2 * rail + LEVEL_GRID / 2, LEVEL_GRID)
    balance = driven_current(model, column, state, rail, pad) - (voltage - pad) / resistance
    sign = np.signbit(balance)
    crossing = np.flatnonzero(sign[1:] != sign[:-1])
    if crossing.size != 1:
        raise FrivetError(f"[Model] {model.name} {column} {state}: {crossing.size} levels "
                          f"into {resistance:g} ohm to {voltage:g} V between -Vcc and 2 Vcc")
    k = crossing[0]
    return float(pad[k] + balance[k] / (balance[k] - balance[k + 1]) * LEVEL_GRID)


def timing_load_levels(model):
    """Driven levels of each column into the timing test load (Rref to Vref).

    Vmeas must lie between the drive-low and drive-high levels in every
    column, or a timing tool finds no crossing of it on one edge.
    """
    levels = {}
    for column in ("typ", "min", "max"):
        low = load_level(model, column, "drive_low", model.rref, model.vref)
        high = load_level(model, column, "drive_high", model.rref, model.vref)
        if not low < model.vmeas < high:
            raise FrivetError(f"[Model] {model.name}: the timing test load ({model.rref:g} "
                              f"ohm to {model.vref:g} V) holds the {column} column between "
                              f"{low:.4f} V and {high:.4f} V, which does not span Vmeas "
                              f"{model.vmeas:g} V")
        levels[column] = (low, high)
    return levels
