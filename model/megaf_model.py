import math

import numpy as np

EDGE_TARGET_HZ = 1e6
REF_HZ = 1e6
EDGE_DROP_DB = 0.5
NULL_HARMONICS = (1, 3, 5, 7, 9)
DETECTOR_HARMONICS = tuple(range(1, 50, 2))
BOLTZMANN = 1.380649e-23

# leapfrog wiring
# Each unit is (name, input node, input sign, output node, output sign). A
# sign of -1 means that the unit's INP pin sits on the node's n side, or its
# OUTP pin on the node's n side. Node 0 is the driven input.
SLAVE_UNITS = (
    ("gin1", 0, 1, 1, 1),
    ("gin2", 0, 1, 1, 1),
    ("rs", 1, 1, 1, -1),
    ("g12", 1, -1, 2, 1),
    ("g21", 2, 1, 1, 1),
    ("g23", 2, -1, 3, 1),
    ("g32", 3, 1, 2, 1),
    ("rl", 3, 1, 3, -1),
)
SLAVE_NODES = 3

MASTER_UNITS = (
    ("a", 0, 1, 1, 1),
    ("b", 1, -1, 1, 1),
    ("c", 1, 1, 2, 1),
    ("d", 2, -1, 2, 1),
)
MASTER_NODES = 2


class Unit:
    """Small-signal unit OTA at one Vtune, in differential terms.

    The currents are those into the p side of a node per volt of differential
    voltage, so a grounded capacitance C on each side counts as C / 2.
    """

    def __init__(self, gm, tau, go, cout, cin, cfb):
        self.gm = gm
        self.tau = tau
        self.go = go
        self.cout = cout
        self.cin = cin
        self.cfb = cfb

    def y21(self, omega, scale=1.0):
        return scale * self.gm * np.exp(-1j * omega * self.tau)

    def y22(self, omega):
        return self.go + 1j * omega * self.cout

    def y11(self, omega):
        return 1j * omega * self.cin

    def y12(self, omega):
        return -1j * omega * self.cfb


class UnitTable:
    """Unit parameters against Vtune, interpolated linearly between block runs."""

    FIELDS = ("gm", "tau", "go", "cout", "cin", "cfb")

    def __init__(self, vtune, **columns):
        order = np.argsort(vtune)
        self.vtune = np.asarray(vtune, dtype=float)[order]
        if len(self.vtune) < 2:
            raise ValueError("the unit table needs at least two Vtune points")
        if np.any(np.diff(self.vtune) <= 0):
            raise ValueError("the unit table has a repeated Vtune point")
        self.columns = {}
        for field in self.FIELDS:
            if field not in columns:
                raise ValueError(f"the unit table has no column {field}")
            values = np.asarray(columns[field], dtype=float)[order]
            if values.shape != self.vtune.shape or not np.all(np.isfinite(values)):
                raise ValueError(f"the unit table's column {field} is not a finite column of its length")
            self.columns[field] = values
        if np.any(self.columns["gm"] <= 0):
            raise ValueError("the unit table has a Gm at or below 0")

    def low(self):
        return self.vtune[0]

    def high(self):
        return self.vtune[-1]

    def at(self, vtune):
        if not self.low() <= vtune <= self.high():
            raise ValueError(f"Vtune {vtune:.4f} V lies outside the unit table's {self.low():.3f} to {self.high():.3f} V")
        values = {field: float(np.interp(vtune, self.vtune, self.columns[field])) for field in self.FIELDS}
        return Unit(**values)


