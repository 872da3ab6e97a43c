"""Analog side of the loop, one reference period at a time: DCO, divider, detector and monitor counter."""

import math

import numpy as np

COUNT_TOP = 2 ** 9 - 1


class Plant:
    """DCO, divider, detector and monitor counter seen from the logic.

    The plant steps one reference period at a time. A comparison restarts the ring on a reference edge R0 and decides
    on the next one. In free running, period() spans one falling reference edge to the next with one
    code, because the logic changes the code on falling edges, and the detector decides at the rising
    edge in its middle. That gives the half-period decision-to-code latency of the RTL.

    The phase error is the divided edge less the reference edge at the detector, in seconds, so a
    negative phase is a fast DCO. restart_error is the first divided edge after a restart less the
    reference's replica edge less N steady DCO periods, as the restart bench measures it. The detector
    reads fast when the phase is below offset, so a loop settles with its divided edge offset late.
    """

    def __init__(self, table, ratio, restart_error=0.0, reference_period=20e-9,
                 offset=0.0, jitter_ps=0.0, seed=1):
        self.table = table
        self.ratio = ratio
        self.restart_error = restart_error
        self.reference_period = reference_period
        self.offset = offset
        self.jitter = jitter_ps * 1e-12
        self.random = np.random.default_rng(seed)
        self.stopped = False
        self.scale = 1.0
        self.cycles = 0.0
        self.cycles_at_reference = 0.0
        self.edges = 0
        self.phase = math.nan

    def frequency(self, word, track):
        if self.stopped:
            return 0.0
        return self.table.frequency(word, track) * self.scale

    def _noise(self):
        return self.jitter * self.random.standard_normal() if self.jitter else 0.0

    def comparison(self, word, track):
        """One stop-and-restart comparison: True when the N-th DCO period ends before the reference edge."""
        f = self.frequency(word, track)
        if f <= 0:
            self.phase = math.inf
            return False
        self.phase = self.ratio / f + self.restart_error + self._noise() - self.reference_period
        return self.phase < self.offset

    def restart(self, word, track, reference_delay=0.0):
        """Start free running on a reference edge late by reference_delay, then run to the next falling edge."""
        f = self.frequency(word, track)
        self.cycles = -f * (self.restart_error + reference_delay)
        self.cycles_at_reference = self.cycles
        self.edges = 0
        self.cycles += f * self.reference_period / 2

    def period(self, word, track, reference_delay=0.0):
        """One free-running period from a falling edge to the next; True when the divided edge came first.

        reference_delay moves this period's reference edge late by that many seconds.
        """
        f = self.frequency(word, track)
        if f > 0:
            self.cycles -= f * self._noise()
        at_reference = self.cycles + f * (self.reference_period / 2 + reference_delay)
        self.cycles_at_reference = at_reference
        self.edges += 1
        self.cycles += f * self.reference_period
        if f <= 0:
            self.phase = math.inf
            return False
        self.phase = (self.edges * self.ratio - at_reference) / f
        return self.phase < self.offset

    def count(self, word, track, periods=8):
        """DCO rising edges over a monitor window of periods, from the running phase at the last reference edge."""
        f = self.frequency(word, track)
        start = self.cycles_at_reference
        end = start + f * periods * self.reference_period
        return min(COUNT_TOP, dco_edges(start, end))


def dco_edges(start, end):
    """Rising DCO edges between two running phases in cycles. The first edge after a restart is cycle 1."""
    return max(0, math.floor(max(end, 0.0)) - math.floor(max(start, 0.0)))
