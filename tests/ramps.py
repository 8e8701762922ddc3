"""Synthetic logic waveforms for the post-processing tests: rails of 1.2 V and 50 ps linear edges."""

import numpy as np

VDD = 1.2
EDGE = 50e-12


def digital(time, changes, start=0):
    """A logic waveform with 50 ps ramps at the given times, starting at level start."""
    value = np.full_like(time, start * VDD)
    level = start
    for when in changes:
        level = 1 - level
        ramp = np.clip((time - when) / EDGE, 0.0, 1.0)
        value = value + (ramp if level else -ramp) * VDD
    return value
