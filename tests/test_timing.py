# ------------------------------------------------------------------------------
# test_timing.py    crossing times, settling and fixture waveform error
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from frivet import FrivetError, timing
from frivet.timing import Crossing, Untimed

PS   = 1e-12
NS   = 1e-9
RAIL = 1.8


def edge_waveform(corners, shift=0.0):
    """Flat from -2 ns, piecewise linear through the corners, flat to 12 ns."""
    times = [-2 * NS] + [t for t, _ in corners] + [12 * NS]
    volts = [corners[0][1]] + [v for _, v in corners] + [corners[-1][1]]
    return np.array(times) + shift, np.array(volts)


# Rise 0.05 V to 1.75 V, kink at 50 ps. Fall 1.75 V to 0.05 V, kink at 30 ps.
RISE = [(0.0, 0.05), (50 * PS, 0.65), (150 * PS, 1.75)]
FALL = [(0.0, 1.75), (30 * PS, 1.15), (130 * PS, 0.05)]


def near(expected, rel=1e-9):
    """pytest.approx without its 1e-12 absolute margin, which is a whole picosecond."""
    return pytest.approx(expected, rel=rel, abs=0)


def crossing(load, load_class, ratio, threshold=0.5):
    return Crossing(load, load_class, "rise", threshold, 0.9, 50 * PS, 50 * PS, 0.0, ratio)


# ---- Hand calculations ---------------------------------------------------------

def test_rise_edge_by_hand():
    result = timing.time_edge("series_33", "series_r", "rise", edge_waveform(RISE),
                              edge_waveform(RISE, 3 * PS), RAIL)

    # Thresholds on a swing of 1.7 V: 0.39, 0.90 and 1.41 V
    first = 50 * PS * 0.34 / 0.6
    middle = 50 * PS + 100 * PS * 0.25 / 1.1
    last = 50 * PS + 100 * PS * 0.76 / 1.1
    assert [item.threshold for item in result] == [0.2, 0.5, 0.8]
    assert [item.level for item in result] == near([0.39, 0.90, 1.41])
    assert [item.t_transistor for item in result] == near([first, middle, last])
    assert [item.dt for item in result] == near([3 * PS] * 3, rel=1e-6)

    # 28.3 ps sits on the 2 ps floor, the others on 5 %
    assert result[0].ratio == near(1.5, rel=1e-6)
    assert result[1].ratio == near(3 * PS / (0.05 * middle), rel=1e-6)
    assert result[2].ratio == near(3 * PS / (0.05 * last), rel=1e-6)
    assert result[1].ratio == near(0.825, rel=1e-6)


def test_fall_edge_by_hand():
    result = timing.time_edge("shunt_3p", "shunt_c", "fall", edge_waveform(FALL),
                              edge_waveform(FALL, -4 * PS), RAIL)

    # 20 % of the swing lies 0.34 V below the high level
    first = 30 * PS * 0.34 / 0.6
    middle = 30 * PS + 100 * PS * 0.25 / 1.1
    last = 30 * PS + 100 * PS * 0.76 / 1.1
    assert [item.level for item in result] == near([1.41, 0.90, 0.39])
    assert [item.t_transistor for item in result] == near([first, middle, last])
    assert [item.t_model for item in result] == near(
        [first - 4 * PS, middle - 4 * PS, last - 4 * PS], rel=1e-6)
    assert [item.dt for item in result] == near([-4 * PS] * 3, rel=1e-6)
    assert [item.ratio for item in result] == near(
        [2.0, 4 * PS / (0.05 * middle), 4 * PS / (0.05 * last)], rel=1e-6)
    assert all(item.edge == "fall" and item.load == "shunt_3p" for item in result)


@pytest.mark.parametrize("t, expected", [(39 * PS, 0.5), (40 * PS, 0.5),
                                         (41 * PS, 1 / 2.05)])
def test_ratio_either_side_of_the_floor(t, expected):
    assert timing.ratio(1 * PS, t) == near(expected)
    assert timing.ratio(-1 * PS, t) == near(expected)


# ---- Settling ------------------------------------------------------------------

def settling(movement):
    """A 10 mV step just before the window, then the given movement inside it.

    4.5 ns less 1 ns lands above the 3.5 ns sample in floating point, and that
    sample still opens the window.
    """
    time = np.array([0.0, 3.4, 3.5, 4.0, 4.5]) * NS
    voltage = np.array([0.99, 0.99, 1.0, 1.0 + movement, 1.0 + movement])
    return time, voltage


def test_movement_under_the_limit_settles():
    timing.check_settled(*settling(0.49e-3), "series_33 rise edge, model run")


def test_movement_over_the_limit_fails():
    with pytest.raises(FrivetError, match=r"series_33 rise edge, model run.*0\.510 mV"):
        timing.check_settled(*settling(0.51e-3), "series_33 rise edge, model run")


