"""The figures of one cell at one corner, as the phases of a characterisation fill them in."""
import sys
from dataclasses import dataclass, field

import numpy as np


class CellFailure(Exception):
    pass


class Estimate:
    """Delay and slew of a cell's output edge against load, from the probe (piecewise linear, extrapolated)."""

    def __init__(self, loads, delays, slews):
        self.loads, self.delays, self.slews = np.array(loads), np.array(delays), np.array(slews)

    def _at(self, values, load):
        if load <= self.loads[-1]:
            return float(np.interp(load, self.loads, values))
        slope = (values[-1] - values[-2]) / (self.loads[-1] - self.loads[-2])
        return float(values[-1] + slope * (load - self.loads[-1]))

    def delay(self, load):
        return self._at(self.delays, load)

    def slew(self, load):
        return self._at(self.slews, load)


@dataclass
class CellResult:
    cell: object
    corner: object
    leakage: dict = field(default_factory=dict)       # when: watts
    truth: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)   # pin: {rise, fall}, as written
    capacitances: dict = field(default_factory=dict)  # pin: {edge: {definition: farads}}, every candidate
    tables: dict = field(default_factory=dict)        # (arc name, out edge): Table
    arcs: list = field(default_factory=list)
    estimates: dict = field(default_factory=dict)     # (arc name, out edge): Estimate
    max_capacitance: dict = field(default_factory=dict)   # output pin: farads, the kit's
    loads: dict = field(default_factory=dict)             # output pin: load index
    failures: list = field(default_factory=list)
    pin_limits: dict = field(default_factory=dict)    # input pin: (its own max_transition in s, why)
    left_out_power: dict = field(default_factory=dict)   # (arc name, out edge): reason
    points: int = 0
    constraints: dict = field(default_factory=dict)   # (kind, data edge): ConstraintTable, for a latch
    left_out_constraints: dict = field(default_factory=dict)   # kind: reason
    constraint_checks: dict = field(default_factory=dict)      # search key: (value, None or what went wrong)
    state_levels: dict = field(default_factory=dict)  # latch state: (storage node volts, output volts)


def phase(text, cells):
    print(f"== {text} ({cells} cell-corners)", file=sys.stderr, flush=True)


class Phase:
    """What every phase of a characterisation shares: a transient point's window."""

    def window(self, drivers, estimate, in_edge, slew, load, responses=3):
        times, _ = drivers[in_edge].pwl(slew)
        return times[-1] + responses * (estimate.delay(load) + estimate.slew(load))
