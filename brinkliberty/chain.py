"""The five-stage chain of designs/chain.v in three views, and the fit and sweep that read its transients.

The transistor-level view simulates the whole chain, side loads and wire capacitors included, in one transient
and keeps every path net's waveform. The traversal runs one stage at a time, driven by the step response with
tau from the previous stage's slew, into one lumped capacitor: the Liberty pin capacitances of its fanout plus
the wire. The timed path is OpenSTA on the same netlist with a SPEF of the same wires.
"""
import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, decks, limits, measure, netlist, report, shape, simulation, waveform, wires
from .jobs import Job
from .second import read_library

# time points of the transient: the print step, which caps ngspice's step, is this share of the window
TRANSIENT_STEPS = 4000
# every path net must make this share of its swing inside the window (the fit's end)
LAST_SHARE = 0.95
# the traversal's window holds the input edge and this many times the transistor-level stage delay and slew
STAGE_WINDOW = 3.0
# the transistor-level window holds the input edge and this many times the path delay of the timed path
CHAIN_WINDOW = 2.0
# a traversal stage's output edge is predicted from the transistor-level stage's, with this share of its width as
# the narrowest to resolve. In run ci-chain-20261220T164617Z the traversal's edges came out as narrow as 0.59 of
# the transistor-level ones, and at this share 11 of the chain's 442 narrow stage edges would still run again
PREDICTED_WIDTH_SHARE = 0.7
PF = 1e-12


class ChainError(Exception):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


def made(edge, pct):
    """Share of the swing an edge has made when it crosses pct of vdd."""
    return pct / 100 if edge == "rise" else 1 - pct / 100


@dataclass
class Stage:
    number: int
    instance: str
    cell: str
    in_pin: str
    out_pin: str
    in_net: str
    out_net: str
    sense: str
    ties: dict


@dataclass
class Transient:
    """The transistor-level chain at one corner and input edge: every path net's waveform and edge."""
    corner: str
    edge: str
    vdd: float
    slew: float
    times: np.ndarray
    volts: dict                 # net: volts
    edges: dict                 # net: its edge
    stop: float
    doublings: int = 0
    job: str = ""
    drivers: dict = None        # the driver waveforms of its input edge


@dataclass
class View:
    """One view of the chain at one corner and input edge: per-stage delay and output slew, and the path."""
    name: str
    corner: str
    edge: str
    delays: list
    slews: list
    extra: dict = field(default_factory=dict)
    first: int = 0              # stages before it drive the path's start and are left out of its delay

    @property
    def path(self):
        return float(sum(self.delays[self.first:]))