def node_matrix(unit, wiring, nodes, node_admittance, omega, scales=None):
    """Nodal admittance matrices of a ladder and the columns of its driven node.

    Row k is Kirchhoff's current law at node k's p side, for each omega of an
    array. Unknowns are nodes 1 to nodes, node 0 is driven. Returns the
    matrices (frequency, row, column) and the drive columns (frequency, row).
    """
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    size = nodes + 1
    full = np.zeros((len(omega), size, size), dtype=complex)
    for index, (name, node_in, sign_in, node_out, sign_out) in enumerate(wiring):
        scale = 1.0 if scales is None else scales[index]
        full[:, node_out, node_in] -= sign_in * sign_out * unit.y21(omega, scale)
        full[:, node_out, node_out] += unit.y22(omega)
        full[:, node_in, node_in] += unit.y11(omega)
        full[:, node_in, node_out] += sign_in * sign_out * unit.y12(omega)
    for node in range(1, size):
        full[:, node, node] += node_admittance(node, omega)
    return full[:, 1:, 1:], full[:, 1:, 0]


def response(unit, wiring, nodes, node_admittance, frequencies, scales=None):
    """Gain from the driven node to every node, one row a frequency."""
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    matrix, drive = node_matrix(unit, wiring, nodes, node_admittance, omega, scales)
    return np.linalg.solve(matrix, -drive[..., None])[..., 0]


def edge_hz(frequencies, gain, drop_db=EDGE_DROP_DB):
    """Highest frequency whose gain lies within drop_db of the gain at the first point.

    The crossing is interpolated linearly in frequency, as ngspice's meas
    does, and the last falling crossing is taken.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(gain)))
    if len(frequencies) != len(gain_db) or len(frequencies) < 2:
        raise ValueError("edge needs a response of two points or more")
    threshold = gain_db[0] - drop_db
    above = gain_db >= threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise ValueError("the response never falls 0.5 dB below its first point")
    index = falls[-1]
    share = (gain_db[index] - threshold) / (gain_db[index] - gain_db[index + 1])
    return frequencies[index] + share * (frequencies[index + 1] - frequencies[index])


def detector_sum(master_gain, harmonics):
    """Sum over odd k of Re H(jk wref) / k^2, the square-wave detector's output shape."""
    return sum(np.real(value) / k ** 2 for value, k in zip(master_gain, harmonics))


def bisect(function, low, high, steps=40):
    """Root of a function that rises through zero between low and high."""
    value_low = function(low)
    value_high = function(high)
    if not value_low < 0 < value_high:
        raise ValueError(f"no rising zero between {low:.4f} and {high:.4f} (values {value_low:.4g} and {value_high:.4g})")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


class Macro:
    """Slave and master of MEGAF built from unit tables and node loads.

    slave_loads and master_loads map a node to a function of omega that gives
    its own admittance (capacitors, wires, detector, clamp and rated load).
    """

    def __init__(self, table, slave_loads, master_loads, frequencies):
        self.table = table
        self.slave_loads = slave_loads
        self.master_loads = master_loads
        self.frequencies = np.asarray(frequencies, dtype=float)

    def master_gain(self, vtune, harmonics=NULL_HARMONICS, scales=None):
        unit = self.table.at(vtune)
        frequencies = [k * REF_HZ for k in harmonics]
        gains = response(unit, MASTER_UNITS, MASTER_NODES, self.master_load, frequencies, scales)
        return gains[:, MASTER_NODES - 1]

    def master_load(self, node, omega):
        return self.master_loads[node](omega)

    def slave_load(self, node, omega):
        return self.slave_loads[node](omega)

    def slave_gain(self, vtune, frequencies=None, scales=None):
        unit = self.table.at(vtune)
        frequencies = self.frequencies if frequencies is None else frequencies
        return response(unit, SLAVE_UNITS, SLAVE_NODES, self.slave_load, frequencies, scales)

    def quadrature(self, master_scales=None, harmonics=NULL_HARMONICS):
        """Vtune where the detector sum vanishes, found by bisection."""
        def detector(vtune):
            return detector_sum(self.master_gain(vtune, harmonics, master_scales), harmonics)
        return bisect(detector, self.table.low(), self.table.high())

    def slave_edge(self, vtune, scales=None):
        gains = self.slave_gain(vtune, scales=scales)
        return edge_hz(self.frequencies, gains[:, SLAVE_NODES - 1])


