"""Spinning-cycle timing on the half-period grid."""

from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 31.25e-9
HALF = CLOCK_PERIOD / 2
PHASE = 16 * HALF
CYCLE = 4 * PHASE

# The sequencer leaves reset in half period 0 of phi1 and enters half period 2
# on the first rising clock edge after reset.
FIRST_EDGE_INDEX = 2


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    """One held ADC sample and the two instants whose mean VH it stands for."""

    hold: float
    vh_a: float
    vh_b: float


class Grid:
    """Times of the half-period boundaries, counted from the first phi1 edge."""

    def __init__(self, boundaries, first_index=0):
        self.boundaries = np.asarray(boundaries, dtype=float)
        self.first_index = first_index
        if len(self.boundaries) < 2 or np.any(np.diff(self.boundaries) <= 0):
            raise TimingError("the clock gives no rising sequence of half periods")

    @classmethod
    def regular(cls, stop, phi1_start=0.0):
        count = int(np.floor((stop - phi1_start) / HALF)) + 1
        return cls(phi1_start + HALF * np.arange(count))

    def time(self, index):
        """Start of half period index; the first one is extrapolated back on the grid."""
        k = index - self.first_index
        if k < 0:
            return float(self.boundaries[0] + k * HALF)
        if k >= len(self.boundaries):
            raise TimingError(f"half period {index} lies beyond the run")
        return float(self.boundaries[k])

    @property
    def last_index(self):
        return self.first_index + len(self.boundaries) - 1

    def phase_edges(self, first_phase=0):
        """Start times of every whole phase, from phase first_phase (0 is the first phi1)."""
        edges = []
        phase = first_phase
        while 16 * (phase + 1) <= self.last_index:
            edges.append(self.time(16 * phase))
            phase += 1
        return edges

    def samples(self, first_pair=1, last_pair=None):
        """Held samples of phase pairs first_pair to last_pair (0 is phi1 and phi2 after reset).

        The ADC holds at 14 h of phi2 and phi4. Channel A's charge froze when
        xfer_a opened at 15 h of the phase before. Channel B is still joined to
        the summing node at the hold, so its half stands for VH at the hold.
        """
        result = []
        pair = first_pair
        while last_pair is None or pair <= last_pair:
            second = 16 * (2 * pair + 1)
            if second + 15 > self.last_index:
                break
            hold = self.time(second + 14)
            result.append(Sample(hold, self.time(second - 1), hold))
            pair += 1
        return result


def samples(start, stop, phi1_start=0.0):
    """Held samples of a free-running clock whose hold lies in [start, stop]."""
    grid = Grid.regular(stop + HALF, phi1_start)
    return [s for s in grid.samples(first_pair=0) if start <= s.hold <= stop]


def phase_edges(start, stop, phi1_start=0.0):
    """Start times of every whole phase of a free-running clock in [start, stop]."""
    grid = Grid.regular(stop + 1e-15, phi1_start)
    return [e for e in grid.phase_edges() if e >= start]
