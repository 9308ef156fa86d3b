"""Rows of contact and via cuts, shared by the layout scripts."""


def fit(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the 5 nm grid."""
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 10 * 5
    return [start + i * (size + space) for i in range(count)]
