# ------------------------------------------------------------------------------
# pinmap.py    pin map of a buffer, read and checked
# ------------------------------------------------------------------------------

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from frivet import FrivetError
from frivet import netlist as netlists

STATES = ("drive_high", "drive_low", "high_z")


@dataclass
class PinMap:
    cell:         str
    subckt:       str
    ports:        list[str]
    supply_class: float
    pins:         dict[str, str]
    data:         str
    enable:       str
    enable_sense: str
    polarity:     str
    vectors:      dict[str, dict[str, int]]
    held:         dict[str, int]
    complement:   str | None
    dont_care:    list[str] = field(default_factory=list)

    @property
    def pads(self):
        return [name for name in ("PAD", "PAD_P", "PAD_N") if name in self.pins]

    @property
    def inputs(self):
        return [name for name in self.pins if name not in ("VCC", "GND", *self.pads)]

    def levels(self, state):
        """Logic level of every input in a state, held inputs and don't-cares included."""
        levels = {name: 0 for name in self.dont_care}
        levels.update(self.held)
        levels.update(self.vectors[state])
        return levels


def load(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FrivetError(f"{path}: {error}") from error

    try:
        pinmap = PinMap(
            cell=table["cell"], subckt=table["subckt"], ports=list(table["ports"]),
            supply_class=float(table["supply_class"]), pins=dict(table["pins"]),
            data=table["data"], enable=table["enable"],
            enable_sense=table["enable_sense"], polarity=table["polarity"],
            vectors={state: dict(table["vectors"][state]) for state in STATES},
            held=dict(table.get("held", {})), complement=table.get("complement"),
            dont_care=list(table.get("dont_care", [])))
    except (KeyError, TypeError, ValueError) as error:
        raise FrivetError(f"{path}: pin map field missing or malformed: {error}") from error

    check(pinmap, path)
    return pinmap


def save(pinmap, path):
    """Pin map as JSON, written whole or not at all."""
    check(pinmap, path)
    path = Path(path)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(dumps(pinmap))
    temporary.replace(path)


def dumps(pinmap):
    """JSON text of a pin map, one field per line and one line per vector."""
    table = asdict(pinmap)
    lines = []
    for key, value in table.items():
        if key == "vectors":
            states = [f'    "{state}": {json.dumps(levels)}' for state, levels in value.items()]
            lines.append(f'  "vectors": {{\n' + ",\n".join(states) + "\n  }")
        else:
            lines.append(f'  "{key}": {json.dumps(value)}')
    return "{\n" + ",\n".join(lines) + "\n}\n"


def check_netlist(pinmap, netlist):
    """The pin map's ports are the subcircuit's, in the same order."""
    read = netlists.read(netlist)
    if read.subckt.lower() != pinmap.subckt.lower():
        raise FrivetError(f"{netlist}: the netlist holds .subckt {read.subckt}, the pin map "
                          f"names {pinmap.subckt}")
    if read.ports != pinmap.ports:
        raise FrivetError(f"{netlist}: .subckt {pinmap.subckt} has ports {read.ports}, "
                          f"the pin map lists {pinmap.ports}")


def check(pinmap, source):
    for name in ("VCC", "GND"):
        if name not in pinmap.pins:
            raise FrivetError(f"{source}: no {name} pin")
    if not pinmap.pads:
        raise FrivetError(f"{source}: no pad pin")

    for name, port in pinmap.pins.items():
        if port not in pinmap.ports:
            raise FrivetError(f"{source}: pin {name} on port {port}, which the subcircuit lacks")
    if sorted(pinmap.pins.values()) != sorted(pinmap.ports):
        raise FrivetError(f"{source}: every port needs exactly one pin")

    if pinmap.supply_class not in (1.8, 3.3):
        raise FrivetError(f"{source}: supply class {pinmap.supply_class} V is not 1.8 or 3.3")
    if pinmap.enable_sense not in ("active_high", "active_low"):
        raise FrivetError(f"{source}: enable sense {pinmap.enable_sense!r}")
    if pinmap.polarity not in ("non_inverting", "inverting"):
        raise FrivetError(f"{source}: polarity {pinmap.polarity!r}")

    inputs = pinmap.inputs
    if pinmap.data not in inputs or pinmap.enable not in inputs or pinmap.data == pinmap.enable:
        raise FrivetError(f"{source}: data {pinmap.data!r} and enable {pinmap.enable!r} "
                          f"are not two of the inputs {inputs}")
    if (pinmap.complement is not None) != (len(pinmap.pads) == 2):
        raise FrivetError(f"{source}: complement {pinmap.complement!r} with pads {pinmap.pads}")
    for name, level in pinmap.held.items():
        if name not in inputs or name in (pinmap.data, pinmap.enable) or not is_level(level):
            raise FrivetError(f"{source}: held input {name} = {level!r}")
    for name in pinmap.dont_care:
        if name not in inputs or name in (pinmap.data, pinmap.enable, *pinmap.held):
            raise FrivetError(f"{source}: don't-care input {name} is not an input apart "
                              "from the data, the enable and the held inputs")
    if pinmap.complement not in (None, "PAD_N"):
        raise FrivetError(f"{source}: complement {pinmap.complement!r}, a pair's is PAD_N")

    for state in STATES:
        levels = pinmap.levels(state)
        if sorted(levels) != sorted(inputs):
            raise FrivetError(f"{source}: vector {state} sets {sorted(levels)}, "
                              f"inputs are {sorted(inputs)}")
        if not all(is_level(level) for level in levels.values()):
            raise FrivetError(f"{source}: vector {state} holds a level other than 0 or 1")

    # Vectors against sense and polarity
    asserted = 1 if pinmap.enable_sense == "active_high" else 0
    high = 1 if pinmap.polarity == "non_inverting" else 0
    expected = {"drive_high": (high, asserted), "drive_low": (1 - high, asserted)}
    for state, (data, enable) in expected.items():
        vector = pinmap.vectors[state]
        if (vector.get(pinmap.data), vector.get(pinmap.enable)) != (data, enable):
            raise FrivetError(f"{source}: vector {state} disagrees with the enable sense "
                              "and the polarity")
    if pinmap.vectors["high_z"].get(pinmap.enable) == asserted:
        raise FrivetError(f"{source}: vector high_z asserts the enable")


def is_level(value):
    return type(value) is int and value in (0, 1)
