# ------------------------------------------------------------------------------
# netlist.py    flat buffer subcircuit read into a device graph
# ------------------------------------------------------------------------------

import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from frivet import FrivetError

PREFIX = "sky130_fd_pr__"

# Device models by kind, with their terminals in instance order. A transistor
# model also gives its gate-oxide class, the supply class of an output stage.
TRANSISTORS = {
    "nfet_01v8":             ("nfet", 1.8),
    "nfet_01v8_lvt":         ("nfet", 1.8),
    "pfet_01v8":             ("pfet", 1.8),
    "pfet_01v8_lvt":         ("pfet", 1.8),
    "pfet_01v8_hvt":         ("pfet", 1.8),
    "nfet_g5v0d10v5":        ("nfet", 3.3),
    "pfet_g5v0d10v5":        ("pfet", 3.3),
    "esd_nfet_g5v0d10v5":    ("nfet", 3.3),
    "esd_pfet_g5v0d10v5":    ("pfet", 3.3),
    "nfet_01v8_esd":         ("nfet", 1.8),
    "nfet_03v3_nvt":         ("nfet", 3.3),
    "nfet_05v0_nvt":         ("nfet", 3.3),
    "esd_nfet_05v0_nvt":     ("nfet", 3.3),
    "nfet_g5v0d16v0":        ("nfet", 3.3),
    "pfet_g5v0d16v0":        ("pfet", 3.3),
}
TRANSISTOR_TERMINALS = ("d", "g", "s", "b")
DIODE                = re.compile(r"diode_(pw2nd|pd2nw)_05v5(_lvt|_hvt|_nvt)?$")
DIODE_TERMINALS      = ("a", "c")
RESISTOR             = re.compile(r"res_(high_po|xhigh_po)(_\dp\d\d)?$|res_generic_(nd|pd)(__hv)?$"
                                  r"|res_iso_pw$|res_generic_po$")
RESISTOR_TERMINALS   = {True: ("r0", "r1"), False: ("r0", "r1", "b")}
DIFFUSION            = ("d", "s")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                      re.IGNORECASE)
TOKEN    = re.compile(r"\{[^}]*\}|'[^']*'|=|[^\s=]+")


@dataclass(frozen=True)
class Device:
    name:     str
    model:    str
    kind:     str
    nets:     dict
    width:    float
    oxide:    float | None
    line:     int
    values:   dict = field(default_factory=dict)


@dataclass
class Netlist:
    path:     Path
    subckt:   str
    ports:    list[str]
    devices:  list[Device]
    graph:    nx.MultiGraph = field(repr=False)

    def net(self, port):
        return port.lower()

    def terminals(self, net):
        """(device, terminal) pairs on a net."""
        node = ("net", net)
        if node not in self.graph:
            return []
        return [(self.graph.nodes[device]["device"], data["terminal"])
                for _, device, data in self.graph.edges(node, data=True)]


# ---- Lines ---------------------------------------------------------------------

