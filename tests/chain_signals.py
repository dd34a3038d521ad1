"""Ideal spinning-chain outputs with known answers."""

import numpy as np

from corspin import timing

OFFSET = 5e-3


def ideal_output(t, vh_of_t, phase_order=(0, 1, 2, 3), gain_per_channel=20.0, offset=OFFSET):
    """Output of an ideal chain, held from 1 h to 16 h of the phases where the ADC tracks.

    Channel A's half froze at 15 h of the phase before; channel B's is taken at the hold (14 h).

    phase_order lists which plate phase (0 for phi1 ... 3 for phi4) each time slot runs.
    Slots alternate between channel A and B. The plate offset is -o in phi1 and phi3 and +o
    in phi2 and phi4.
    """
    signs = (-1.0, 1.0, -1.0, 1.0)
    out = np.zeros_like(t)
    slot = 0
    while slot * timing.PHASE < t[-1]:
        if slot % 2 == 1:
            first = (slot - 1) * timing.PHASE
            second = slot * timing.PHASE
            phase_a = phase_order[(slot - 1) % 4]
            phase_b = phase_order[slot % 4]
            va = vh_of_t(first + 15 * timing.HALF) + signs[phase_a] * offset
            vb = vh_of_t(second + 14 * timing.HALF) + signs[phase_b] * offset
            window = (t >= second) & (t < second + timing.PHASE)
            out[window] = gain_per_channel * (va + vb)
        slot += 1
    return out


def grid(stop, step=1e-9):
    return np.arange(0.0, stop + step / 2, step)
