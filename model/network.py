"""Switched-RC network of the quad as piecewise-constant state equations, and its harmonic transfer."""

import numpy as np

from .expm import expm

XP, XN = 0, 1
BASEBAND = (2, 3, 4, 5)
NODES = 6

# edges closer than this, in LO periods, are one edge
EDGE_RESOLUTION = 1e-12


def capacitance(params):
    return np.array([params.cp, params.cp, *params.cbb])


def switches():
    """(quad node, baseband node, phase) of each of the eight switches, p then n of each phase."""
    paired = []
    for k in range(4):
        paired.append((XP, BASEBAND[k], k))
        paired.append((XN, BASEBAND[(k + 2) % 4], k))
    return paired


def switch_conductances(p_side, n_side):
    """The eight conductances in the order of switches()."""
    return np.array([value for k in range(4) for value in (p_side[k], n_side[k])])


def conductance(params, switch_siemens):
    """Nodal conductance matrix with each switch at its conductance.

    gp is what the quad node conducts at the LO besides rb, mostly the Gm's input. It can be
    negative where the Gm's neutralisation overshoots, and it makes no noise of its own here,
    because the Gm's noise is counted at vx.
    """
    matrix = np.zeros((NODES, NODES))
    for node in (XP, XN):
        matrix[node, node] += 1 / params.rs + 1 / params.rb + params.gp
    for (quad, baseband, _), siemens in zip(switches(), switch_siemens):
        matrix[quad, quad] += siemens
        matrix[baseband, baseband] += siemens
        matrix[quad, baseband] -= siemens
        matrix[baseband, quad] -= siemens
    return matrix


def intervals(params):
    """(start, length, switch conductances) of each stretch of one LO period, in seconds.

    With measured pieces, each piece holds every switch at its mean conductance over the piece.
    Otherwise each switch is ideal, at 1/Ron between its gate's start and end and open elsewhere.
    """
    period = 1 / params.flo
    if params.pieces is not None:
        stretches, start = [], 0.0
        for length, siemens in params.pieces:
            stretches.append((start * period, length * period, siemens))
            start += length
        return stretches

    starts, ends = params.gates[:, 0], params.gates[:, 1]
    edges = np.unique(np.concatenate([[0.0, 1.0], starts % 1.0, ends % 1.0]))
    edges = edges[np.concatenate([[True], np.diff(edges) > EDGE_RESOLUTION])]
    edges[-1] = 1.0

    closed = switch_conductances(1 / params.ron_p, 1 / params.ron_n)
    stretches = []
    for begin, end in zip(edges[:-1], edges[1:]):
        middle = (begin + end) / 2
        on = [bool((middle - start) % 1.0 < stop - start) for start, stop in zip(starts, ends)]
        siemens = np.where([on[phase] for _, _, phase in switches()], closed, 0.0)
        stretches.append((begin * period, (end - begin) * period, siemens))
    return stretches


def emf_input(params, switch_siemens):
    """Node currents per volt of EMF, split +e/2 and -e/2 behind rs."""
    current = np.zeros((NODES, 1))
    current[XP, 0] = 0.5 / params.rs
    current[XN, 0] = -0.5 / params.rs
    return current


def state_equations(params, switch_siemens, currents):
    """A, B, c, d of one interval: dx/dt = A x + B u, vx = c x + d u.

    A node with no capacitance (the quad nodes when cp is 0) is solved out of the nodal
    equations, so the states are the capacitor voltages and vx may follow u directly.
    """
    conductances = conductance(params, switch_siemens)
    capacitances = capacitance(params)
    output = np.zeros(NODES)
    output[XP], output[XN] = 1.0, -1.0
    kept = capacitances > 0
    solved = ~kept

    # nodes without capacitance, in terms of the input and the kept nodes
    inverse_inputs = np.linalg.solve(conductances[np.ix_(solved, solved)], currents[solved])
    inverse_links = np.linalg.solve(conductances[np.ix_(solved, solved)], conductances[np.ix_(solved, kept)])
    reduced = conductances[np.ix_(kept, kept)] - conductances[np.ix_(kept, solved)] @ inverse_links
    inputs = currents[kept] - conductances[np.ix_(kept, solved)] @ inverse_inputs

    a = -reduced / capacitances[kept, None]
    b = inputs / capacitances[kept, None]
    c = output[kept] - output[solved] @ inverse_links
    d = output[solved] @ inverse_inputs
    return a, b, c, d