class Chain:
    # the first stage that the path's delay counts, and the label of its jobs; a chain counts every stage
    first, label = 0, ""

    def __init__(self, kit, spec, root=".", label=""):
        # label tells the traversal jobs of several chains in one run apart
        self.kit, self.spec, self.root, self.label = kit, spec, Path(root), label
        path = self.root / spec.netlist
        cells = {instance.cell for instance in netlist.read(path, {}).instances}
        self.design = netlist.read(path, {cell: kit.pin_directions(cell) for cell in cells})
        self.cells = {name: kit.cell(name) for name in sorted(cells)}
        self.layer = wires.read_layer(kit.tech_lef, spec.layer)

        nets = self.design.nets()
        missing = [net for net in nets if net not in spec.length_um]
        unknown = [net for net in spec.length_um if net not in nets]
        if missing or unknown:
            raise ChainError(f"chain wire lengths: nets {missing} lack a length, and {unknown} are not nets of "
                             f"{path}")
        self.wire = {net: self.layer.capacitance_per_um() * spec.length_um[net] for net in nets}

        self.stages = []
        for number, (instance, in_pin, out_pin, out_net) in enumerate(self.design.path(), 1):
            cell = self.cells[instance.cell]
            found = [arc for arc in arcs.cell_arcs(cell)
                     if arc.timing_type == "combinational" and arc.related == in_pin and arc.pin == out_pin]
            if len(found) != 1:
                raise ChainError(f"{instance.name}: no single arc from {in_pin} to {out_pin} of {cell.name}")
            in_net = instance.pins[in_pin]
            ties = self.design.ties(instance)
            if {**ties} not in [dict(side) for side in found[0].sides]:
                raise ChainError(f"{instance.name}: its tied pins {ties} do not enable {in_pin} to {out_pin}")
            self.stages.append(Stage(number, instance.name, cell.name, in_pin, out_pin, in_net, out_net,
                                     found[0].sense, ties))
        self.nets = [self.stages[0].in_net] + [stage.out_net for stage in self.stages]
        start = getattr(spec, "start", None) or self.nets[0]
        if start not in self.nets[:-1]:
            raise ChainError(f"{path}: the path's start {start} is not a net of its path before the output")
        self.first = self.nets.index(start)

    # edges and loads

    def edges(self, edge):
        """{net: edge} along the path for an input edge."""
        found = {self.nets[0]: edge}
        for stage in self.stages:
            edge = edge if stage.sense == "positive_unate" else other(edge)
            found[stage.out_net] = edge
        return found

    def pin_capacitance(self, library, net, edge):
        """The Liberty capacitance of every load pin on a net, for the net's edge, in farads."""
        total = 0.0
        for instance, pin in self.design.loads(net):
            if instance.cell not in library:
                raise ChainError(f"the library holds no cell {instance.cell}, which loads net {net}")
            group = library[instance.cell]["pins"].get(pin)
            if group is None or group[f"{edge}_capacitance"] is None:
                raise ChainError(f"{instance.cell} pin {pin} has no {edge}_capacitance in the library")
            total += float(group[f"{edge}_capacitance"]) * PF
        return total

    def lumped(self, library, edge):
        """{net: farads} of the traversal's one capacitor a stage: fanout pins for the net's edge, and the wire."""
        edges = self.edges(edge)
        return {stage.out_net: self.pin_capacitance(library, stage.out_net, edges[stage.out_net])
                + self.wire[stage.out_net] for stage in self.stages}

    # transistor level

    def transistor_deck(self, corner, gmin, edge, slew, stop, data="chain.dat", drivers=None):
        drivers = drivers or simulation.driver_waveforms(corner, [slew])
        times, shares = drivers[edge].pwl(slew)
        pwl = waveform.pwl_volts(times, shares, edge, corner.vdd)
        instances = []
        for instance in self.design.instances:
            cell = self.cells[instance.cell]
            nodes = []
            for port in cell.ports:
                if port in cell.supplies:
                    nodes.append("vdd" if cell.supplies[port] == "power" else "0")
                    continue
                net = instance.pins.get(port)
                if net in (0, 1):
                    nodes.append("vdd" if net else "0")
                elif isinstance(net, str):
                    nodes.append(decks.node(net))
                else:
                    nodes.append(f"open_{instance.name}_{port}".lower())
            instances.append(f"x{instance.name} {' '.join(nodes)} {cell.name}")
        capacitors = [f"cw_{decks.node(net)} {decks.node(net)} 0 {farads:.6e}" for net, farads in self.wire.items()
                      if farads > 0]
        return decks.template("chain").substitute(
            edge=edge, corner=corner.name, models="\n".join(self.kit.model_lines(corner.section, list(self.cells.values()))),
            cells="\n".join(cell.netlist.strip() for cell in self.cells.values()), gmin=f"{gmin:.3g}",
            temp=f"{corner.temp:g}", vdd=f"{corner.vdd:.6g}", input_node=decks.node(self.nets[0]),
            pwl=" ".join(f"{t:.9e} {v:.9g}" for t, v in pwl), instances="\n".join(instances),
            wires="\n".join(capacitors), step=f"{stop / TRANSIENT_STEPS:.6e}", stop=f"{stop:.6e}", data=data,
            vectors=" ".join(f"v({decks.node(net)})" for net in self.nets))

    def run_transistor_level(self, runner, gmin, tasks):
        """{(tag, corner name, edge): Transient} for tasks of (tag, corner, edge, slew, stop, drivers).

        A window whose nets have not all made LAST_SHARE of their swing doubles, at most WINDOW_DOUBLINGS times.
        """
        return run_transistor_levels(runner, gmin, [(self, tasks)])[0]

    def complete(self, transient):
        vdd = transient.vdd
        for net in self.nets:
            edge = transient.edges[net]
            start = transient.volts[net][0] / vdd
            if abs(start - (0.0 if edge == "rise" else 1.0)) > limits.RAIL_SHARE:
                raise ChainError(f"chain at {transient.corner}, {transient.edge} input: net {net} starts at "
                                 f"{start:.3f} of vdd, not at the rail its {edge} leaves")
            try:
                shape.edge_crossings(transient.times, transient.volts[net], vdd, edge, [LAST_SHARE])
            except shape.ShapeError:
                return False
        return True

    def transistor_view(self, transient, thresholds, derate=1.0):
        """View of a transient with delays at 50% and slews between the given thresholds per edge."""
        vdd = transient.vdd
        half = {}
        for net in self.nets:
            half[net] = crossing(transient, net, vdd, 0.5)
        delays, slews = [], []
        for stage in self.stages:
            edge = transient.edges[stage.out_net]
            lower, upper = thresholds[edge]
            first, second = sorted([made(edge, lower), made(edge, upper)])
            times = shape.edge_crossings(transient.times, transient.volts[stage.out_net], vdd, edge, [first, second])
            delays.append(half[stage.out_net] - half[stage.in_net])
            slews.append((times[1] - times[0]) * derate)
        return View("transistor level", transient.corner, transient.edge, delays, slews, first=self.first)

    # traversal

    def traversal_sets(self, corner, edge, number, variants, library, transient, reference, previous,
                       loads=None):
        """The point set of one stage: a point a variant (key: corner with its thresholds and Vshape).

        The first stage is driven by the transistor-level chain's own input edge; each later stage by the step
        response whose slew between the variant's extraction points is the previous stage's traversed slew.
        """
        stage = self.stages[number - 1]
        edges = self.edges(edge)
        in_edge, out_edge = edges[stage.in_net], edges[stage.out_net]
        load = (loads or self.lumped(library, edge))[stage.out_net]
        points = []
        for key, variant in variants.items():
            if number == 1:
                slew, drivers = transient.slew, transient.drivers
            else:
                slew = previous[key]
                drivers = simulation.driver_waveforms(variant, [slew])
            times, _ = drivers[in_edge].pwl(slew)
            stop = times[-1] + STAGE_WINDOW * (abs(reference.delays[number - 1]) + reference.slews[number - 1])
            point = simulation.make_point(key, variant, drivers, in_edge, out_edge, slew, load, stop,
                                          state=dict(stage.ties))
            # a transient without the stage's waveforms leaves the edge to the check after the run
            if stage.in_net in transient.volts and stage.out_net in transient.volts:
                point.predicted = predicted_edge(transient, stage, point)
            points.append(point)
        arc = arcs.Arc(stage.in_pin, stage.out_pin, stage.sense, [stage.ties])
        return simulation.PointSet(f"trav{self.label}-{corner.name}-{edge}-s{number}", "chain", self.cells[stage.cell], corner,
                                   arc, dict(stage.ties), points)

    def traverse(self, runner, config, jobs):
        """Traverses several (corner, edge, variants, library, transient, reference) at once, stage by stage.

        Returns {(corner name, edge): {variant key: View}}.
        """
        return traverse_all(runner, config, [(self, jobs)])[0]


