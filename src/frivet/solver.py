# ------------------------------------------------------------------------------
# solver.py    batched nodal transient solver for IBIS playback
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from frivet import FrivetError

STEP            = 1e-12
VOLTAGE_LIMIT   = 1e-6
CURRENT_LIMIT   = 1e-9
MAX_ITERATIONS  = 50
STEP_LIMIT      = 0.5


# ---- Tables --------------------------------------------------------------------

def rows(axis, values, least, where, names):
    """Two equal rows of finite numbers, the first increasing, as arrays."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.shape != values.shape or len(axis) < least:
        raise FrivetError(f"{where}: {least} or more points of {names[0]} and {names[1]} "
                          "are needed")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise FrivetError(f"{where}: NA or non-finite value in {names[0]} or {names[1]}")
    if np.any(np.diff(axis) <= 0):
        raise FrivetError(f"{where}: {names[0]} does not increase")
    return axis, values


class Table:
    """I(V) rows, read linearly and extended along the end segments as pwl() is."""

    def __init__(self, voltage, current, where):
        self.voltage, self.current = rows(voltage, current, 2, where, ("voltage", "current"))
        self.slopes = np.diff(self.current) / np.diff(self.voltage)

    def __call__(self, v):
        """Current and its derivative at each voltage of v."""
        k = np.searchsorted(self.voltage[1:-1], v, side="right")
        slope = self.slopes[k]
        return self.current[k] + slope * (v - self.voltage[k]), slope


class Pwl:
    """A source value against time, held flat outside its points, as PWL() is."""

    def __init__(self, time, value, where):
        self.time, self.value = rows(time, value, 1, where, ("time", "value"))

    def __call__(self, t):
        return np.interp(t, self.time, self.value)


def constant(value):
    return Pwl([0.0], [value], "constant source")


# ---- Circuit -------------------------------------------------------------------

@dataclass
class Driver:
    """The IBIS driver of one column: tables, switching coefficients, C_comp."""
    name:        str
    pad:         int
    vcc:         int
    pulldown:    Table
    pullup:      Table
    gnd_clamp:   Table
    power_clamp: Table
    ku:          Pwl
    kd:          Pwl
    group:       str


@dataclass
class Series:
    """A Series element, current from node a to node b as a table of v(a, b)."""
    name:   str
    a:      int
    b:      int
    table:  Table
    group:  str


@dataclass
class Circuit:
    """Every load of one corner as one system of nodal equations.

    Node -1 is ground. Each element carries the group (the load or run) it
    belongs to, so a failure names the load.
    """
    nodes:       dict = field(default_factory=dict)
    groups:      dict = field(default_factory=dict)
    resistors:   list = field(default_factory=list)
    capacitors:  list = field(default_factory=list)
    inductors:   list = field(default_factory=list)
    sources:     list = field(default_factory=list)
    drivers:     list = field(default_factory=list)
    series:      list = field(default_factory=list)

    def node(self, name, group):
        if name in ("0", "gnd"):
            return -1
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
            self.groups[self.nodes[name]] = group
        return self.nodes[name]

    def resistor(self, a, b, ohms, group):
        if not ohms > 0:
            raise FrivetError(f"{group}: resistor of {ohms} ohm")
        self.resistors.append((self.node(a, group), self.node(b, group), 1.0 / ohms))

    def capacitor(self, a, b, farads, group):
        if not farads >= 0:
            raise FrivetError(f"{group}: capacitor of {farads} F")
        self.capacitors.append((self.node(a, group), self.node(b, group), farads))

    def inductor(self, a, b, henries, group):
        if not henries > 0:
            raise FrivetError(f"{group}: inductor of {henries} H")
        self.inductors.append((self.node(a, group), self.node(b, group), henries, group))

    def voltage(self, a, b, source, group):
        """A voltage source of v(a, b), a Pwl or a number."""
        source = source if isinstance(source, Pwl) else constant(source)
        self.sources.append((self.node(a, group), self.node(b, group), source, group))

    def driver(self, name, pad, vcc, tables, ku, kd, c_comp, group):
        """tables: pulldown, pullup, gnd_clamp, power_clamp, each a Table; the
        pull-up and POWER clamp read v(vcc, pad). Currents are positive into
        the pad. C_comp stands from the pad to ground."""
        pulldown, pullup, gnd_clamp, power_clamp = tables
        self.drivers.append(Driver(name, self.node(pad, group), self.node(vcc, group),
                                   pulldown, pullup, gnd_clamp, power_clamp, ku, kd, group))
        self.capacitor(pad, "0", c_comp, group)

    def series_element(self, name, a, b, table, group):
        self.series.append(Series(name, self.node(a, group), self.node(b, group), table, group))


# ---- Solution ------------------------------------------------------------------

@dataclass
class Result:
    """Node voltages and branch currents at every step. Branch currents run
    from the first node to the second through the voltage source or inductor,
    sources first in the order they were added, then inductors."""
    time:       np.ndarray
    voltages:   np.ndarray
    branches:   np.ndarray
    nodes:      dict
    iterations: np.ndarray

    def wave(self, name):
        if name in ("0", "gnd"):
            return np.zeros_like(self.time)
        if name not in self.nodes:
            raise FrivetError(f"the own solver has no node {name}")
        return self.voltages[:, self.nodes[name]]


class System:
    """Matrices of the circuit for the trapezoidal step and the DC point."""

    def __init__(self, circuit, step):
        self.circuit = circuit
        nodes = len(circuit.nodes)
        self.nodes = nodes
        self.size = nodes + len(circuit.sources) + len(circuit.inductors)
        size = self.size

        # Resistors, and capacitors apart
        conductance = np.zeros((size, size))
        for a, b, g in circuit.resistors:
            stamp(conductance, a, b, g)
        self.static = conductance.copy()
        capacitance = np.zeros((size, size))
        for a, b, c in circuit.capacitors:
            stamp(capacitance, a, b, c)
        self.capacitance = capacitance[:nodes, :nodes]

        # Voltage sources and inductors carry a branch current unknown
        for k, (a, b, _, _) in enumerate(circuit.sources):
            branch(conductance, a, b, nodes + k)
            branch(self.static, a, b, nodes + k)
        self.inductor_rows = []
        for k, (a, b, henries, _) in enumerate(circuit.inductors):
            row = nodes + len(circuit.sources) + k
            branch(conductance, a, b, row)
            branch(self.static, a, b, row)
            conductance[row, row] = -2.0 * henries / step
            self.inductor_rows.append((row, a, b, henries))

        self.transient = conductance
        self.transient[:nodes, :nodes] += 2.0 * self.capacitance / step

        # Nonlinear terminals, as index arrays for batched evaluation
        drivers = circuit.drivers
        self.pad = np.array([d.pad for d in drivers], dtype=int)
        self.vcc = np.array([d.vcc for d in drivers], dtype=int)
        shared = [d for d in drivers if list(self.pad).count(d.pad) > 1]
        if shared:
            raise FrivetError("drivers " + ", ".join(f"{d.name} ({d.group})" for d in shared)
                              + " share one pad node")
        tables = {}
        for k, d in enumerate(drivers):
            key = (id(d.pulldown), id(d.gnd_clamp), id(d.pullup), id(d.power_clamp))
            tables.setdefault(key, ((d.pulldown, d.gnd_clamp, d.pullup, d.power_clamp), []))
            tables[key][1].append(k)
        self.table_groups = [(group, np.array(members)) for group, members in tables.values()]

    def nonlinear(self, x, ku, kd):
        """Currents leaving each node through drivers and Series elements, and
        their Jacobian."""
        size, nodes = self.size, self.nodes
        current = np.zeros(size)
        jacobian = np.zeros((size, size))
        voltage = np.append(x[:nodes], 0.0)
        circuit = self.circuit

        if circuit.drivers:
            pad = voltage[self.pad]
            rail = voltage[self.vcc] - pad
            for (pulldown, gnd_clamp, pullup, power_clamp), members in self.table_groups:
                v, u = pad[members], rail[members]
                down, down_slope = pulldown(v)
                ground, ground_slope = gnd_clamp(v)
                up, up_slope = pullup(u)
                power, power_slope = power_clamp(u)

                # Current into the pad flows to ground (pull-down, GND clamp)
                # or to the rail (pull-up, POWER clamp)
                to_ground = kd[members] * down + ground
                to_rail = ku[members] * up + power
                d_ground = kd[members] * down_slope + ground_slope
                d_rail = ku[members] * up_slope + power_slope
                pads, rails = self.pad[members], self.vcc[members]
                current[pads] += to_ground + to_rail
                jacobian[pads, pads] += d_ground - d_rail
                held = rails >= 0
                pads, rails, to_rail, d_rail = pads[held], rails[held], to_rail[held], d_rail[held]
                jacobian[pads, rails] += d_rail
                jacobian[rails, pads] += d_rail
                current[:nodes] -= np.bincount(rails, weights=to_rail, minlength=nodes)
                jacobian[np.arange(nodes), np.arange(nodes)] -= np.bincount(
                    rails, weights=d_rail, minlength=nodes)

        for element in circuit.series:
            va = voltage[element.a]
            vb = voltage[element.b]
            flow, slope = element.table(np.array([va - vb]))
            for node, sign in ((element.a, 1.0), (element.b, -1.0)):
                if node < 0:
                    continue
                current[node] += sign * flow[0]
                for other, other_sign in ((element.a, 1.0), (element.b, -1.0)):
                    if other >= 0:
                        jacobian[node, other] += sign * other_sign * slope[0]
        return current, jacobian


def stamp(matrix, a, b, value):
    for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if i >= 0 and j >= 0:
            matrix[i, j] += sign * value


def branch(matrix, a, b, row):
    """A branch current from a to b through its element, and the row v(a, b)."""
    if a >= 0:
        matrix[a, row] += 1.0
        matrix[row, a] += 1.0
    if b >= 0:
        matrix[b, row] -= 1.0
        matrix[row, b] -= 1.0


# ---- Newton and time steps ---------------------------------------------------

def newton(system, matrix, rhs, x, t, ku, kd, what):
    """Solve matrix x + currents(x) = rhs to 1 uV and 1 nA, from x.

    Returns the solution and the iterations taken. Fifty iterations without
    convergence fail the run, naming the loads whose nodes have not settled.
    """
    nodes = system.nodes
    step = None
    for iteration in range(1, MAX_ITERATIONS + 2):
        current, jacobian = system.nonlinear(x, ku, kd)
        residual = matrix @ x + current - rhs
        if step is not None and (np.max(np.abs(step[:nodes]), initial=0.0) < VOLTAGE_LIMIT
                                 and np.max(np.abs(residual[:nodes]), initial=0.0)
                                 < CURRENT_LIMIT):
            return x, iteration - 1
        if iteration > MAX_ITERATIONS:
            break
        try:
            step = np.linalg.solve(matrix + jacobian, -residual)
        except np.linalg.LinAlgError:
            raise FrivetError(f"{what} at {t * 1e12:.0f} ps: singular system "
                              f"({loads(system, np.ones(system.size, bool))})") from None
        # Large steps are scaled down to 0.5 V at the node that moves most, as
        # the piecewise-linear tables can otherwise throw an iteration across
        # several segments at once and cycle.
        largest = np.max(np.abs(step[:nodes]), initial=0.0)
        if largest > STEP_LIMIT:
            step = step * (STEP_LIMIT / largest)
        x = x + step

    open_rows = np.zeros(system.size, bool)
    open_rows[:nodes] = ((np.abs(step[:nodes]) >= VOLTAGE_LIMIT)
                         | (np.abs(residual[:nodes]) >= CURRENT_LIMIT))
    raise FrivetError(f"{what} at {t * 1e12:.0f} ps: Newton's method did not reach 1 uV "
                      f"and 1 nA in {MAX_ITERATIONS} iterations ({loads(system, open_rows)})")


def loads(system, rows):
    names = sorted({system.circuit.groups[row] for row in np.flatnonzero(rows)
                    if row in system.circuit.groups})
    return "load " + ", ".join(names) if names else "no node named"


def run(circuit, stop, step=STEP, what="own solver"):
    """Transient from the DC point at t = 0 to stop in fixed trapezoidal steps."""
    system = System(circuit, step)
    count = int(round(stop / step))
    if count < 1 or abs(count * step - stop) > 1e-3 * step:
        raise FrivetError(f"{what}: stop {stop:g} s is no whole number of {step:g} s steps")
    times = np.arange(count + 1) * step
    nodes = system.nodes
    drivers = circuit.drivers
    ku = np.array([d.ku(times) for d in drivers]).reshape(len(drivers), count + 1)
    kd = np.array([d.kd(times) for d in drivers]).reshape(len(drivers), count + 1)
    values = np.array([source(times) for _, _, source, _ in circuit.sources])
    values = values.reshape(len(circuit.sources), count + 1)
    source_rows = nodes + np.arange(len(circuit.sources))

    # DC point: capacitors open, inductors shorted
    rhs = np.zeros(system.size)
    rhs[source_rows] = values[:, 0]
    x, first = newton(system, system.static, rhs, np.zeros(system.size), 0.0, ku[:, 0],
                      kd[:, 0], f"{what}, DC point")

    voltages = np.empty((count + 1, nodes))
    voltages[0] = x[:nodes]
    branches = np.empty((count + 1, system.size - nodes))
    branches[0] = x[nodes:]
    iterations = np.zeros(count + 1, dtype=int)
    iterations[0] = first
    charge_current = np.zeros(nodes)
    rows = np.array([row for row, _, _, _ in system.inductor_rows], dtype=int)
    a = np.array([node for _, node, _, _ in system.inductor_rows], dtype=int)
    b = np.array([node for _, _, node, _ in system.inductor_rows], dtype=int)
    henries = np.array([value for _, _, _, value in system.inductor_rows])
    scale = 2.0 / step

    for n in range(1, count + 1):
        previous = x[:nodes]
        rhs = np.zeros(system.size)
        rhs[:nodes] = scale * (system.capacitance @ previous) + charge_current
        rhs[source_rows] = values[:, n]
        if rows.size:
            padded = np.append(previous, 0.0)
            rhs[rows] = -(padded[a] - padded[b]) - scale * henries * x[rows]
        x, iterations[n] = newton(system, system.transient, rhs, x, times[n], ku[:, n],
                                  kd[:, n], what)
        charge_current = scale * (system.capacitance @ (x[:nodes] - previous)) - charge_current
        voltages[n] = x[:nodes]
        branches[n] = x[nodes:]
    return Result(time=times, voltages=voltages, branches=branches,
                  nodes=dict(circuit.nodes), iterations=iterations)
