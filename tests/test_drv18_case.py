# ------------------------------------------------------------------------------
# test_drv18_case.py    drv18 pin map, input vectors and one table point
# ------------------------------------------------------------------------------

import json
import re

import numpy as np
import pytest

from frivet import FrivetError, bench, corners, discover, ibis, pinmap
from conftest import CASES, require_ngspice

NETLIST = CASES / "drv18.spice"
PINMAP  = CASES / "drv18.pinmap.json"
SAMPLE  = CASES / "models" / "drv18.ibs"
STATES  = ("drive_high", "drive_low", "high_z")


# ---- Pin map -------------------------------------------------------------------

def test_pinmap_matches_netlist():
    buffer = pinmap.load(PINMAP)
    pinmap.check_netlist(buffer, NETLIST)


GARBLES = {
    "drop_pin":         lambda t: t["pins"].pop("OE"),
    "pad_off_subckt":   lambda t: t["pins"].update(PAD="6"),
    "shared_port":      lambda t: t["pins"].update(A=t["pins"]["OE"]),
    "enable_missing":   lambda t: t["vectors"]["high_z"].pop("OE"),
    "data_on_pad":      lambda t: t.update(data="PAD"),
    "level_two":        lambda t: t["vectors"]["drive_high"].update(A=2),
    "level_true":       lambda t: t["vectors"]["drive_high"].update(A=True),
    "high_z_enabled":   lambda t: t["vectors"]["high_z"].update(OE=1),
    "polarity_swapped": lambda t: t.update(polarity="inverting"),
    "vector_missing":   lambda t: t["vectors"].pop("drive_low"),
    "key_missing":      lambda t: t.pop("enable_sense"),
    "complement_set":   lambda t: t.update(complement="PAD"),
    "held_enable":      lambda t: t["held"].update(OE=1),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_pinmap_refused(tmp_path, name):
    table = json.loads(PINMAP.read_text())
    GARBLES[name](table)
    path = tmp_path / "drv18.pinmap.json"
    path.write_text(json.dumps(table))
    with pytest.raises(FrivetError):
        pinmap.load(path)


def test_reordered_ports_refused_against_netlist(tmp_path):
    table = json.loads(PINMAP.read_text())
    table["ports"] = table["ports"][::-1]
    path = tmp_path / "drv18.pinmap.json"
    path.write_text(json.dumps(table))
    with pytest.raises(FrivetError, match="ports"):
        pinmap.check_netlist(pinmap.load(path), NETLIST)


def test_truncated_and_missing_pinmap_refused(tmp_path):
    path = tmp_path / "drv18.pinmap.json"
    path.write_text(PINMAP.read_text()[:-20])
    with pytest.raises(FrivetError, match="drv18.pinmap.json"):
        pinmap.load(path)
    with pytest.raises(FrivetError, match="absent.pinmap.json"):
        pinmap.load(tmp_path / "absent.pinmap.json")


# ---- Pad state limits ----------------------------------------------------------

@pytest.mark.parametrize("current, state", [
    ( 100.1e-6, "drive_low"), (-100.1e-6, "drive_high"),
    ( 0.99e-6, "high_z"), (-0.99e-6, "high_z"),
])
def test_pad_state_limits(current, state):
    assert discover.pad_state(current) == state


@pytest.mark.parametrize("current", [99.9e-6, -99.9e-6, 1.01e-6, -1.01e-6])
def test_pad_state_between_limits_fails(current):
    with pytest.raises(FrivetError, match="between"):
        discover.pad_state(current, "vector 3")


# ---- Vector run at tt ----------------------------------------------------------

def vector_deck(buffer, corner):
    """One copy of the buffer per vector, each pad held at half the rail."""
    rail = corner.rail(buffer.supply_class)
    lines = [f"* {buffer.cell} input vectors at {corner.name}",
             f".lib {bench.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice "
             f"{corner.process}", f".include {NETLIST}", f".temp {corner.temp:g}", "",
             f"Vrail rail 0 {rail:g}"]
    for state in STATES:
        lines.append(f"Vpad_{state} pad_{state} 0 {rail / 2:g}")
        lines += bench.buffer_lines(buffer, state, rail, state, f"pad_{state}")
    lines += ["", ".control", "op", *[f"print i(vpad_{state})" for state in STATES],
              "echo vector run done", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def pad_currents(tmp_path_factory):
    require_ngspice()
    buffer = pinmap.load(PINMAP)
    corner = corners.by_name(corners.load(), "tt")
    folder = tmp_path_factory.mktemp("drv18_vectors")
    log = bench.run_ngspice(folder, vector_deck(buffer, corner), [],
                            done_mark="vector run done")

    # The printed current flows into the source, out of the pad
    currents = {}
    for state in STATES:
        match = re.search(rf"^i\(vpad_{state}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        assert match, f"i(vpad_{state}) missing in {folder}"
        currents[state] = -float(match.group(1))
    return currents


@pytest.mark.ngspice
@pytest.mark.parametrize("state", STATES)
def test_vector_gives_its_pad_state(pad_currents, state):
    assert discover.pad_state(pad_currents[state], state) == state


@pytest.mark.ngspice
def test_pass_currents_match_a_second_simulation(pad_currents, tmp_path):
    found = discover.find(NETLIST, corners.load(), tmp_path)
    port = {name: pin for pin, name in found.pinmap.pins.items()}
    for state in STATES:
        vector = found.pinmap.vectors[state]
        levels = tuple(vector[port[free]] for free in found.table.free)
        current = found.table.currents[levels][found.pinmap.pins["PAD"]]
        assert current == pytest.approx(pad_currents[state], rel=1e-4, abs=1e-11)


@pytest.mark.ngspice
def test_sample_tables_match_a_second_simulation(pad_currents):
    # One point of each pull table against a separate operating-point run
    model = ibis.read(SAMPLE).models[0]
    hiz = pad_currents["high_z"]
    pulldown = np.interp(0.9, model.pulldown.voltage, model.pulldown.typ)
    pullup = np.interp(1.8 - 0.9, model.pullup.voltage, model.pullup.typ)
    assert pulldown == pytest.approx(pad_currents["drive_low"] - hiz, rel=3e-3)
    assert pullup == pytest.approx(pad_currents["drive_high"] - hiz, rel=3e-3)
    assert pulldown > 5e-3 and pullup < -5e-3
