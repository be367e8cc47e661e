import math

import numpy as np

from megaf_model import MASTER_UNITS, SLAVE_UNITS


def device_sigmas(devices, coefficients):
    """One-sigma threshold and relative current-factor deviation of each device.

    The kit draws a threshold shift of A_vt / sqrt(W L m) and a mobility
    factor of A_u / sqrt(W L m) for each device, and its own width and length
    by dw and dl. The latter two enter the current factor as dW / W and
    dL / L, so they add to the mobility term.
    """
    sigmas = {}
    for name, kind, width, length, multiplier in devices:
        area_um2 = width * length * multiplier * 1e12
        if not area_um2 > 0:
            raise ValueError(f"device {name} has no area")
        vth = coefficients[(kind, "delvto")] / math.sqrt(area_um2)
        beta = math.sqrt((coefficients[(kind, "factuo")] / math.sqrt(area_um2)) ** 2
                         + (coefficients[(kind, "dw")] / width) ** 2
                         + (coefficients[(kind, "dl")] / length) ** 2)
        sigmas[name] = (vth, beta)
    return sigmas


def array_sigma(units, coefficient):
    """Relative sigma of an array's plate-to-plate capacitance.

    Each kit cap_cmim unit scales by coefficient / sqrt(area in um2), drawn
    on its own, so equal units average as one over the square root of their
    count.
    """
    weights = np.array([width * length * 1e12 for width, length in units])
    sigmas = coefficient / np.sqrt(weights)
    return float(np.sqrt(np.sum((weights * sigmas) ** 2)) / np.sum(weights))


class Sensitivity:
    """How one unit's Gm and output level move with each device and with its node levels.

    gm_vth and gm_beta are d ln Gm per volt of threshold and per unit of
    current factor; level_vth and level_beta are the self-terminated unit's
    output level per the same; gm_input and gm_output are d ln Gm per volt of
    input and output level.
    """

    def __init__(self, gm_vth, gm_beta, level_vth, level_beta, gm_input, gm_output):
        self.gm_vth = gm_vth
        self.gm_beta = gm_beta
        self.level_vth = level_vth
        self.level_beta = level_beta
        self.gm_input = gm_input
        self.gm_output = gm_output


def unit_draws(rng, names, sigmas, count):
    """Threshold and current-factor draws of count units, (unit, device) each."""
    vth = np.array([[rng.normal(0.0, sigmas[name][0]) for name in names] for _ in range(count)])
    beta = np.array([[rng.normal(0.0, sigmas[name][1]) for name in names] for _ in range(count)])
    return vth, beta


def unit_scales(wiring, nodes, sensitivity, names, vth, beta):
    """Gm scale of each unit of a ladder for one sample.

    A node's level moves by the mean of the own level shifts of the units that
    drive it, since their common-mode loops pull with equal strength. The
    driven node 0 stays where its source puts it.
    """
    gm_direct = vth @ np.array([sensitivity.gm_vth[name] for name in names]) \
        + beta @ np.array([sensitivity.gm_beta[name] for name in names])
    level_own = vth @ np.array([sensitivity.level_vth[name] for name in names]) \
        + beta @ np.array([sensitivity.level_beta[name] for name in names])
    node_level = np.zeros(nodes + 1)
    for node in range(1, nodes + 1):
        drivers = [index for index, unit in enumerate(wiring) if unit[3] == node]
        node_level[node] = np.mean(level_own[drivers])
    scales = []
    for index, (name, node_in, sign_in, node_out, sign_out) in enumerate(wiring):
        shift = gm_direct[index] + sensitivity.gm_input * node_level[node_in] + sensitivity.gm_output * node_level[node_out]
        scales.append(1.0 + shift)
    return scales


def sample_edges(build_macro, sensitivity, names, sigmas, cap_sigmas, samples, seed):
    """Slave edge with the master at quadrature for each mismatch sample.

    build_macro(capacitor_scales) returns a Macro whose slave and master
    capacitors carry those relative scales. Returns the edges in Hz.
    """
    rng = np.random.default_rng(seed)
    edges = []
    for _ in range(samples):
        slave_vth, slave_beta = unit_draws(rng, names, sigmas, len(SLAVE_UNITS))
        master_vth, master_beta = unit_draws(rng, names, sigmas, len(MASTER_UNITS))
        capacitor_scales = {key: 1.0 + rng.normal(0.0, sigma) for key, sigma in sorted(cap_sigmas.items())}
        macro = build_macro(capacitor_scales)
        slave_scales = unit_scales(SLAVE_UNITS, 3, sensitivity, names, slave_vth, slave_beta)
        master_scales = unit_scales(MASTER_UNITS, 2, sensitivity, names, master_vth, master_beta)
        vtune = macro.quadrature(master_scales=master_scales)
        edges.append(macro.slave_edge(vtune, scales=slave_scales))
    return np.array(edges)
