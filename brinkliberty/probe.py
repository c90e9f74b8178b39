"""The DC and probe phase: truth table and leakage per state, then input capacitance, delay and slew of a
fast edge at loads up to the kit's max_capacitance, which size the grids and the windows."""
import numpy as np

from . import arcs as arcs_mod
from . import decks, latch, limits, measure, waveform
from .cellresult import CellFailure, Estimate, Phase
from .jobs import Job
from .simulation import PointSet, driver_waveforms, holding, initial_state, make_point, run_sets

PROBE_LOADS = (1e-15, 10e-15, 100e-15)



def _load_key(edge, load):
    return f"{edge}{load * 1e15:.6g}f".replace(".", "p")


class ProbePhase(Phase):
    # DC: truth table and leakage

    def dc(self, results):
        jobs = []
        for result in results:
            states = [(arcs_mod.state_key(state), state) for state in arcs_mod.states(result.cell.inputs)]
            # a latch's operating point starts from each stored level in turn, so its held states are reached
            for stored in ([0, 1] if result.cell.latch else [None]):
                guess = self._stored_guess(result.cell, stored)
                deck = decks.dc_deck(self.kit, result.cell, result.corner, self.config.gmin, states, guess=guess)
                name = f"{result.cell.name}.{result.corner.name}.dc" + ("" if stored is None else f".q{stored}")
                jobs.append((result, states, stored, Job(name, "dc", result.cell.name, result.corner.name, deck,
                                                         [key for key, _ in states])))
        self.runner.run([job for *_, job in jobs])
        for result, states, stored, job in jobs:
            if job.status != "done":
                result.failures.append(f"dc: {'; '.join(job.errors[:2])}")
                continue
            try:
                self._dc_figures(result, states, job.results, stored)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"dc: {error}")

    def _stored_guess(self, cell, stored):
        """{storage node: share of vdd} for a latch's stored level, as the operating point's first guess."""
        if stored is None:
            return None
        return holding(self.kit, cell, stored if cell.functions[cell.outputs[0]] == arcs_mod.STATE else 1 - stored)

    def _dc_figures(self, result, states, found, stored=None):
        """Truth table and leakage; a latch's state names its stored level, which a held state must keep."""
        cell, vdd = result.cell, result.corner.vdd
        for key, state in states:
            where = f"{cell.name} {result.corner.name} {key}" + ("" if stored is None else f" stored {stored}")
            full = dict(state)
            if stored is not None:
                enable, data = cell.latch["enable"], cell.latch["data_in"]
                level = state[data] if state[enable] else stored
                full = arcs_mod.latch_state(cell, state, level)
                if state[enable] and stored != level:
                    continue
            for out, function in cell.functions.items():
                volts = measure.need(found[key], f"v_{decks.node(out)}", where)
                wanted = full[out] if stored is not None else arcs_mod.evaluate(function, state)
                seen = measure.logic_level(volts, vdd, limits.RAIL_SHARE)
                result.truth[(arcs_mod.when(full), out)] = (wanted, volts)
                if seen != wanted:
                    what = "the latch does not hold its level" if stored is not None and not state[cell.latch["enable"]] \
                        else "its function gives"
                    raise CellFailure(f"{where}: {out} is {volts:.4g} V where {what} {wanted}")
            if stored is not None:
                result.state_levels[arcs_mod.when(full)] = (measure.need(found[key], "v_state", where),
                                                            found[key][f"v_{decks.node(cell.outputs[0])}"])
            watts = measure.leakage(found[key], cell, vdd, state, where)
            if watts <= 0:
                raise CellFailure(f"{where}: leakage of {watts:.3g} W is not positive")
            order = list(cell.inputs) + (list(cell.outputs) if stored is not None else [])
            result.leakage[arcs_mod.when({pin: full[pin] for pin in order})] = watts

    # probe: capacitance and the estimates that size the grid and the windows

    def probe_loads(self, result):
        """The probe's fixed loads and the kit's max_capacitance of each output pin of the cell."""
        return sorted(set(PROBE_LOADS) | {waveform._round(c) for c in result.max_capacitance.values()})

    def probe(self, results):
        sets = []
        for result in results:
            corner = result.corner
            drivers = driver_waveforms(corner, [corner.probe_slew])
            result.arcs = arcs_mod.cell_arcs(result.cell)
            for arc in result.arcs:
                # the first side state that gives each output edge
                for number in sorted({arc.sides_for(edge)[0][0] for edge in waveform.EDGES}):
                    side, points = arc.sides[number], []
                    for in_edge, out_edge, case_number, _ in arc.cases():
                        if case_number != number:
                            continue
                        for load in self.probe_loads(result):
                            stop = 4 * corner.probe_window * (1 + load / 5e-15)
                            points.append(make_point(_load_key(in_edge, load), corner, drivers, in_edge, out_edge,
                                                     corner.probe_slew, load, stop, side))
                    initial = initial_state(self.kit, result.cell, arc, points[0].out_edge)
                    sets.append(PointSet(f"{result.cell.name}.{corner.name}.probe.{arc.name}.s{number}", "probe",
                                         result.cell, corner, arc, side, points, initial))
            sets += self._quiet_sets(result, drivers)
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {(result.cell.name, result.corner.name): result for result in results}
        for point_set in sets:
            result = by_cell[(point_set.cell.name, point_set.corner.name)]
            result.points += len(point_set.points)
            if point_set.failed:
                result.failures.append(f"probe: {point_set.failed}")
                continue
            try:
                self._probe_figures(result, point_set)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"probe: {error}")

    def _quiet_sets(self, result, drivers):
        """A latch's enable falling with the output held: the edge's input charge, which no arc's edge gives."""
        cell, corner = result.cell, result.corner
        if not cell.latch:
            return []
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        arc = arcs_mod.Arc(enable, cell.outputs[0], "non_unate", [{data: 1}])
        load = self.probe_loads(result)[0]
        point = make_point(_load_key("fall", load), corner, drivers, "fall", "fall", corner.probe_slew, load,
                           4 * corner.probe_window, {data: 1}, timing=False)
        return [PointSet(f"{cell.name}.{corner.name}.probe.{enable}_quiet", "probe", cell, corner, arc, {data: 1},
                         [point])]

    def _probe_figures(self, result, point_set):
        corner, arc = result.corner, point_set.arc
        caps = result.capacitance.setdefault(arc.related, {})
        loads = self.probe_loads(result)
        if not next(iter(point_set.points.values())).timing:
            for key, point in point_set.points.items():
                where = f"{point_set.name} {key}"
                held = measure.need(point_set.results[key], "v_output", where)
                if abs(held / corner.vdd - (1 if point.state.get(result.cell.latch["data_in"]) else 0)) > limits.RAIL_SHARE:
                    raise CellFailure(f"{where}: the output moved to {held:.4g} V when the enable fell")
                caps[point.in_edge] = max(caps.get(point.in_edge, 0.0),
                                          measure.input_capacitance(point_set.results[key], corner.vdd, where))
            return
        for in_edge, out_edge in sorted({(point.in_edge, point.out_edge) for point in point_set.points.values()}):
            delays, slews = [], []
            for load in loads:
                key = _load_key(in_edge, load)
                delay, slew = measure.timing(point_set.results[key], point_set.points[key], corner.derate, f"{point_set.name} {key}")
                delays.append(delay)
                slews.append(slew)
            result.estimates[(arc.name, out_edge)] = Estimate(loads, delays, slews)
            first = _load_key(in_edge, loads[0])
            farads = measure.input_capacitance(point_set.results[first], corner.vdd, f"{point_set.name} {first}")
            caps[in_edge] = max(caps.get(in_edge, 0.0), farads)