def detector_volts(macro, vtune, drive_volts, harmonics=DETECTOR_HARMONICS):
    """Differential DC output of the commutating detector for a square drive.

    A square wave of amplitude A has harmonics 4A / (pi k), and commutation by
    the same square wave averages each to half its in-phase part, so the
    output is 8 A / pi^2 times the sum over odd k of Re H(jk wref) / k^2.
    """
    gains = macro.master_gain(vtune, harmonics)
    return 8 * drive_volts / math.pi ** 2 * detector_sum(gains, harmonics)


def residual_error_pct(macro, vtune_quadrature, drive_volts, integrator_offset, integrator_sign):
    """Locked edge against the edge at quadrature, in per cent.

    The loop settles where the detector output cancels the integrator's input
    offset, which already holds its finite gain at that output level. The
    detector sums harmonics to the 49th where quadrature stops at the 9th.
    The sign makes the loop negative feedback: a detector output that rises
    with Vtune needs an integrator whose output falls with its input.
    """
    polarity = -integrator_sign

    def error(vtune):
        return polarity * detector_volts(macro, vtune, drive_volts) - integrator_offset

    if polarity > 0:
        vtune_lock = bisect(error, macro.table.low(), macro.table.high())
    else:
        vtune_lock = bisect(lambda vtune: -error(vtune), macro.table.low(), macro.table.high())
    edge_lock = macro.slave_edge(vtune_lock)
    edge_quadrature = macro.slave_edge(vtune_quadrature)
    return 100 * (edge_lock / edge_quadrature - 1), vtune_lock


def hd3_dbc(macro, vtune, g3, input_volts, frequency):
    """Third harmonic at the slave output from each unit's cubic term.

    A unit whose input carries a cos(wt + phi) puts g3 a^3 / 4 of current at
    3w into its output node. The driven node carries no third harmonic.
    """
    unit = macro.table.at(vtune)
    fundamental = response(unit, SLAVE_UNITS, SLAVE_NODES, macro.slave_load, [frequency])[0]
    voltages = np.concatenate(([1.0], fundamental)) * input_volts
    omega3 = 2 * math.pi * 3 * frequency
    matrix = node_matrix(unit, SLAVE_UNITS, SLAVE_NODES, macro.slave_load, omega3)[0][0]
    injected = np.zeros(SLAVE_NODES, dtype=complex)
    for name, node_in, sign_in, node_out, sign_out in SLAVE_UNITS:
        amplitude = sign_in * voltages[node_in]
        injected[node_out - 1] += sign_out * g3 * amplitude ** 3 / 4
    third = np.linalg.solve(matrix, injected)
    return 20 * math.log10(abs(third[-1]) / abs(voltages[-1]))


def output_noise_uvrms(macro, vtune, noise_frequencies, unit_noise_density, source_ohms, temperature_k):
    """Integrated differential output noise of the slave.

    Each unit's input-referred density en becomes a current y21 en at its
    output node, and the 1 kOhm source resistors add 4kTR a side at the input.
    Densities are integrated by the trapezoid rule over the given points.
    """
    unit = macro.table.at(vtune)
    frequencies = np.asarray(noise_frequencies, dtype=float)
    omega = 2 * math.pi * frequencies
    matrix, drive = node_matrix(unit, SLAVE_UNITS, SLAVE_NODES, macro.slave_load, omega)
    inverse = np.linalg.inv(matrix)
    current = np.abs(unit.y21(omega)) * np.asarray(unit_noise_density, dtype=float)
    densities = np.zeros(len(frequencies))
    for name, node_in, sign_in, node_out, sign_out in SLAVE_UNITS:
        densities += np.abs(inverse[:, -1, node_out - 1] * current) ** 2
    gain = np.einsum("fij,fj->fi", inverse, -drive)[:, -1]
    densities += np.abs(gain) ** 2 * 2 * 4 * BOLTZMANN * temperature_k * source_ohms
    return 1e6 * math.sqrt(np.trapezoid(densities, frequencies))