def traverse_all(runner, config, work):
    """Chain.traverse of several chains, [(chain, jobs)], whose stages of one number run in one batch.

    Returns one {(corner name, edge): {variant key: View}} a chain, in the order of work.
    """
    previous = [{(job[0].name, job[1]): {} for job in jobs} for _, jobs in work]
    delays = [{(job[0].name, job[1]): {key: [] for key in job[2]} for job in jobs} for _, jobs in work]
    slews = [{(job[0].name, job[1]): {key: [] for key in job[2]} for job in jobs} for _, jobs in work]
    for number in range(1, max(len(chain.stages) for chain, _ in work) + 1):
        sets = {}
        for index, (chain, jobs) in enumerate(work):
            if number > len(chain.stages):
                continue
            for corner, edge, variants, library, transient, reference in jobs:
                point_set = chain.traversal_sets(corner, edge, number, variants, library, transient, reference,
                                                 previous[index][(corner.name, edge)])
                # one chain can come twice (once a start), and its jobs must not share a folder
                if len(work) > 1:
                    point_set.name += f"-w{index}"
                sets[(index, corner.name, edge)] = point_set
        simulation.run_sets(runner, work[0][0].kit, config, list(sets.values()))
        for (index, name, edge), point_set in sets.items():
            if point_set.failed:
                raise ChainError(f"traversal at {name}, {edge} input, stage {number}: {point_set.failed}")
            corner = point_set.corner
            for key, point in point_set.points.items():
                delay, slew = measure.timing(point_set.results[key], point, corner.derate, f"{point_set.name} {key}")
                delays[index][(name, edge)][key].append(delay)
                slews[index][(name, edge)][key].append(slew)
                previous[index][(name, edge)][key] = slew
    return [{(name, edge): {key: View("traversal", name, edge, found[(name, edge)][key], slews[index][(name, edge)][key],
                                      first=work[index][0].first)
                            for key in found[(name, edge)]} for (name, edge) in found}
            for index, found in enumerate(delays)]


def predicted_edge(transient, stage, point):
    """(earliest, latest, narrowest width) of a traversal point's output crossings: the transistor-level stage's
    output crossings at the point's thresholds, shifted by the difference of the two input crossings."""
    vdd = transient.vdd
    in_edge, out_edge = transient.edges[stage.in_net], transient.edges[stage.out_net]
    shares = [made(out_edge, pct) for pct in (point.output_pct, point.first_pct, point.second_pct)]
    crossings = shape.edge_crossings(transient.times, transient.volts[stage.out_net], vdd, out_edge, shares)
    started = shape.edge_crossings(transient.times, transient.volts[stage.in_net], vdd, in_edge,
                                   [made(in_edge, point.input_pct)])[0]
    shift = simulation.input_crossing(point) - started
    width = float(crossings.max() - crossings.min())
    return float(crossings.min() + shift), float(crossings.max() + shift), PREDICTED_WIDTH_SHARE * width


def crossing(transient, net, vdd, share):
    return float(shape.edge_crossings(transient.times, transient.volts[net], vdd, transient.edges[net], [share])[0])


def read_transient(path, nets, corner, edge, slew, stop):
    """The waveforms that the chain deck wrote with wrdata: one time column, then one column a net."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"the chain transient wrote no data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ChainError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [f"v({decks.node(net)})" for net in nets]
    if header != wanted:
        raise ChainError(f"{path}: columns {header} are not {wanted}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ChainError(f"{path}: a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(wanted) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ChainError(f"{path}: garbled data of shape {data.shape}")
    times = data[:, 0]
    keep = np.concatenate([[True], np.diff(times) > 0])
    return Transient(corner=corner.name, edge=edge, vdd=corner.vdd, slew=slew, times=times[keep],
                     volts={net: data[keep, column + 1] for column, net in enumerate(nets)}, edges={}, stop=stop)


def variant(corner, edge, pair, vshape):
    """The corner with one edge's extraction points and Vshape replaced."""
    return dataclasses.replace(corner, thresholds={**corner.thresholds, edge: tuple(pair)},
                               vshape={**corner.vshape, edge: vshape})


def errors(view, reference):
    """(path error, per-stage delay errors), signed percent against the reference view; the path runs from the
    reference's first counted stage."""
    path = shape.path_error(view.delays[reference.first:], reference.delays[reference.first:])
    stages = shape.stage_errors(view.delays, reference.delays)
    return path, stages


# the study: three views at every corner, the fit, and the sweep at the sweep corners

@dataclass
class Study:
    run: str
    chain: Chain
    transients: dict = field(default_factory=dict)   # (tag, corner, edge): Transient
    views: dict = field(default_factory=dict)        # (corner, edge): {view name: View}
    fits: dict = field(default_factory=dict)         # (corner, edge): VshapeFit at the committed pair
    sweeps: dict = field(default_factory=dict)       # (tag, corner, edge): {pair: row}
    choices: dict = field(default_factory=dict)      # (tag, corner, edge): pair
    problems: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    fanout_left_out: list = field(default_factory=list)   # (case, corner, reason) the sweep could not score
    paths: list = field(default_factory=list)         # Chain of every [[path]] design
    path_views: dict = field(default_factory=dict)    # (path name, corner, edge): {view name: View}