def logical_lines(text, path):
    """(line number, text) of each card, comments dropped, continuations joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise FrivetError(f"{path.name} line {number}: continuation with no card "
                                  "before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
            continue
        cards.append((number, stripped))
    return cards


def tokens(text):
    """Fields of a card, with key=value pairs joined whatever their spacing."""
    fields = TOKEN.findall(text)
    joined = []
    k = 0
    while k < len(fields):
        if k + 1 < len(fields) and fields[k + 1] == "=":
            if k + 2 >= len(fields) or fields[k + 2] == "=":
                raise ValueError(f"parameter {fields[k]} has no value")
            joined.append((fields[k].lower(), fields[k + 2]))
            k += 3
        elif fields[k] == "=":
            raise ValueError("'=' with no parameter name")
        else:
            joined.append(fields[k])
            k += 1
    return joined


# ---- Values --------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def value(text, parameters):
    """A number, or an expression in braces or quotes over the parameters."""
    if text[:1] in "{'" and text[-1:] in "}'":
        return expression(text[1:-1], parameters)
    try:
        return number(text)
    except ValueError:
        return expression(text, parameters)


def expression(text, parameters):
    spelled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])\b",
                     lambda match: repr(number(match.group(0))), text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(spelled.strip(), mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read the expression '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise ValueError(f"unknown parameter '{node.id}'")
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot read the expression '{text}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise ValueError(f"the expression '{text}' divides by zero") from None


def assign(pairs, parameters):
    for key, text in pairs:
        parameters[key] = value(text, parameters)


# ---- Devices -------------------------------------------------------------------

def classify(model):
    """Kind and terminals of a sky130_fd_pr model, or None."""
    if not model.startswith(PREFIX):
        return None
    short = model[len(PREFIX):]
    if short in TRANSISTORS:
        return TRANSISTORS[short][0], TRANSISTOR_TERMINALS
    if DIODE.match(short):
        return "diode", DIODE_TERMINALS
    if RESISTOR.match(short):
        return "resistor", RESISTOR_TERMINALS[short == "res_generic_po"]
    return None


def device(fields, parameters, number, where):
    name = fields[0]
    positional = [item for item in fields if isinstance(item, str)]
    pairs = [item for item in fields if isinstance(item, tuple)]
    if positional != fields[:len(positional)]:
        raise FrivetError(f"{where}: a node or model follows the parameters of {name}")
    if not name[:1].lower() == "x":
        raise FrivetError(f"{where}: {name} is not a sky130_fd_pr transistor, diode or "
                          "resistor (only X instances of the kit's devices are read)")
    if len(positional) < 3:
        raise FrivetError(f"{where}: instance {name} has no nodes and model")

    model = positional[-1].lower()
    found = classify(model)
    if found is None:
        raise FrivetError(f"{where}: {name} ({positional[-1]}) is not a sky130_fd_pr "
                          "transistor, diode or resistor of the kinds Frivet reads "
                          "(MOSFETs of 1.8 V to 5 V gate oxide, junction diodes, "
                          "poly, diffusion and well resistors)")
    kind, terminals = found
    nodes = positional[1:-1]
    if len(nodes) != len(terminals):
        raise FrivetError(f"{where}: {name} ({model}) takes {len(terminals)} nodes "
                          f"({' '.join(terminals)}), the line gives {len(nodes)}")

    local = dict(parameters)
    values = {}
    for key, text in pairs:
        try:
            values[key] = value(text, local)
        except ValueError as error:
            raise FrivetError(f"{where}: {name} parameter {key}: {error}") from None

    width, oxide = 0.0, None
    if kind in ("nfet", "pfet"):
        if "w" not in values or "l" not in values:
            raise FrivetError(f"{where}: transistor {name} needs w and l")
        multiplier = values.get("m", values.get("mult", 1.0))
        if values["w"] <= 0 or values["l"] <= 0 or multiplier <= 0:
            raise FrivetError(f"{where}: transistor {name} has a width, length or m "
                              "that is not positive")
        width = values["w"] * multiplier
        oxide = TRANSISTORS[model[len(PREFIX):]][1]

    nets = {terminal: node.lower() for terminal, node in zip(terminals, nodes)}
    return Device(name=name, model=model, kind=kind, nets=nets, width=width, oxide=oxide,
                  line=number, values=values)


# ---- Reader --------------------------------------------------------------------

def global_parameters(cards):
    """Every .param card of the file, resolved whatever the order of the cards.

    ngspice reads the cards before it expands the subcircuit, so a card may
    follow the devices that use it or the .ends.
    """
    pending = []
    for number, where, fields in cards:
        if not isinstance(fields[0], str) or fields[0].lower() != ".param":
            continue
        if any(isinstance(item, str) for item in fields[1:]):
            raise FrivetError(f"{where}: a .param card holds name=value pairs only")
        pending += [(where, key, text) for key, text in fields[1:]]

    parameters = {}
    while pending:
        unresolved = []
        for where, key, text in pending:
            try:
                parameters[key] = value(text, parameters)
            except ValueError:
                unresolved.append((where, key, text))
        if len(unresolved) == len(pending):
            where, key, text = unresolved[0]
            try:
                value(text, parameters)
            except ValueError as error:
                raise FrivetError(f"{where}: parameter {key}: {error}") from None
        pending = unresolved
    return parameters


def read(path):
    """The one .subckt of a netlist file as devices and a graph of nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FrivetError(f"cannot read the netlist {path}: {error}") from error

    cards = []
    for number, card in logical_lines(text, path):
        where = f"{path.name} line {number}"
        try:
            cards.append((number, where, tokens(card)))
        except ValueError as error:
            raise FrivetError(f"{where}: {error}") from None

    parameters = global_parameters(cards)
    subckt, ports, devices = None, [], []
    inside, closed = False, False
    for number, where, fields in cards:
        keyword = fields[0].lower() if isinstance(fields[0], str) else ""

        if keyword == ".subckt":
            if subckt is not None:
                raise FrivetError(f"{where}: more than one .subckt; Frivet reads one flat "
                                  "buffer subcircuit")
            names = [item for item in fields[1:] if isinstance(item, str)]
            if not names:
                raise FrivetError(f"{where}: .subckt with no name")
            subckt = names[0]
            ports = [item for item in names[1:] if item.lower() != "params:"]
            try:
                assign([item for item in fields if isinstance(item, tuple)], parameters)
            except ValueError as error:
                raise FrivetError(f"{where}: {error}") from None
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise FrivetError(f"{where}: .ends with no .subckt open")
            inside, closed = False, True
        elif keyword == ".param":
            continue
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise FrivetError(f"{where}: {fields[0]} is not read; the netlist holds one "
                              ".subckt with .param cards")
        elif not inside:
            raise FrivetError(f"{where}: a device outside the .subckt")
        else:
            devices.append(device(fields, parameters, number, where))

    if subckt is None:
        raise FrivetError(f"{path}: no .subckt in the netlist")
    if inside or not closed:
        raise FrivetError(f"{path}: .subckt {subckt} has no .ends")
    if not ports:
        raise FrivetError(f"{path}: .subckt {subckt} has no ports")
    lowered = [port.lower() for port in ports]
    if len(set(lowered)) != len(lowered):
        raise FrivetError(f"{path}: .subckt {subckt} lists a port twice")
    if not devices:
        raise FrivetError(f"{path}: .subckt {subckt} holds no devices")
    names = [item.name.lower() for item in devices]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise FrivetError(f"{path}: instance {twice[0]} is written twice")

    graph = nx.MultiGraph()
    for port in lowered:
        graph.add_node(("net", port), port=True)
    for item in devices:
        graph.add_node(("device", item.name), device=item)
        for terminal, net in item.nets.items():
            if ("net", net) not in graph:
                graph.add_node(("net", net), port=False)
            graph.add_edge(("device", item.name), ("net", net), terminal=terminal)
    return Netlist(path=path, subckt=subckt, ports=ports, devices=devices, graph=graph)
