"""The ranges phase: max_transition as a fixed point over every cell of a corner, and with it the corner's
slew index and each cell's load index."""
from dataclasses import dataclass

import numpy as np

from . import limits, measure, waveform
from .cellresult import CellFailure, Phase
from .simulation import PointSet, driver_waveforms, initial_state, make_point, run_sets

# significant digits to which max_transition is rounded up
TOP_DIGITS = 3



@dataclass
class Ranges:
    slews: list
    max_transition: float
    loads: dict                 # cell: {output pin: load index}
    smallest_capacitance: float
    fastest_slew: float
    rounds: list                # (input slew, slowest output slew at max_capacitance) per round

    def data(self):
        return {"slews_s": self.slews, "max_transition_s": self.max_transition, "loads_f": self.loads,
                "smallest_capacitance_f": self.smallest_capacitance, "fastest_slew_s": self.fastest_slew,
                "rounds_s": self.rounds, "tolerance": limits.SLEW_CLOSURE_TOLERANCE}

    @classmethod
    def from_data(cls, data):
        try:
            return cls(slews=list(data["slews_s"]), max_transition=float(data["max_transition_s"]),
                       loads={cell: {pin: list(index) for pin, index in pins.items()}
                              for cell, pins in data["loads_f"].items()},
                       smallest_capacitance=float(data["smallest_capacitance_f"]),
                       fastest_slew=float(data["fastest_slew_s"]), rounds=[tuple(r) for r in data["rounds_s"]])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CellFailure(f"stored ranges are garbled: {error!r}")


def fixed_point_reached(slew, grown, tolerance=None):
    """True once the slowest output slew grows by less than the tolerance over its input slew."""
    tolerance = limits.SLEW_CLOSURE_TOLERANCE if tolerance is None else tolerance
    if not (slew > 0 and grown > 0):
        raise CellFailure(f"slews {slew} and {grown} s must be positive")
    return grown < slew * (1 + tolerance)


def round_up(value, digits):
    """value rounded up to the given significant digits."""
    if not value > 0:
        raise CellFailure(f"{value} cannot be rounded up to significant digits")
    scale = 10.0 ** (np.floor(np.log10(value)) - digits + 1)
    return float(f"{np.ceil(value / scale - 1e-9) * scale:.{digits}g}")


class RangePhase(Phase):
    # ranges: max_transition, the slew index and the load indexes of a corner

    def ranges(self, corner, results):
        """The corner's Ranges from every cell of the configuration; any failed cell fails them all.

        max_transition is the slowest output slew that any arc gives at its pin's max_capacitance when its own
        input arrives at that same slew. Output slew grows slowly with input slew, so the fixed point is
        reached by running every arc at the last round's slowest slew until it grows by less than the
        tolerance, and is then rounded up.
        """
        failed = [f"{result.cell.name}: {result.failures[0]}" for result in results if result.failures]
        if failed:
            raise CellFailure(f"{corner.name}: the ranges need every cell of the configuration, and "
                              f"{len(failed)} failed ({failed[0]})")

        # starting figures from the probes
        smallest = min(farads for result in results for caps in result.capacitance.values() for farads in caps.values())
        fastest = min(estimate.slew(smallest) for result in results for estimate in result.estimates.values())
        slowest = max(estimate.slew(result.max_capacitance[arc.pin]) for result in results for arc in result.arcs
                      for estimate in (result.estimates[(arc.name, edge)] for edge in waveform.EDGES))

        # fixed point
        rounds = []
        for number in range(self.config.range_rounds):
            grown = self._slowest_at_limit(corner, results, slowest, number)
            rounds.append((slowest, grown))
            if fixed_point_reached(slowest, grown):
                break
            slowest = grown
        else:
            raise CellFailure(f"{corner.name}: the slew fixed point still moved after {len(rounds)} rounds "
                              f"({rounds[-1][0]:.4g} s to {rounds[-1][1]:.4g} s)")
        top = round_up(max(grown, slowest) * (1 + limits.SLEW_CLOSURE_TOLERANCE), TOP_DIGITS)
        if not fastest < top:
            raise CellFailure(f"{corner.name}: the fastest output slew {fastest:.4g} s is not below max_transition {top:.4g} s")

        # indexes
        slews = [waveform._round(value) for value in measure.geometric(fastest, top, self.config.grid)]
        loads = {}
        for result in results:
            result.loads = {}
            for pin, heaviest in result.max_capacitance.items():
                if not smallest < heaviest:
                    raise CellFailure(f"{result.cell.name}: max_capacitance {heaviest:.4g} F of {pin} is not above the "
                                      f"smallest input capacitance {smallest:.4g} F")
                result.loads[pin] = [waveform._round(c) for c in measure.geometric(smallest, heaviest, self.config.grid)]
            loads[result.cell.name] = result.loads
        return Ranges(slews=slews, max_transition=top, loads=loads, smallest_capacitance=smallest,
                      fastest_slew=fastest, rounds=rounds)

    def _slowest_at_limit(self, corner, results, slew, number):
        """The slowest output slew of every arc, edge and side state at its pin's max_capacitance, input at `slew`."""
        drivers = driver_waveforms(corner, [slew])
        sets = []
        for result in results:
            for arc in result.arcs:
                load = result.max_capacitance[arc.pin]
                for in_edge, out_edge, side_number, side in arc.cases():
                    stop = self.window(drivers, result.estimates[(arc.name, out_edge)], in_edge, slew, load)
                    points = [make_point(out_edge, corner, drivers, in_edge, out_edge, slew, load, stop, side)]
                    sets.append(PointSet(f"{result.cell.name}.{corner.name}.range{number}.{arc.name}.{out_edge}"
                                         f".s{side_number}", "range", result.cell, corner, arc, side, points,
                                         initial_state(self.kit, result.cell, arc, out_edge)))
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {result.cell.name: result for result in results}
        slews = []
        for point_set in sets:
            by_cell[point_set.cell.name].points += len(point_set.points)
            if point_set.failed:
                raise CellFailure(f"{corner.name}: ranges: {point_set.failed}")
            for key, point in point_set.points.items():
                try:
                    slews.append(measure.timing(point_set.results[key], point, corner.derate, f"{point_set.name} {key}")[1])
                except measure.MeasureError as error:
                    raise CellFailure(f"{corner.name}: ranges: {error}")
        return max(slews)
