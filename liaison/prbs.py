"""PRBS-10 pattern: polynomial x^10 + x^7 + 1, that is b[n] = b[n-3] xor b[n-10], seed all ones."""

from __future__ import annotations

import numpy as np

ORDER = 10
TAP = 7
PERIOD = 2 ** ORDER - 1


def prbs10(count: int = PERIOD, seed: int = PERIOD) -> np.ndarray:
    """First count bits of the sequence; the seed's bit k is b[k] for k = 0 to 9."""
    if count < 1:
        raise ValueError(f"bit count must be positive, not {count}")
    if not 0 < seed <= PERIOD:
        raise ValueError(f"seed must be a nonzero 10-bit word, not {seed}")
    bits = [(seed >> k) & 1 for k in range(ORDER)]
    while len(bits) < count:
        bits.append(bits[-(ORDER - TAP)] ^ bits[-ORDER])
    return np.array(bits[:count], dtype=int)
