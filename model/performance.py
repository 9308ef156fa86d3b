"""Filter figures from the harmonic transfer of the network and the Gm polynomial."""

import math

import numpy as np

from .network import NODES, XN, XP, emf_input, harmonic_transfer, switches
from .parameters import ModelError

BOLTZMANN = 1.380649e-23
REJECTION_OFFSET = 3.0e6
TONE_OFFSETS = (3.0e6, 5.6e6)
IM3_OFFSET = 2 * TONE_OFFSETS[0] - TONE_OFFSETS[1]
WIDTH_DROP_DB = 1.0
WIDTH_FIRST_STEP = 0.1e6
WIDTH_RESOLUTION = 1.0
NOISE_HARMONICS = 256


def response(params, offset):
    """H: vx at flo + offset per volt of EMF at flo + offset."""
    return complex(harmonic_transfer(params, emf_input, params.flo + offset, 0)[0, 0])


def gain_db(params):
    """EMF to Gm output at the LO."""
    return 20 * math.log10(abs(params.a1 * response(params, 0.0)))


def band_edge(params, direction):
    """Offset on one side where abs(H) is 1 dB below the centre, by bisection."""
    level = abs(response(params, 0.0)) * 10 ** (-WIDTH_DROP_DB / 20)
    inside, outside = 0.0, WIDTH_FIRST_STEP

    # bracket
    while abs(response(params, direction * outside)) > level:
        inside, outside = outside, 2 * outside
        if outside > params.flo / 4:
            raise ModelError("abs(H) stays within 1 dB of the centre out to flo/4")

    # bisection
    while outside - inside > WIDTH_RESOLUTION:
        middle = (inside + outside) / 2
        if abs(response(params, direction * middle)) > level:
            inside = middle
        else:
            outside = middle
    return direction * (inside + outside) / 2


def width_mhz(params):
    return (band_edge(params, +1) - band_edge(params, -1)) / 1e6


def rejection_db(params):
    """Centre over 3 MHz off, the worse side first, then the upper and lower sides."""
    centre = abs(response(params, 0.0))
    upper = 20 * math.log10(centre / abs(response(params, +REJECTION_OFFSET)))
    lower = 20 * math.log10(centre / abs(response(params, -REJECTION_OFFSET)))
    return min(upper, lower), upper, lower


def iip3_v(params):
    """Peak EMF per tone at which the IM3 at 400 kHz, referred to the EMF, equals each tone.

    Two tones of EMF amplitude A give vx phasors A H1 and A H2. The cubic term makes
    3/4 a3 (A H1)^2 conj(A H2) at 2 f1 - f2, which the in-band gain a1 H(400 kHz) refers to
    the EMF, so the intercept is where that equals A.
    """
    if params.a3 == 0:
        raise ModelError("gm.a3 is zero, so the IIP3 is unbounded")
    first, second = (response(params, offset) for offset in TONE_OFFSETS)
    in_band = abs(params.a1 * response(params, IM3_OFFSET))
    cubic = 0.75 * abs(params.a3) * abs(first) ** 2 * abs(second)
    return math.sqrt(in_band / cubic)


def noise_input(params, switch_siemens):
    """Node currents of every noise source, one column each, for the switches' conductances.

    Each source resistor is a series voltage, so it drives its quad node through rs. The bias
    resistors and the switches are currents across their own terminals. A switch's column is the
    square root of its conductance, so that with the density 4kT its noise is 4kTG in every
    interval and an open switch injects nothing.
    """
    columns = []
    for node in (XP, XN):
        column = np.zeros(NODES)
        column[node] = 1 / params.rs
        columns.append(column)
    for node in (XP, XN):
        column = np.zeros(NODES)
        column[node] = 1.0
        columns.append(column)
    for (quad, baseband, _), siemens in zip(switches(), switch_siemens):
        column = np.zeros(NODES)
        column[quad], column[baseband] = np.sqrt(siemens), -np.sqrt(siemens)
        columns.append(column)
    return np.column_stack(columns)


def noise_densities(params):
    """One-sided densities of the columns of noise_input: V^2/Hz, A^2/Hz, then A^2/Hz per siemens."""
    thermal = 4 * BOLTZMANN * params.temperature
    sources = [thermal * params.rs] * 2 + [thermal / params.rb] * 2
    sources += [thermal] * len(switches())
    return np.array(sources)


def nf_db(params, harmonics=NOISE_HARMONICS):
    """Noise figure at the LO, an estimate from white thermal noise folded through the network.

    The noise at vx at flo is the sum over m of abs(H_m)^2 times each source's density, with
    the source at flo - m flo. Every resistor of the network and each switch while it is on
    counts, and the Gm's input-referred density is added at vx unfolded. The figure is that
    total over the source resistors' share at m = 0 alone. It takes white thermal noise only,
    with no flicker noise and no noise from the LO edges.
    """
    order = np.arange(-harmonics, harmonics + 1)
    transfer = harmonic_transfer(params, noise_input, params.flo * (1 - order), order)
    power = np.abs(transfer) ** 2 * noise_densities(params)

    # Ideal switches sample the quad node, so abs(H_m)^2 falls only as 1/m^2 and the sum
    # converges slowly. The tail past abs(m) = harmonics is taken equal to the sum over
    # harmonics/2 < abs(m) <= harmonics, which is what a 1/m^2 fall gives.
    tail = power[np.abs(order) > harmonics // 2].sum()
    total = power.sum() + tail + params.gm_noise
    source = power[order == 0, :2].sum()
    return 10 * math.log10(total / source)


def figures(params):
    worse, upper, lower = rejection_db(params)
    return {
        "iip3_v": iip3_v(params),
        "nf_db": nf_db(params),
        "rejection_db": worse,
        "rejection_upper_db": upper,
        "rejection_lower_db": lower,
        "gain_db": gain_db(params),
        "width_mhz": width_mhz(params),
    }