def start_key(name, edge):
    """The open-items key of a sweep whose two starts choose different pairs."""
    return f"sweep:{name}/{edge}/second_start"


def problem_key(problem):
    """start_key of a problem that says the two starts chose different pairs, else None."""
    match = re.fullmatch(r"(\S+) (rise|fall): the sweep chose .* from the committed start and .* from the second "
                         r"starting pair .*", problem)
    return start_key(*match.groups()) if match else None


def held_problems(problems, rows):
    """(failing problems, [(key, problem)] held by an open item, stale keys): a problem that the two starts
    disagree may stand in signoff/pending under its start_key; a sweep row that no problem needs is stale."""
    listed = {key for key, _ in rows}
    failing, held = [], []
    for problem in problems:
        key = problem_key(problem)
        if key is not None and key in listed:
            held.append((key, problem))
        else:
            failing.append(problem)
    needed = {key for key, _ in held}
    stale = sorted(key for key in listed if key.startswith("sweep:") and key not in needed)
    return failing, held, stale


def committed_problems(choices, fits, corners, second_start):
    """What the sweep and the fit say against the configuration: a pair chosen from either start that is not the
    committed one, and a Vshape fitted at the committed pair more than VSHAPE_AGREEMENT_SHARE from the committed."""
    problems = []
    for (tag, name, edge), pair in sorted(choices.items()):
        if tag:
            first = choices.get(("", name, edge))
            if pair != first:
                problems.append(f"{name} {edge}: the sweep chose {first} from the committed start and {pair} from "
                                f"the second starting pair {second_start[edge]}")
            continue
        committed = tuple(map(float, corners[name].thresholds[edge]))
        if tuple(map(float, pair)) != committed:
            problems.append(f"{name} {edge}: the sweep chose {pair}, not the committed {committed}")
    for (name, edge), fit in sorted(fits.items()):
        committed = corners[name].vshape[edge]
        if abs(fit.vshape - committed) > limits.VSHAPE_AGREEMENT_SHARE * committed:
            problems.append(f"{name} {edge}: Vshape fits {fit.vshape * 1e3:.2f} mV at the committed pair, against "
                            f"{committed * 1e3:.2f} mV committed")
    return problems


def output_waveforms(transients, tag, corner, edge, nets):
    """(times, volts) of every gate output on the path that makes an edge, from both input edges' transients."""
    found = []
    for input_edge in waveform.EDGES:
        transient = transients[(tag, corner, input_edge)]
        found += [(transient.times, transient.volts[net]) for net in nets[1:] if transient.edges[net] == edge]
    return found


def sweep_fits(waveforms, edge, vdd, step):
    """{pair: VshapeFit or None} over the pair grid; None where the least residual lies at a bound of Vshape.

    Late pairs of a falling edge lie in its exponential tail, where every large Vshape gives the same shape, so
    their fit runs to the upper bound; such a pair has no Vshape of its own and is left out of the choice.
    """
    found = {}
    for pair in shape.pair_grid(step):
        try:
            found[pair] = shape.fit_vshape(waveforms, edge, vdd, *pair)
        except shape.BoundError:
            found[pair] = None
    return found


def sweep_variants(corner, edge, fits):
    return {pair_key(pair): variant(corner, edge, pair, fit.vshape) for pair, fit in fits.items() if fit is not None}


def pair_key(pair):
    return f"p{pair[0]:g}_{pair[1]:g}"


def stage_window(timed, slew, drivers, edge):
    times, _ = drivers[edge].pwl(slew)
    return times[-1] + CHAIN_WINDOW * timed.delay


def timed_paths(chain, libraries, corners, folder):
    """{(corner, edge): TimedPath} of a chain's design in OpenSTA with a SPEF of its wires; it also sizes the
    transistor-level window."""
    from . import timedpath

    top = chain.design.name
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / f"{top}.spef"
    timedpath.write_spef(chain.design, chain.wire, spef, design_name=top)
    return {(name, edge): timedpath.timed_path(libraries[name], chain.root / chain.spec.netlist, spef,
                                               chain.spec.slew[name], edge, folder / f"{name}-{edge}", top=top)
            for name in corners for edge in waveform.EDGES}


def timed_view(result, name, edge, first=0):
    return View("timed path", name, edge, [stage.delay for stage in result.stages],
                [stage.slew for stage in result.stages], first=first)


def transistor_tasks(chain, corners, timed, tag=""):
    """Tasks of Chain.run_transistor_level: each corner (a start's variant) driven by its own driver waveform."""
    tasks = []
    for corner in corners:
        slew = chain.spec.slew[corner.name]
        drivers = simulation.driver_waveforms(corner, [slew])
        for edge in waveform.EDGES:
            tasks.append((tag, corner, edge, slew, stage_window(timed[(corner.name, edge)], slew, drivers, edge),
                          drivers))
    return tasks