@pytest.mark.parametrize("time, voltage, message", [
    ([0.0, 0.5 * NS, 1.0 * NS], [1.0, np.nan, 1.0], "NaN at point 1"),
    ([0.0, 0.7 * NS, 0.6 * NS, 1.2 * NS], [1.0] * 4, "does not rise after point 1"),
    ([0.0, 0.5 * NS, 0.5 * NS, 1.2 * NS], [1.0] * 4, "does not rise after point 1"),
    ([0.0, 0.9 * NS], [1.0, 1.0], "shorter than"),
    ([2 * NS], [1.0], r"fewer than 2 points \(1\)"),
    ([], [], r"fewer than 2 points \(0\)"),
    ([0.0, 1.0 * NS, 2.0 * NS], [1.0, 1.0], "3 times against 2"),
])
def test_garbled_waveform_fails(time, voltage, message):
    with pytest.raises(FrivetError, match=f"shunt_15p fall edge.*{message}"):
        timing.check_settled(time, voltage, "shunt_15p fall edge")


# ---- Timed edges ---------------------------------------------------------------

@pytest.mark.parametrize("edge, low, high", [("rise", 0.3, 1.2), ("fall", 1.2, 0.3)])
def test_swing_of_half_the_rail_is_timed(edge, low, high):
    corners = [(0.0, low), (100 * PS, high)]
    result = timing.time_edge("pull_mid_100", "pull_rail", edge, edge_waveform(corners),
                              edge_waveform(corners, 1 * PS), RAIL)
    assert [item.t_transistor for item in result] == near([20 * PS, 50 * PS, 80 * PS])


@pytest.mark.parametrize("edge, low, high", [("rise", 0.3, 1.199999),
                                             ("fall", 1.2, 0.300001)])
def test_swing_short_of_half_the_rail_is_untimed(edge, low, high):
    corners = [(0.0, low), (100 * PS, high)]
    result = timing.time_edge("pull_over_50", "pull_rail", edge, edge_waveform(corners),
                              edge_waveform([(0.0, 0.0), (100 * PS, 0.0)]), RAIL)
    assert isinstance(result, Untimed)
    assert result.swing == pytest.approx(high - low, abs=1e-12)
    assert (result.load, result.load_class, result.edge) == ("pull_over_50", "pull_rail",
                                                             edge)


def test_model_short_of_a_threshold_fails():
    short = [(0.0, 0.05), (50 * PS, 0.65), (150 * PS, 1.3)]
    with pytest.raises(FrivetError, match=r"series_75 rise edge: the model run never "
                                          r"crosses the 80 % threshold \(1\.41 V\)"):
        timing.time_edge("series_75", "series_r", "rise", edge_waveform(RISE),
                         edge_waveform(short), RAIL)


def test_model_moving_against_the_edge_fails():
    with pytest.raises(FrivetError, match=r"shunt_3p rise edge: the model run moves against "
                                          r"the transistor run; the model's Polarity"):
        timing.time_edge("shunt_3p", "shunt_c", "rise", edge_waveform(RISE),
                         edge_waveform(FALL), RAIL)


def test_transistor_moving_against_the_edge_fails():
    with pytest.raises(FrivetError, match=r"shunt_3p rise edge: .* -1\.7 V on a rise"):
        timing.time_edge("shunt_3p", "shunt_c", "rise", edge_waveform(FALL),
                         edge_waveform(FALL), RAIL)


def test_model_ending_before_the_crossing_fails():
    time, voltage = edge_waveform(RISE)
    cut = time <= 100 * PS
    with pytest.raises(FrivetError, match=r"series_33 rise edge, model run: not settled"):
        timing.time_edge("series_33", "series_r", "rise", edge_waveform(RISE),
                         (time[cut], voltage[cut]), RAIL)


def test_garbled_runs_fail():
    time, voltage = edge_waveform(RISE)
    with pytest.raises(FrivetError, match=r"series_33 rise edge, model run: NaN"):
        timing.time_edge("series_33", "series_r", "rise", (time, voltage),
                         (time, np.where(time == 50 * PS, np.nan, voltage)), RAIL)
    with pytest.raises(FrivetError, match=r"series_33 rise edge, transistor run: time"):
        timing.time_edge("series_33", "series_r", "rise", (time[::-1], voltage),
                         (time, voltage), RAIL)
    with pytest.raises(FrivetError, match=r"series_33 rise edge, model run: fewer than 2"):
        timing.time_edge("series_33", "series_r", "rise", (time, voltage), ([], []), RAIL)
    with pytest.raises(FrivetError, match="neither rise nor fall"):
        timing.time_edge("series_33", "series_r", "rising", (time, voltage),
                         (time, voltage), RAIL)


# ---- Last crossing -------------------------------------------------------------

def test_last_crossing_after_ringing():
    # Rises through 1.41 V at 15 ps, rings back below at 35 ps, rises again at 55 ps
    time = np.array([0.0, 20.0, 40.0, 50.0, 60.0, 200.0]) * PS
    voltage = np.array([0.05, 1.85, 1.25, 1.25, 1.55, 1.75])
    assert timing.last_crossing(time, voltage, 1.41, True) == near(
        50 * PS + 10 * PS * 0.16 / 0.30)


