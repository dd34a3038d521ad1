"""Spinning-cycle timing on the half-period grid."""

from dataclasses import dataclass

CLOCK_PERIOD = 31.25e-9
HALF = CLOCK_PERIOD / 2
PHASE = 16 * HALF
CYCLE = 4 * PHASE


@dataclass(frozen=True)
class Sample:
    """One held ADC sample and the two instants whose mean VH it stands for."""

    hold: float
    xfer_a_open: float
    xfer_b_open: float


def samples(start, stop, phi1_start=0.0):
    """Held samples of every whole phi1+phi2 and phi3+phi4 pair in [start, stop].

    The ADC holds at 14 h of phi2 and phi4. The summer then carries channel A's
    charge, frozen when xfer_a opened at 15 h of the phase before, and channel
    B's, frozen when xfer_b opens at 15 h of the phase now ending.
    """
    result = []
    pair = 0
    while True:
        first = phi1_start + pair * 2 * PHASE
        second = first + PHASE
        hold = second + 14 * HALF
        if hold > stop:
            break
        if first >= start:
            result.append(Sample(hold, first + 15 * HALF, second + 15 * HALF))
        pair += 1
    return result


def phase_edges(start, stop, phi1_start=0.0):
    """Start times of every whole phase in [start, stop]."""
    edges = []
    k = 0
    while True:
        edge = phi1_start + k * PHASE
        if edge + PHASE > stop + 1e-15:
            break
        if edge >= start:
            edges.append(edge)
        k += 1
    return edges