class PathScores:
    """The [[path]] designs as the sweep scores them, at transistor level once per start.

    A path holds stages of both input edges, so a pair of one edge is scored by the worse of the path's two input
    edges, traversed with that pair and its Vshape on that edge and the committed ones on the other.
    """

    def __init__(self, config, runner, chains, starts, transients, libraries):
        self.config, self.runner, self.chains, self.starts = config, runner, chains, starts
        self.transients = transients            # (path name, tag, corner, input edge): Transient
        self.library = {name: read_library(libraries[name]) for _, name in starts}

    def scores(self, fits, wanted):
        """{(tag, corner, edge): {pair: worst path error %}} of the wanted pairs, as fanout.SweepPaths gives."""
        from .fanout import worst

        committed = {corner.name: corner for corner in self.config.corners}
        work, owners, keys = [], [], {}
        for tag, name in sorted(self.starts):
            start = self.starts[(tag, name)]
            variants = {}
            for edge in waveform.EDGES:
                for pair in wanted.get((tag, name, edge), ()):
                    key = f"{edge}:{pair_key(pair)}"
                    keys[key] = (edge, pair)
                    variants[key] = variant(committed[name], edge, pair, fits[(tag, name, edge)][pair].vshape)
            if not variants:
                continue
            for chain in self.chains:
                jobs = []
                for input_edge in waveform.EDGES:
                    transient = self.transients[(chain.spec.name, tag, name, input_edge)]
                    reference = chain.transistor_view(transient, start.thresholds, start.derate)
                    jobs.append((start, input_edge, variants, self.library[name], transient, reference))
                work.append((chain, jobs))
                owners.append(tag)
        found = {}
        for tag, (chain, jobs), views_of in zip(owners, work, traverse_all(self.runner, self.config, work)
                                                 if work else []):
            for (name, input_edge), views in views_of.items():
                reference = next(job[5] for job in jobs if (job[0].name, job[1]) == (name, input_edge))
                for key, view in views.items():
                    edge, pair = keys[key]
                    scores = found.setdefault((tag, name, edge), {})
                    error, _ = errors(view, reference)
                    scores[pair] = worst([scores[pair], error]) if pair in scores else error
        return found


class Scorers:
    """Several scorers of the sweep's pairs as one: a pair's score is the worst that any of them gives it."""

    def __init__(self, scorers):
        self.scorers = scorers

    def scores(self, fits, wanted):
        from .fanout import worst

        found = {}
        for scorer in self.scorers:
            for key, pairs in scorer.scores(fits, wanted).items():
                mine = found.setdefault(key, {})
                for pair, error in pairs.items():
                    mine[pair] = worst([mine[pair], error]) if pair in mine else error
        return found


def run_transistor_levels(runner, gmin, work):
    """Chain.run_transistor_level of several chains, [(chain, tasks)], in one batch; one result a chain."""
    found = [{} for _ in work]
    pending = {(index, tag, corner.name, edge): [corner, edge, slew, stop, drivers]
               for index, (_, tasks) in enumerate(work) for tag, corner, edge, slew, stop, drivers in tasks}
    for attempt in range(limits.WINDOW_DOUBLINGS + 1):
        jobs = []
        for key, (corner, edge, slew, stop, drivers) in pending.items():
            chain = work[key[0]][0]
            tag = f"-{key[1]}" if key[1] else ""
            deck = chain.transistor_deck(corner, gmin, edge, slew, stop, drivers=drivers)
            jobs.append((key, Job(f"chain{chain.label}{tag}-{corner.name}-{edge}.try{attempt}", "chain", "chain",
                                  corner.name, deck, ["chain"])))
        runner.run([job for _, job in jobs])
        for key, job in jobs:
            chain = work[key[0]][0]
            corner, edge, slew, stop, _ = pending[key]
            if job.status != "done":
                raise ChainError(f"{job.name}: {'; '.join(job.errors[:2])}")
            folder = runner.folder / (job.name + (".retry" if job.retried else ""))
            transient = read_transient(folder / "chain.dat", chain.nets, corner, edge, slew, stop)
            transient.edges, transient.doublings, transient.job = chain.edges(edge), attempt, job.name
            transient.drivers = pending[key][4] or simulation.driver_waveforms(corner, [slew])
            if chain.complete(transient):
                found[key[0]][key[1:]] = transient
                del pending[key]
            else:
                pending[key][3] = 2 * stop
        if not pending:
            return found
    raise ChainError(f"chain: nets never made {LAST_SHARE:.0%} of their swing in {sorted(pending)} after "
                     f"{limits.WINDOW_DOUBLINGS} doublings of the window")


def path_problems(path_views):
    """A [[path]] design whose traversal or timed path misses the path bound at a corner and input edge."""
    problems = []
    for (path, name, edge), views in sorted(path_views.items()):
        for view in ("traversal", "timed path"):
            error, _ = errors(views[view], views["transistor level"])
            if abs(error) > limits.PATH_BOUND_PCT:
                problems.append(f"path {path} at {name}, {edge} input: the {view} is {error:+.2f}% off the "
                                f"transistor level, over the path bound of {limits.PATH_BOUND_PCT:g}%")
    return problems


def path_chains(kit, specs, root):
    return [Chain(kit, spec, root, label=f"-{spec.name}") for spec in specs]


def committed_path_work(paths, transients, corners, library):
    """(references, traversal work) of the [[path]] designs at the committed pairs of every corner; transients is
    {(path name, tag, corner, edge): Transient}."""
    references, work = {}, []
    for path in paths:
        jobs = []
        for name, corner in corners.items():
            for edge in waveform.EDGES:
                transient = transients[(path.spec.name, "", name, edge)]
                reference = path.transistor_view(transient, corner.thresholds, corner.derate)
                references[(path.spec.name, name, edge)] = reference
                jobs.append((corner, edge, {"committed": corner}, library[name], transient, reference))
        work.append((path, jobs))
    return references, work


def path_views(paths, traversed, references, timed):
    """{(path name, corner, edge): {view name: View}} from each path's traversal, in the order of paths."""
    views = {}
    for path, found in zip(paths, traversed):
        for (name, edge), variants in found.items():
            views[(path.spec.name, name, edge)] = {
                "transistor level": references[(path.spec.name, name, edge)], "traversal": variants["committed"],
                "timed path": timed_view(timed[path.spec.name][(name, edge)], name, edge, path.first)}
    return views