def forced_matrices(pieces, omega):
    """F of each interval for an input exp(jwt), with the input held as states: z = [p; 1], dz/dt = F z."""
    matrices = []
    for start, length, (a, b, c, d) in pieces:
        order, count = b.shape
        matrix = np.zeros((len(omega), order + count, order + count), dtype=complex)
        matrix[:, :order, :order] = a - 1j * omega[:, None, None] * np.eye(order)
        matrix[:, :order, order:] = b
        matrices.append(matrix)
    return matrices


def periodic_states(pieces, forced):
    """p at the start of each interval, from the modulated periodicity p(T) = p(0)."""
    order = pieces[0][2][0].shape[0]
    steps = [expm(matrix * length) for (start, length, _), matrix in zip(pieces, forced)]

    # one period from p(0) = 0, then the periodic start
    transition = np.broadcast_to(np.eye(order, dtype=complex), forced[0][:, :order, :order].shape)
    forcing = np.zeros_like(forced[0][:, :order, order:])
    for step in steps:
        transition = step[:, :order, :order] @ transition
        forcing = step[:, :order, :order] @ forcing + step[:, :order, order:]
    state = np.linalg.solve(np.eye(order) - transition, forcing)

    states = []
    for step in steps:
        states.append(state)
        state = step[:, :order, :order] @ state + step[:, :order, order:]
    return states


def fourier_integrals(pieces, forced, states, shift):
    """Integral over the period of vx exp(-jwt) exp(-shift t), one interval at a time.

    Each interval adds a state r' = (c, d) z exp(-shift t), so that one exponential of the
    extended matrix gives the integral in closed form.
    """
    total = 0
    for (start, length, (a, b, c, d)), matrix, state in zip(pieces, forced, states):
        order, count = b.shape
        size = order + count
        integrand = np.zeros((len(shift), size + 1, size + 1), dtype=complex)
        integrand[:, :size, :size] = matrix - shift[:, None, None] * np.eye(size)
        integrand[:, size, :order] = c
        integrand[:, size, order:size] = d
        row = expm(integrand * length)[:, size, :size]
        initial = np.concatenate([state, np.broadcast_to(np.eye(count), (len(shift), count, count))], axis=1)
        total = total + np.exp(-shift * start)[:, None] * np.einsum("jk,jks->js", row, initial)
    return total


def harmonic_transfer(params, source, input_hz, harmonics):
    """H[j, s]: the part of vx at input_hz[j] + harmonics[j] * flo per unit of source column s at input_hz[j].

    source(params, switch_siemens) gives the node currents of every source for the switches'
    conductances of an interval, so that a source can be present in some intervals only. The steady state is exp(jwt) p(t) with p
    periodic, and H is a Fourier coefficient of vx exp(-jwt).
    """
    input_hz, harmonics = np.broadcast_arrays(np.atleast_1d(np.asarray(input_hz, dtype=float)), np.atleast_1d(harmonics))
    omega = 2 * np.pi * input_hz
    shift = 2j * np.pi * params.flo * harmonics
    pieces = [(start, length, state_equations(params, siemens, source(params, siemens)))
              for start, length, siemens in intervals(params)]

    forced = forced_matrices(pieces, omega)
    states = periodic_states(pieces, forced)
    return fourier_integrals(pieces, forced, states, shift) * params.flo
