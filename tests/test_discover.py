# ------------------------------------------------------------------------------
# test_discover.py    enable, data, polarity and pad names from pad states
# ------------------------------------------------------------------------------

import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from frivet import FrivetError, discover

STATE_CURRENT = {"drive_low": 5e-3, "drive_high": -4e-3, "high_z": -2e-10}


def structure(ports, pads, inputs, reached=None):
    netlist = SimpleNamespace(path=Path("made_up.spice"), subckt="made_up", ports=ports)
    return discover.Structure(netlist=netlist, supply="9", ground="8", pads=pads,
                              widths={}, clamped={}, inputs=inputs,
                              reached=inputs if reached is None else reached,
                              supply_class=1.8)


def table(free, rule, fixed=None):
    """States of every combination of the free inputs from rule(levels by port)."""
    states, currents = {}, {}
    for levels in itertools.product((0, 1), repeat=len(free)):
        states[levels] = rule(dict(zip(free, levels)))
        currents[levels] = {pad: STATE_CURRENT[state] for pad, state in states[levels].items()}
    return discover.Table(free=free, fixed=fixed or {}, rail=1.8, currents=currents,
                          states=states)


def drive(high):
    return "drive_high" if high else "drive_low"


# ---- One pad -------------------------------------------------------------------

@pytest.mark.parametrize("enable_on, inverting", [(1, False), (0, False), (1, True), (0, True)])
def test_enable_sense_and_polarity_from_behaviour(enable_on, inverting):
    found = structure(["8", "2", "5", "9", "4"], ["2"], ["5", "4"])

    def rule(level):
        if level["5"] != enable_on:
            return {"2": "high_z"}
        return {"2": drive(level["4"] != inverting)}

    pinmap = discover.decide(found, table(["5", "4"], rule), {})
    assert pinmap.pins == {"VCC": "9", "GND": "8", "PAD": "2", "A": "4",
                           ("OE" if enable_on else "OE_N"): "5"}
    assert pinmap.enable_sense == ("active_high" if enable_on else "active_low")
    assert pinmap.polarity == ("inverting" if inverting else "non_inverting")
    high = 0 if inverting else 1
    assert pinmap.vectors["drive_high"] == {"A": high, pinmap.enable: enable_on}
    assert pinmap.vectors["drive_low"] == {"A": 1 - high, pinmap.enable: enable_on}
    assert pinmap.vectors["high_z"] == {"A": 0, pinmap.enable: 1 - enable_on}


@pytest.mark.parametrize("order", [["5", "4"], ["4", "5"]])
def test_names_come_from_behaviour_not_port_order(order):
    found = structure(["2", *order, "8", "9"], ["2"], order)

    def rule(level):
        return {"2": "high_z"} if level["4"] == 0 else {"2": drive(level["5"])}

    pinmap = discover.decide(found, table(order, rule), {})
    assert pinmap.pins["A"] == "5" and pinmap.pins["OE"] == "4"


def test_strength_input_stops_with_its_name_and_is_held_when_given():
    found = structure(["2", "4", "5", "6", "8", "9"], ["2"], ["4", "5", "6"])

    def rule(level):
        return {"2": "high_z"} if level["5"] == 0 else {"2": drive(level["4"])}

    with pytest.raises(FrivetError, match="input 6 reaches devices but changes no pad "
                       "state; give its level with --hold 6=0 or --hold 6=1"):
        discover.decide(found, table(["4", "5", "6"], rule), {})

    pinmap = discover.decide(found, table(["4", "5"], rule, fixed={"6": 1}), {"6": 1})
    assert pinmap.held == {"IN_6": 1} and pinmap.levels("drive_high")["IN_6"] == 1


def test_unreached_input_is_a_dont_care():
    found = structure(["2", "4", "5", "7", "8", "9"], ["2"], ["4", "5", "7"],
                      reached=["4", "5"])

    def rule(level):
        return {"2": "high_z"} if level["5"] == 0 else {"2": drive(level["4"])}

    pinmap = discover.decide(found, table(["4", "5"], rule, fixed={"7": 0}), {})
    assert pinmap.dont_care == ["IN_7"] and pinmap.held == {}
    assert pinmap.levels("high_z") == {"A": 0, "OE": 0, "IN_7": 0}


@pytest.mark.parametrize("rule, message", [
    (lambda l: {"2": "high_z"}, "no input combination drives a pad"),
    (lambda l: {"2": drive(l["4"])}, "no input level 3-states every pad"),
    (lambda l: {"2": "high_z"} if l["5"] == 0 or l["6"] == 0 else {"2": drive(l["4"])},
     "inputs 5=0 and 6=0 each 3-state every pad"),
    (lambda l: {"2": "high_z"} if l["5"] == 0 or (l["4"] and l["6"]) else {"2": drive(l["4"])},
     "leaves pad 2 3-stated"),
    (lambda l: {"2": "high_z"} if l["5"] == 0 else {"2": "drive_high"},
     "no input changes a pad state"),
    (lambda l: {"2": "high_z"} if l["5"] == 0 else {"2": drive(l["4"] ^ l["6"])},
     "inputs 4, 6 each change a pad state"),
])
def test_other_patterns_stop_with_the_truth_table(rule, message):
    found = structure(["2", "4", "5", "6", "8", "9"], ["2"], ["4", "5", "6"])
    with pytest.raises(FrivetError, match=message) as raised:
        discover.decide(found, table(["4", "5", "6"], rule), {})
    assert "truth table of made_up" in str(raised.value)