def run_paths(config, kit, runner, root, libraries, specs):
    """{(path name, corner, edge): {view name: View}} of some [[path]] designs at every corner of the configuration:
    transistor level, traversal and timed path, as the chain's."""
    corners = {corner.name: corner for corner in config.corners}
    paths = path_chains(kit, specs, root)
    timed = {path.spec.name: timed_paths(path, libraries, corners, runner.folder / "sta" / path.spec.name)
             for path in paths}
    found = run_transistor_levels(runner, config.gmin, [
        (path, transistor_tasks(path, corners.values(), timed[path.spec.name])) for path in paths])
    transients = {(path.spec.name, *key): transient for path, results in zip(paths, found)
                  for key, transient in results.items()}
    library = {name: read_library(libraries[name]) for name in corners}
    references, work = committed_path_work(paths, transients, corners, library)
    return paths, path_views(paths, traverse_all(runner, config, work), references, timed)


def run_study(config, kit, runner, root, libraries, sweep=True):
    """Every view of the chain and of every [[path]] at every corner of the configuration; with sweep, the fit and
    sweep at the sweep corners."""
    spec = config.chain
    chain = Chain(kit, spec, root)
    paths = path_chains(kit, config.paths, root)
    study = Study(run=runner.run_id, chain=chain, paths=paths)
    corners = {corner.name: corner for corner in config.corners}
    library = {name: read_library(libraries[name]) for name in corners}

    # timed paths, which also size the transistor-level windows
    timed = timed_paths(chain, libraries, corners, runner.folder / "sta")
    path_timed = {path.spec.name: timed_paths(path, libraries, corners, runner.folder / "sta" / path.spec.name)
                  for path in paths}

    # transistor level from the committed driver waveform
    found = run_transistor_levels(runner, config.gmin, [(chain, transistor_tasks(chain, corners.values(), timed))] +
                                  [(path, transistor_tasks(path, corners.values(), path_timed[path.spec.name]))
                                   for path in paths])
    study.transients.update(found[0])
    path_transients = {(path.spec.name, *key): transient for path, results in zip(paths, found[1:])
                       for key, transient in results.items()}

    # fit at the committed pair, every corner
    for name, corner in corners.items():
        for edge in waveform.EDGES:
            study.fits[(name, edge)] = shape.fit_vshape(
                output_waveforms(study.transients, "", name, edge, chain.nets), edge, corner.vdd,
                *corner.thresholds[edge])

    # second start: the transistor-level chain and paths again, driven from another pair and its own Vshape
    sweep_corners = [name for name in spec.sweep_corners if name in corners] if sweep else []
    starts = {("", name): corners[name] for name in sweep_corners}
    tags = [""]
    if sweep_corners:
        tags.append("start2")
        for name in sweep_corners:
            corner = corners[name]
            start = corner
            for edge in waveform.EDGES:
                pair = spec.second_start[edge]
                fit = shape.fit_vshape(output_waveforms(study.transients, "", name, edge, chain.nets), edge,
                                       corner.vdd, *pair)
                start = variant(start, edge, pair, fit.vshape)
            starts[("start2", name)] = start
        second = [starts[("start2", name)] for name in sweep_corners]
        found = run_transistor_levels(runner, config.gmin, [(chain, transistor_tasks(chain, second, timed, "start2"))] +
                                      [(path, transistor_tasks(path, second, path_timed[path.spec.name], "start2"))
                                       for path in paths])
        study.transients.update(found[0])
        path_transients.update({(path.spec.name, *key): transient for path, results in zip(paths, found[1:])
                                for key, transient in results.items()})

    # reference views and traversal jobs
    references, jobs, fits = {}, [], {}
    for tag in tags:
        for name in (corners if tag == "" else sweep_corners):
            corner = corners[name]
            for edge in waveform.EDGES:
                transient = study.transients[(tag, name, edge)]
                reference = chain.transistor_view(transient, corner.thresholds, corner.derate)
                references[(tag, name, edge)] = reference
                variants = {"committed": corner} if tag == "" else {}
                if name in sweep_corners:
                    waveforms = output_waveforms(study.transients, tag, name, edge, chain.nets)
                    fits[(tag, name, edge)] = sweep_fits(waveforms, edge, corner.vdd, spec.sweep_step_pct)
                    variants.update(sweep_variants(corner, edge, fits[(tag, name, edge)]))
                jobs.append((tag, corner, edge, variants, library[name], transient, reference))

    # the paths' committed traversal at every corner
    path_references, path_work = committed_path_work(paths, path_transients, corners, library)

    # both starts and the paths in one batch a stage, each in folders of its own
    traversed = {}
    work = [(chain, [job[1:] for job in jobs if job[0] == tag]) for tag in tags] + path_work
    results = traverse_all(runner, config, work)
    for tag, found in zip(tags, results):
        for key, views in found.items():
            traversed[(tag, *key)] = views

    # views and errors
    for name in corners:
        for edge in waveform.EDGES:
            study.views[(name, edge)] = {"transistor level": references[("", name, edge)],
                                         "traversal": traversed[("", name, edge)]["committed"],
                                         "timed path": timed_view(timed[(name, edge)], name, edge)}
    study.path_views = path_views(paths, results[len(tags):], path_references, path_timed)

    # the fanout sample's two-stage paths and the [[path]] designs, traversed with the pairs that the choice needs
    other_scores = {}
    scorers = []
    if sweep_corners and config.fanout is not None:
        from . import fanout
        sample = fanout.SweepPaths(config, kit, runner, libraries, starts)
        study.fanout_left_out = sorted(set(sample.skipped))
        scorers.append(sample)
    if sweep_corners and paths:
        scorers.append(PathScores(config, runner, paths, starts, path_transients, libraries))
    if scorers:
        from . import fanout
        chain_scores = {}
        for tag in tags:
            for name in sweep_corners:
                for edge in waveform.EDGES:
                    reference = references[(tag, name, edge)]
                    scores = chain_scores.setdefault((tag, name, edge), {})
                    for pair, fit in fits[(tag, name, edge)].items():
                        if fit is not None:
                            path, stages = errors(traversed[(tag, name, edge)][pair_key(pair)], reference)
                            scores[pair] = (path, shape.spread(stages))
        other_scores = fanout.sweep_scores(Scorers(scorers), fits, chain_scores)

    # the sweep: every pair with its own Vshape, scored against its own transistor-level chain, the fanout sample's
    # paths and the [[path]] designs; a pair's path score is the largest in size of the chain's and the others'
    for tag in tags:
        for name in sweep_corners:
            for edge in waveform.EDGES:
                reference = references[(tag, name, edge)]
                rows, scores = {}, {}
                for pair, fit in fits[(tag, name, edge)].items():
                    if fit is None:
                        rows[pair] = {"fit": None, "vshape": None, "rms": None, "path_pct": None, "stages_pct": None,
                                      "spread_pct": None, "others_pct": None, "score_pct": None}
                        continue
                    view = traversed[(tag, name, edge)][pair_key(pair)]
                    path, stages = errors(view, reference)
                    others = other_scores.get((tag, name, edge), {}).get(pair)
                    score = path if others is None else max(path, others, key=abs)
                    rows[pair] = {"fit": fit, "vshape": fit.vshape, "rms": fit.rms, "path_pct": path,
                                  "stages_pct": list(map(float, stages)), "spread_pct": shape.spread(stages),
                                  "others_pct": others, "score_pct": score}
                    scores[pair] = (score, rows[pair]["spread_pct"])
                study.sweeps[(tag, name, edge)] = rows
                study.choices[(tag, name, edge)] = shape.choose_pair(scores, keep=corners[name].thresholds[edge])

    # the committed pair and Vshape must be what the sweep and the fit give, and every path must hold its bound
    study.problems += committed_problems(study.choices, study.fits, corners, spec.second_start)
    study.problems += path_problems(study.path_views)
    jobs = [{"name": job.name, "kind": job.kind, "points": len(job.points), "seconds": job.seconds}
            for job in runner.done]
    study.counts = {part: runs for part, (runs, _) in report.chain_parts({"run": runner.run_id, "jobs": jobs}).items()}
    return study


