"""Matrix exponential by scaling and squaring with a diagonal Pade step."""

from math import factorial

import numpy as np

ORDER = 6
COEFFICIENTS = [factorial(2 * ORDER - k) * factorial(ORDER) / (factorial(2 * ORDER) * factorial(k) * factorial(ORDER - k))
                for k in range(ORDER + 1)]

# The [6/6] Pade error at a norm of 0.5 is near 2e-17, below double precision.
SCALED_NORM = 0.5


def expm(matrices):
    """exp of each square matrix in the last two axes of an array."""
    matrices = np.asarray(matrices)
    size = matrices.shape[-1]
    identity = np.eye(size)

    # scaling, one power of two for the whole stack
    norm = np.max(np.sum(np.abs(matrices), axis=-2), initial=0.0)
    squarings = max(0, int(np.ceil(np.log2(norm / SCALED_NORM)))) if norm > 0 else 0
    scaled = matrices / 2.0 ** squarings

    # Pade step
    power = np.broadcast_to(identity, scaled.shape)
    numerator = COEFFICIENTS[0] * power
    denominator = COEFFICIENTS[0] * power
    for k in range(1, ORDER + 1):
        power = power @ scaled
        numerator = numerator + COEFFICIENTS[k] * power
        denominator = denominator + (-1) ** k * COEFFICIENTS[k] * power
    result = np.linalg.solve(denominator, numerator)

    # squaring
    for _ in range(squarings):
        result = result @ result
    return result
