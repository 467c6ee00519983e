"""PRBS7 (x^7 + x^6 + 1) as sent by the bench transmitter and checked at the demux."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of the Fibonacci PRBS7 generator, oldest first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, not {seed}")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & 0x7F
    return bits