# reports

def _us(seconds, corner):
    """A time in the unit that reads best at the corner."""
    return f"{seconds * 1e6:.3f} us" if corner.vdd < 1 else f"{seconds * 1e12:.2f} ps"


def _path_table(chain, views_of, corners):
    """The path delay table and a stage table a corner and input edge of one design's views."""
    lines = ["| corner | input edge | first slew | transistor level | traversal | error | timed path | error | "
             "worst stage error, traversal | worst stage error, timed path |", "|---|---|---|---|---|---|---|---|---|---|"]
    for (name, edge), views in views_of.items():
        corner = corners[name]
        reference = views["transistor level"]
        row = [name, edge, _us(chain.spec.slew[name], corner), _us(reference.path, corner)]
        worst = []
        for view in ("traversal", "timed path"):
            path, stages = errors(views[view], reference)
            row += [_us(views[view].path, corner), f"{path:+.2f}%"]
            worst.append(f"{max(stages[reference.first:], key=abs):+.2f}%")
        lines.append("| " + " | ".join(row + worst) + " |")
    for (name, edge), views in views_of.items():
        corner = corners[name]
        reference = views["transistor level"]
        lines += ["", f"### {name}, {edge} input", "",
                  "| stage | cell | transistor level delay, slew | traversal delay, slew | error | "
                  "timed path delay, slew | error |", "|---|---|---|---|---|---|---|"]
        trav = shape.stage_errors(views["traversal"].delays, reference.delays)
        sta = shape.stage_errors(views["timed path"].delays, reference.delays)
        for number, stage in enumerate(chain.stages):
            label = f"{stage.instance} ({stage.in_pin} to {stage.out_pin})"
            cells = [label if number >= reference.first else f"{label}, before the start",
                     stage.cell.removeprefix("sky130_fd_sc_hd__")]
            for view, error in (("transistor level", None), ("traversal", trav), ("timed path", sta)):
                data = views[view]
                cells.append(f"{_us(data.delays[number], corner)}, {_us(data.slews[number], corner)}")
                if error is not None:
                    cells.append(f"{error[number]:+.2f}%")
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def _wire_table(chain):
    lines = ["| net | fanout pins | wire length (um) | wire capacitance (fF) |", "|---|---|---|---|"]
    for net in chain.design.nets():
        pins = ", ".join(f"{instance.name}.{pin}" for instance, pin in chain.design.loads(net))
        lines.append(f"| {net} | {pins} | {chain.spec.length_um[net]:g} | {chain.wire[net] * 1e15:.4f} |")
    return lines