# ---- Pair ----------------------------------------------------------------------

@pytest.mark.parametrize("pads", [["2", "3"], ["3", "2"]])
def test_pair_legs_named_by_behaviour(pads):
    found = structure(["3", "2", "4", "5", "8", "9"], pads, ["4", "5"])

    def rule(level):
        if level["5"] == 0:
            return {"2": "high_z", "3": "high_z"}
        return {"2": drive(not level["4"]), "3": drive(level["4"])}

    pinmap = discover.decide(found, table(["4", "5"], rule), {})
    assert pinmap.pins["PAD_P"] == "3" and pinmap.pins["PAD_N"] == "2"
    assert pinmap.complement == "PAD_N" and pinmap.polarity == "non_inverting"
    assert pinmap.vectors["drive_high"] == {"A": 1, "OE": 1}


@pytest.mark.parametrize("rule, message", [
    (lambda l: {"2": "high_z", "3": "high_z"} if l["5"] == 0
     else {"2": drive(l["4"]), "3": drive(l["4"])}, "both of the pads"),
    (lambda l: {"2": "high_z", "3": "high_z"} if l["5"] == 0
     else {"2": drive(not l["4"]), "3": drive(not l["4"])}, "neither of the pads"),
    (lambda l: {"2": "high_z", "3": "high_z"} if l["5"] == 0
     else {"2": "drive_low", "3": drive(l["4"])}, "pad 2 is not the complement of pad 3"),
    (lambda l: {"2": "high_z", "3": "drive_low"} if l["5"] == 0
     else {"2": drive(not l["4"]), "3": drive(l["4"])}, "no input level 3-states every pad"),
])
def test_pair_that_is_no_complement_stops(rule, message):
    found = structure(["3", "2", "4", "5", "8", "9"], ["2", "3"], ["4", "5"])
    with pytest.raises(FrivetError, match=message):
        discover.decide(found, table(["4", "5"], rule), {})


# ---- Truth table and holds -----------------------------------------------------

def test_truth_table_lists_every_combination_with_its_current():
    found = structure(["2", "4", "5", "8", "9"], ["2"], ["4", "5"])

    def rule(level):
        return {"2": "high_z"} if level["5"] == 0 else {"2": drive(level["4"])}

    made = table(["4", "5"], rule)
    pinmap = discover.decide(found, made, {})
    lines = discover.truth_table(found, made, pinmap).splitlines()
    assert lines[1].startswith("4 (A)") and "2 (PAD)" in lines[1]
    assert len(lines) == 2 + 4
    assert lines[5].split() == ["1", "1", "|", "drive_high", "-0.004", "A"]


@pytest.mark.parametrize("holds, message", [
    ({"7": 1}, "7 is not an input port"),
    ({"2": 1}, "2 is not an input port"),
    ({"4": 2}, "the level must be 0 or 1"),
])
def test_bad_holds_refused(holds, message):
    found = structure(["2", "4", "5", "8", "9"], ["2"], ["4", "5"])
    with pytest.raises(FrivetError, match=message):
        discover.check_holds(found, holds)


def test_plan_holds_given_levels_and_grounds_dont_cares():
    found = structure(["2", "4", "5", "6", "7", "8", "9"], ["2"], ["4", "5", "6", "7"],
                      reached=["4", "5", "6"])
    assert discover.plan(found, {"6": 1}) == (["4", "5"], {"7": 0, "6": 1})
    assert discover.plan(found, {"7": 1}) == (["4", "5", "6"], {"7": 1})


def test_ngspice_error_names_the_netlist_instance_after_a_long_log(tmp_path):
    from frivet import netlist
    from conftest import CASES

    read = netlist.read(CASES / "drv18.spice")
    log = tmp_path / "run.log"
    log.write_text("Warning: model effect disabled\n" * 400
                   + "Error on line 770 or its substitute:\n"
                   + "  m.x3.x6.msky130_fd_pr__pfet_01v8_hvt x3.n1 ... \n"
                   + "could not find a valid modelname\n")
    assert discover.blamed(read, log) == ", at X6 (drv18.spice line 21)"
    log.write_text("Warning: model effect disabled\n" * 400)
    assert discover.blamed(read, log) == ""
    assert discover.blamed(read, tmp_path / "absent.log") == ""