def test_crossing_in_the_wrong_direction_is_ignored():
    # Rises through 0.9 V at 20 ps, falls back through it at 70 ps and stays below
    time = np.array([0.0, 40.0, 60.0, 80.0, 300.0]) * PS
    voltage = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert timing.last_crossing(time, voltage, 0.9, True) == near(20 * PS)
    assert timing.last_crossing(time, voltage, 0.9, False) == near(70 * PS)
    assert timing.last_crossing(time, np.zeros(5), 0.9, True) is None


def test_crossing_in_the_last_interval_off_the_samples():
    time = np.array([0.0, 1.0, 3.0]) * PS
    assert timing.last_crossing(time, [0.1, 0.5, 1.0], 0.8, True) == near(2.2 * PS)
    assert timing.last_crossing(time, [1.7, 1.1, 0.2], 0.5, False) == near(
        (1 + 2 * 0.6 / 0.9) * PS)


def test_crossing_reaching_the_level_on_a_sample():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    assert timing.last_crossing(time, [0.0, 0.9, 0.9, 1.8], 0.9, True) == near(10 * PS)
    assert timing.last_crossing(time, [0.9, 1.8, 1.8, 1.8], 0.9, True) is None
    assert timing.last_crossing(time, [1.8, 1.8, 0.9, 0.0], 0.9, False) == near(20 * PS)


# ---- Worst of a class ----------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_loads_in_either_order(order):
    crossings = [crossing("pull_up_150", "pull_rail", 0.7),
                 crossing("pull_down_150", "pull_rail", 1.2),
                 crossing("series_33", "series_r", 3.0)]
    result = timing.worst(crossings[::order], "pull_rail")
    assert (result.load, result.ratio) == ("pull_down_150", 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_thresholds_in_either_order(order):
    crossings = [crossing("shunt_15p", "shunt_c", 0.3, 0.2),
                 crossing("shunt_15p", "shunt_c", 0.9, 0.8),
                 Untimed("shunt_3p", "shunt_c", "fall", 0.1)]
    result = timing.worst(crossings[::order], "shunt_c")
    assert (result.threshold, result.ratio) == (0.8, 0.9)


def test_class_without_timed_edge_fails():
    crossings = [crossing("series_33", "series_r", 0.2),
                 Untimed("pull_over_50", "pull_rail", "rise", 0.19)]
    with pytest.raises(FrivetError, match="pull_rail"):
        timing.worst(crossings, "pull_rail")


# ---- Window error --------------------------------------------------------------

# Corners differ: 0.1 V at 0 ns, 1.6 V at 3 ns
TABLE_TIME    = np.array([0.0, 1.0, 2.0, 3.0]) * NS
TABLE_VOLTAGE = np.array([0.1, 0.7, 1.5, 1.6])


def played(times, offsets=None):
    """The table read at the given times, past its ends as far as 1 V off."""
    times = np.array(times) * NS
    voltage = np.interp(times, TABLE_TIME, TABLE_VOLTAGE)
    voltage[(times < 0) | (times > 3 * NS)] += 1.0
    for at, offset in (offsets or {}).items():
        voltage[times == at * NS] += offset
    return times, voltage


def test_window_error_off_the_table_rows():
    error, at = timing.window_error(TABLE_TIME, TABLE_VOLTAGE,
                                    *played([-1, 0, 0.5, 1, 1.4, 2, 2.5, 3, 4], {1.4: 3e-3}))
    assert error == near(3e-3, rel=1e-6)
    assert at == near(1.4 * NS)


def test_window_error_in_the_last_interval():
    error, at = timing.window_error(TABLE_TIME, TABLE_VOLTAGE,
                                    *played([-1, 0, 1, 2, 2.7, 3, 4], {2.7: -2e-3}))
    assert error == near(2e-3, rel=1e-6)
    assert at == near(2.7 * NS)


def test_window_error_at_a_table_row():
    # The waveform steps over the 1 ns row and reads 0.75 V there, the table 0.7 V
    error, at = timing.window_error(TABLE_TIME, TABLE_VOLTAGE,
                                    *played([-1, 0, 0.5, 1.5, 2, 3, 4]))
    assert error == near(0.05, rel=1e-6)
    assert at == near(1.0 * NS)


@pytest.mark.parametrize("times", [[0, 1, 2, 2.9], [0.1, 1, 2, 3], [0.5, 1]])
def test_window_error_of_a_short_waveform_fails(times):
    with pytest.raises(FrivetError, match="rise into 50 ohm to ground: waveform from "
                                          ".* does not cover the V-t table"):
        timing.window_error(TABLE_TIME, TABLE_VOLTAGE, *played(times),
                            where="rise into 50 ohm to ground")


def test_window_error_of_garbled_inputs_fails():
    time, voltage = played([0, 1, 2, 3])
    with pytest.raises(FrivetError, match="NaN at point 2"):
        timing.window_error(TABLE_TIME, TABLE_VOLTAGE, time, np.where(
            time == 2 * NS, np.nan, voltage))
    with pytest.raises(FrivetError, match="V-t table: time does not rise"):
        timing.window_error(TABLE_TIME[::-1], TABLE_VOLTAGE, time, voltage)
    with pytest.raises(FrivetError, match="fewer than 2 points"):
        timing.window_error(TABLE_TIME, TABLE_VOLTAGE, [], [])