def views_markdown(study, corners, sources):
    chain = study.chain
    lines = [f"# The five-stage chain in three views (run {study.run})", "",
             "Generated by `brinkliberty chain`. The transistor-level chain is one ngspice transient of "
             f"`{chain.spec.netlist}` with its side loads and wire capacitors; the traversal runs one stage at a "
             "time into one lumped capacitor; the timed path is OpenSTA with our library and a SPEF of the same "
             "wires. Errors are signed, against the transistor level.", "",
             "Files read: " + ", ".join(f"`{source}`" for source in sources) + ".", ""]
    lines += _wire_table(chain)
    lines += ["", f"Wire: {chain.layer.name} at {chain.layer.width_um:g} um, "
              f"{chain.layer.capacitance_per_um() * 1e18:.2f} aF/um from the technology LEF.", "",
              "## Path delay", ""]
    lines += [line.replace("### ", "## ") for line in _path_table(chain, study.views, corners)]
    lines += ["", "## Vshape at the committed extraction points", "",
              "| corner | edge | extraction points (%) | fitted Vshape (mV) | residual (share of vdd) | "
              "committed (mV) | the reference's (mV) |", "|---|---|---|---|---|---|---|"]
    for (name, edge), fit in study.fits.items():
        corner = corners[name]
        lines.append(f"| {name} | {edge} | {fit.lower_pct:g} to {fit.upper_pct:g} | {fit.vshape * 1e3:.2f} | "
                     f"{fit.rms:.4f} | {corner.vshape[edge] * 1e3:.2f} | {REFERENCE_VSHAPE[edge] * 1e3:g} |")
    lines += ["", f"Runs: {study.counts.get('chain_runs', 0)} transistor-level chains and paths and "
              f"{study.counts.get('chain_points', 0)} traversal stage points.", ""]
    if study.fanout_left_out:
        lines += ["## Fanout paths the sweep could not score", ""]
        lines += [f"- {case} at {corner}: {reason}" for case, corner, reason in study.fanout_left_out] + [""]
    if study.problems:
        lines += ["## Problems", ""] + [f"- {problem}" for problem in study.problems] + [""]
    return "\n".join(lines)


def paths_markdown(run, chains, path_views, corners, sources):
    """The [[path]] designs in the chain's three views."""
    lines = [f"# Whole paths in three views (run {run})", "",
             "Generated by `brinkliberty chain`. Each design is simulated whole in one ngspice transient, side loads "
             "and wire capacitors included, and timed in OpenSTA with our library and a SPEF of the same wires; "
             "the traversal runs one stage at a time into one lumped capacitor. The path runs from its start net to "
             "port out, and the stages before the start only give it a real edge. Errors are signed, against the "
             "transistor level.", "",
             "Files read: " + ", ".join(f"`{source}`" for source in sources) + "."]
    for chain in chains:
        views_of = {(name, edge): views for (path, name, edge), views in path_views.items() if path == chain.spec.name}
        lines += ["", f"## {chain.spec.name}", "", f"`{chain.spec.netlist}`, timed from net {chain.nets[chain.first]} "
                  f"to port {chain.nets[-1]}.", ""]
        lines += _wire_table(chain) + [""] + _path_table(chain, views_of, corners)
    return "\n".join(lines) + "\n"


# the reference's starting values, for the reports
REFERENCE_VSHAPE = {"fall": 0.026, "rise": 0.054}


def sweep_table(study):
    """{(corner, edge): {pair: (fit, path %, spread %)}} of the committed start, for shape.sweep_markdown."""
    return {(name, edge): {pair: (row["fit"], row.get("score_pct", row["path_pct"]), row["spread_pct"])
                           for pair, row in rows.items()}
            for (tag, name, edge), rows in study.sweeps.items() if tag == ""}


def path_summary(path_views):
    """[{path, corner, edge, view, ...}] of the [[path]] designs' views, as JSON-ready data."""
    found = []
    for (path, name, edge), views in path_views.items():
        reference = views["transistor level"]
        for view_name, view in views.items():
            entry = {"path": path, "corner": name, "edge": edge, "view": view_name, "first": view.first,
                     "path_s": view.path, "delays_s": list(map(float, view.delays)),
                     "slews_s": list(map(float, view.slews))}
            if view_name != "transistor level":
                path_error, stages = errors(view, reference)
                entry.update(path_pct=path_error, stages_pct=list(map(float, stages)))
            found.append(entry)
    return found


def summary(study, corners):
    """Figures of the study as JSON-ready data, for the accuracy report and the closing checks."""
    data = {"run": study.run, "views": [], "paths": [], "fits": [], "choices": [], "problems": study.problems,
            "fanout_left_out": [list(row) for row in study.fanout_left_out],
            "counts": study.counts}
    for (name, edge), views in study.views.items():
        reference = views["transistor level"]
        for view_name, view in views.items():
            entry = {"corner": name, "edge": edge, "view": view_name, "path_s": view.path,
                     "delays_s": list(map(float, view.delays)), "slews_s": list(map(float, view.slews))}
            if view_name != "transistor level":
                path, stages = errors(view, reference)
                entry.update(path_pct=path, stages_pct=list(map(float, stages)))
            data["views"].append(entry)
    data["paths"] = path_summary(study.path_views)
    for (name, edge), fit in study.fits.items():
        data["fits"].append({"corner": name, "edge": edge, "pair": [fit.lower_pct, fit.upper_pct],
                             "vshape_v": fit.vshape, "rms": fit.rms, "committed_v": corners[name].vshape[edge]})
    for (tag, name, edge), pair in study.choices.items():
        data["choices"].append({"start": tag or "committed", "corner": name, "edge": edge, "pair": list(pair),
                                "vshape_v": study.sweeps[(tag, name, edge)][pair]["vshape"]})
    data["sweeps"] = [{"start": tag or "committed", "corner": name, "edge": edge, "pair": list(pair),
                       **{key: value for key, value in row.items() if key != "fit"}}
                      for (tag, name, edge), rows in study.sweeps.items() for pair, row in rows.items()]
    return data
