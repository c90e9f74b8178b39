"""Constraints of a latch: setup and hold of its data on the enable's falling edge, and the enable's least high
pulse, each found by bisection on transients that drive both inputs with the library's driver waveform.

Every search first runs its two bracket offsets (one must pass and the other fail), then halves the bracket
until it is as narrow as a fixed count of halvings makes the wide bracket; the tabled value is the passing end.
A search at a point where the table already reads a value starts from a narrow bracket about that reading. All
searches of a corner step together, so each step is one batch of ngspice jobs.

A table starts on the kit's 3 by 3 (or 3) shape and gains index points where runs at the centre of an
interval, at the table's reading plus and less half its bound, show that the reading misses by more.
"""
from dataclasses import dataclass, field

import numpy as np

from . import arcs, decks, limits, measure, simulation
from .waveform import _round
from .jobs import Job

# offsets are in seconds; the passing end of the bracket after the last step is the tabled value
RESULT_NAMES = ("t_data", "t_enable", "t_output", "v_end", "v_high", "v_low")


class SearchError(Exception):
    pass


class Bisection:
    """The least passing offset between a failing low end and a passing high end, found by halving the bracket
    until it is no wider than the wide bracket (low, high) over 2 ** steps.

    Given a prediction, the search starts from a bracket of half_width (at least 0.75 of that resolution) about
    it, inside the wide one. An end that decides the wrong way moves the bracket outwards on its side at twice
    its width, up to the wide bracket's end. An anchored search about a prediction first runs the wide bracket's
    high end alone, which must pass, for the reference delay.
    """

    def __init__(self, low, high, steps=limits.CONSTRAINT_STEPS, prediction=None, half_width=None, anchored=False):
        if not low < high:
            raise SearchError(f"bracket ({low:.4g}, {high:.4g}) does not rise")
        if steps < 1:
            raise SearchError("a bisection needs at least one step")
        self.floor, self.ceiling, self.steps = float(low), float(high), steps
        self.resolution = (self.ceiling - self.floor) / 2 ** steps
        self.low, self.high, self.anchoring = self.floor, self.ceiling, False
        if prediction is not None:
            for number in (prediction, half_width):
                if number is None or isinstance(number, bool) or not np.isfinite(number):
                    raise SearchError(f"no narrow bracket about {prediction!r} of half width {half_width!r}")
            if half_width <= 0:
                raise SearchError(f"a narrow bracket of half width {half_width:.4g} s")
            # a bracket a power of two resolutions wide can need one halving more for rounding
            half = max(float(half_width), 0.75 * self.resolution)
            centre = min(max(float(prediction), self.floor), self.ceiling)
            self.low, self.high = max(centre - half, self.floor), min(centre + half, self.ceiling)
            self.anchoring = anchored
        self.open = [self.low, self.high]       # ends not run yet
        self.done, self.grown, self.bracketed, self.failed = 0, 0, False, None

    @property
    def finished(self):
        # steps halvings bring any bracket inside the wide one to the resolution
        if self.failed is not None:
            return True
        return self.bracketed and (self.done >= self.steps or self.high - self.low <= self.resolution)

    def wanted(self):
        """Offsets to run next: the wide high end of an anchored search, then the ends, then the middle."""
        if self.finished:
            return []
        if self.anchoring:
            return [self.ceiling]
        if not self.bracketed:
            return list(self.open)
        return [(self.low + self.high) / 2]

    def record(self, passed):
        """passed is {offset: True, False or None}; None (an undecided run) fails the search."""
        for offset in self.wanted():
            if offset not in passed or passed[offset] is None:
                self.failed = f"the run at offset {offset:.6g} s gave no decision"
                return
        if self.anchoring:
            if not passed[self.ceiling]:
                self.failed = f"the high end {self.ceiling:.6g} s of the bracket fails"
            elif self.high >= self.ceiling:
                self.open = [self.low]
            self.anchoring = False
            return
        if not self.bracketed:
            self._bracket(passed)
            return
        middle = (self.low + self.high) / 2
        if passed[middle]:
            self.high = middle
        else:
            self.low = middle
        self.done += 1

    def _bracket(self, passed):
        # an end run in an earlier step has decided its side already
        low_passes = passed[self.low] if self.low in self.open else False
        high_passes = passed[self.high] if self.high in self.open else True
        width = self.high - self.low
        if low_passes and not high_passes:
            self.failed = f"the low end {self.low:.6g} s passes and the high end {self.high:.6g} s fails"
        elif low_passes and self.low <= self.floor:
            self.failed = f"the low end {self.low:.6g} s of the bracket passes already"
        elif low_passes:
            self.high, self.low = self.low, max(self.low - 2 * width, self.floor)
            self.open, self.grown = [self.low], self.grown + 1
        elif not high_passes and self.high >= self.ceiling:
            self.failed = f"the high end {self.high:.6g} s of the bracket fails"
        elif not high_passes:
            self.low, self.high = self.high, min(self.high + 2 * width, self.ceiling)
            self.open, self.grown = [self.high], self.grown + 1
        else:
            self.bracketed, self.open = True, []

    @property
    def value(self):
        if self.failed:
            raise SearchError(f"search failed: {self.failed}")
        if not self.finished:
            raise SearchError(f"search stopped at a bracket of {self.high - self.low:.4g} s, "
                              f"wider than its {self.resolution:.4g} s")
        return self.high


def worse(values):
    """The larger of the values (the worse of two stored levels' pulse widths); an empty or unset list raises."""
    values = list(values)
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise SearchError(f"no worst of {values}")
    return max(values)


# what a run says

def stored(result, level, vdd, where):
    """Whether the output ended within RAIL_SHARE of the level; raises on an unset measure."""
    if result.get("v_end") is None:
        raise SearchError(f"{where}: measure v_end is unset")
    return abs(result["v_end"] / vdd - level) <= limits.RAIL_SHARE


def held(result, level, vdd, where):
    """Whether the output stayed within RAIL_SHARE of its held level over the whole window."""
    for name in ("v_high", "v_low"):
        if result.get(name) is None:
            raise SearchError(f"{where}: measure {name} is unset")
    return max(abs(result["v_high"] / vdd - level), abs(result["v_low"] / vdd - level)) <= limits.RAIL_SHARE


def delay(result, start, where):
    """Output crossing less the named input crossing; None when the output never crossed."""
    if result.get(start) is None:
        raise SearchError(f"{where}: measure {start} is unset")
    if result.get("t_output") is None:
        return None
    return result["t_output"] - result[start]


def within_degrade(value, reference):
    return value is not None and value <= reference * (1 + limits.VIOLATION_DELAY_DEGRADE_PCT / 100)


# input waveforms

def edge_pwl(driver, edge, slew, half_at, vdd):
    """(times, volts) of one driver edge whose 50% crossing lies at half_at."""
    times, shares = driver.pwl(slew)
    start = half_at - float(np.interp(0.5, shares, times))
    return [start + t for t in times], [vdd * s if edge == "rise" else vdd * (1 - s) for s in shares]


def step_pwl(driver, edge, slew, half_at, vdd, stop):
    """A PWL text of a level that changes once, by one driver edge, and holds to stop."""
    times, volts = edge_pwl(driver, edge, slew, half_at, vdd)
    if times[0] <= 0:
        raise SearchError(f"an edge whose 50% lies at {half_at:.4g} s starts before time 0")
    # the level holds past the window's end: a PWL corner just before the printed end of the transient
    # left ngspice a step of 1e-23 s (timestep too small at 1.80 V)
    points = [(0.0, volts[0])] + list(zip(times, volts)) + [(2 * stop, volts[-1])]
    return decks.pwl_text(points)


def pulse_pwl(drivers, slew, rise_at, width, vdd, stop):
    """A high pulse: the rising and falling driver edges, the lower of the two where they overlap."""
    rise_times, rise_volts = edge_pwl(drivers["rise"], "rise", slew, rise_at, vdd)
    fall_times, fall_volts = edge_pwl(drivers["fall"], "fall", slew, rise_at + width, vdd)
    if rise_times[0] <= 0:
        raise SearchError(f"a pulse rising at {rise_at:.4g} s starts before time 0")
    times = sorted(set(rise_times) | set(t for t in fall_times if t > rise_times[0]))
    volts = np.minimum(np.interp(times, rise_times, rise_volts, left=0.0, right=vdd),
                       np.interp(times, fall_times, fall_volts, left=vdd, right=0.0))
    points = [(0.0, 0.0)] + list(zip(times, volts)) + [(2 * stop, 0.0)]
    return decks.pwl_text(points)


def edge_length(driver, slew):
    times, _ = driver.pwl(slew)
    return times[-1]


@dataclass
class Search:
    """One constraint entry: its kind, edges and slews, its bisection, and the reference delay it is judged by."""
    key: str
    kind: str                   # setup, hold or pulse
    data_edge: str              # setup and hold: the data's edge; pulse: "rise" for D = 1, "fall" for D = 0
    enable_slew: float
    data_slew: float
    load: float
    window: float               # time after the later edge's end for the output to settle
    bisection: Bisection
    reference: float = None
    runs: int = 0
    results: dict = field(default_factory=dict)   # offset: result

    @property
    def level(self):
        """The output level that a write stores (setup, pulse) or that a hold keeps."""
        if self.kind == "hold":
            return 0 if self.data_edge == "rise" else 1
        return 1 if self.data_edge == "rise" else 0


class Constraints:
    """Builds and runs the searches of one latch cell at one corner."""

    def __init__(self, kit, cell, corner, gmin, drivers, points_per_job=24):
        self.kit, self.cell, self.corner, self.gmin = kit, cell, corner, gmin
        self.drivers, self.points_per_job = drivers, points_per_job
        self.data, self.enable = cell.latch["data_in"], cell.latch["enable"]
        self.pin = cell.outputs[0]
        if cell.functions[self.pin] != arcs.STATE:
            raise SearchError(f"{cell.name}: constraints are built for an output that is the stored level")

    # runs

    def point(self, search, offset):
        """(deck block, stop) of one run of a search at an offset."""
        vdd, drivers = self.corner.vdd, self.drivers
        enable_length = edge_length(drivers["fall"], search.enable_slew)
        data_length = edge_length(drivers[search.data_edge], search.data_slew)
        lead = enable_length + data_length + abs(offset)
        key = f"{search.key}_{search.runs}"
        if search.kind == "pulse":
            rise_at = edge_length(drivers["rise"], search.enable_slew)
            stop = rise_at + max(offset, 0.0) + 2 * enable_length + search.window
            data_level = vdd * search.level
            data = decks.pwl_text([(0.0, data_level), (2 * stop, data_level)])
            enable = pulse_pwl(drivers, search.enable_slew, rise_at, offset, vdd, stop)
            edges = {"data_edge": "rise", "enable_edge": "rise", "out_edge": "rise" if search.level else "fall"}
        else:
            # the enable falls at `closing`; the data's 50% lies offset before it (setup) or after it (hold)
            closing = lead + data_length
            data_at = closing - offset if search.kind == "setup" else closing + offset
            stop = max(closing, data_at) + enable_length + data_length + search.window
            data = step_pwl(drivers[search.data_edge], search.data_edge, search.data_slew, data_at, vdd, stop)
            enable = step_pwl(drivers["fall"], "fall", search.enable_slew, closing, vdd, stop)
            edges = {"data_edge": search.data_edge, "enable_edge": "fall", "out_edge": search.data_edge}
        block = decks.template("constraint_point").substitute(
            key=key, what=f"{search.kind} {search.data_edge} at offset {offset:.6g} s", data_pwl=data,
            enable_pwl=enable, load=f"{search.load:.6e}", step=f"{stop / decks.PRINT_STEPS:.6e}", stop=f"{stop:.6e}",
            last=f"{stop * (1 - 1e-6):.6e}", data_node=decks.node(self.data), enable_node=decks.node(self.enable),
            pin_node=decks.node(self.pin), half=f"{vdd / 2:.6g}", **edges)
        return key, block

    def deck(self, blocks, initial):
        return decks.template("constraint").substitute(
            decks.common(self.kit, self.cell, self.corner, self.gmin), kind="constraint",
            data_node=decks.node(self.data), enable_node=decks.node(self.enable), pin_node=decks.node(self.pin),
            initial=decks.initial_lines(initial, self.corner.vdd), points="\n".join(blocks))

    def initial(self, search):
        """A pulse starts with the latch closed at the other level; setup and hold start transparent."""
        if search.kind != "pulse":
            return None
        return simulation.holding(self.kit, self.cell, 1 - search.level)

    def judge(self, search, result, where):
        """True, False, or raises on an unset measure that the definition needs."""
        vdd = self.corner.vdd
        if search.kind == "hold":
            return held(result, search.level, vdd, where)
        if not stored(result, search.level, vdd, where):
            return False
        found = delay(result, "t_data" if search.kind == "setup" else "t_enable", where)
        if search.reference is None:
            return found is not None
        return within_degrade(found, search.reference)

    def _batch(self, runner, wanted, name):
        """Runs (search, offset) pairs once each and returns [(search, offset, key, job)].

        Runs that start from the same initial state share decks; a batch is spread over the runner's workers,
        at most points_per_job runs a deck.
        """
        batches = {}
        for search, offset in wanted:
            key, block = self.point(search, offset)
            search.runs += 1
            batches.setdefault(str(self.initial(search)), []).append((search, offset, key, block))
        jobs = []
        size = min(self.points_per_job, -(-len(wanted) // max(runner.workers, 1)))
        for number, runs in enumerate(batches.values()):
            initial = self.initial(runs[0][0])
            for at in range(0, len(runs), size):
                chunk = runs[at:at + size]
                job = Job(f"{name}.{number}.{at // size}", "constraint", self.cell.name, self.corner.name,
                          self.deck([block for *_, block in chunk], initial), [key for _, _, key, _ in chunk])
                jobs.append((chunk, job))
        runner.run([job for _, job in jobs])
        return [(search, offset, key, job) for chunk, job in jobs for search, offset, key, _ in chunk]

    def runs(self, runner, wanted, name):
        """{(search key, offset): True or False} for (search, offset) pairs, run once each in batches."""
        found = {}
        for search, offset, key, job in self._batch(runner, wanted, name):
            if job.status != "done":
                raise SearchError(f"{job.name}: {'; '.join(job.errors[:2])}")
            found[(search.key, offset)] = self.judge(search, job.results[key], f"{job.name} {key}")
        return found

    def straddle(self, runner, checks, multiples, name):
        """Runs each check's searches at its reading plus each multiple of its bound, and returns {token:
        {multiple: whether the run meets the definition}, or a SearchError}.

        checks is {token: (searches, reading, bound)}. A pulse width has a search for each stored level and
        passes only where both levels pass. Setup and pulse first run their bracket's passing end, which must
        meet the definition, for the reference delay.
        """
        failed = {}
        wanted = [(search, search.bisection.ceiling) for searches, _, _ in checks.values() for search in searches
                  if search.kind != "hold"]
        for search, offset, key, job in self._batch(runner, wanted, f"{name}.reference") if wanted else []:
            where = f"{job.name} {key}"
            try:
                if job.status != "done":
                    raise SearchError(f"{job.name}: {'; '.join(job.errors[:2])}")
                if not self.judge(search, job.results[key], where):
                    raise SearchError(f"{where}: the reference run at {offset:.6g} s does not meet the definition")
                search.reference = delay(job.results[key], "t_data" if search.kind == "setup" else "t_enable", where)
            except SearchError as error:
                failed[id(search)] = error

        passes = {}
        wanted = [(search, reading + k * bound) for searches, reading, bound in checks.values()
                  if not any(id(search) in failed for search in searches) for search in searches for k in multiples]
        for search, offset, key, job in self._batch(runner, wanted, f"{name}.runs") if wanted else []:
            try:
                if job.status != "done":
                    raise SearchError(f"{job.name}: {'; '.join(job.errors[:2])}")
                passes[(id(search), offset)] = self.judge(search, job.results[key], f"{job.name} {key}")
            except SearchError as error:
                passes[(id(search), offset)] = error

        verdicts = {}
        for token, (searches, reading, bound) in checks.items():
            try:
                for search in searches:
                    if id(search) in failed:
                        raise failed[id(search)]
                by_multiple = {}
                for k in multiples:
                    outcomes = [passes.get((id(search), reading + k * bound), SearchError("no run")) for search in searches]
                    for outcome in outcomes:
                        if isinstance(outcome, SearchError):
                            raise outcome
                    by_multiple[k] = all(outcomes)
                verdicts[token] = by_multiple
            except SearchError as error:
                verdicts[token] = error
        return verdicts

    def verify(self, runner, searches, name):
        """Each search's value run directly must meet its definition, and a run 10% short of it must not.

        Returns {search key: None, or what went wrong}.
        """
        wanted = []
        for search in searches:
            value = search.bisection.value
            wanted += [(search, value), (search, value - limits.SHORT_SHARE * abs(value))]
        found = self.runs(runner, wanted, name)
        verdicts = {}
        for search in searches:
            value = search.bisection.value
            short = value - limits.SHORT_SHARE * abs(value)
            if not found[(search.key, value)]:
                verdicts[search.key] = f"a direct run at the tabled {value:.6g} s does not meet the definition"
            elif found[(search.key, short)]:
                verdicts[search.key] = f"a run {limits.SHORT_SHARE:.0%} short of {value:.6g} s still meets it"
            else:
                verdicts[search.key] = None
        return verdicts

    def run(self, runner, searches, name):
        """Steps every search to its end; the reference delay of a setup or pulse is that of the wide bracket's
        passing high end."""
        step = 0
        while True:
            wanted = [(search, offset) for search in searches if not search.bisection.finished
                      for offset in search.bisection.wanted()]
            if not wanted:
                break
            decided = {}
            for search, offset, key, job in self._batch(runner, wanted, f"{name}.step{step}"):
                if job.status != "done":
                    search.bisection.failed = f"{job.name}: {'; '.join(job.errors[:2])}"
                    continue
                result = job.results[key]
                search.results[offset] = result
                try:
                    decided.setdefault(id(search), {})[offset] = self.judge(search, result, f"{job.name} {key}")
                except SearchError as error:
                    search.bisection.failed = str(error)
            for search in searches:
                if search.bisection.finished or id(search) not in decided:
                    continue
                passed = decided[id(search)]
                if search.reference is None and search.kind != "hold" and passed.get(search.bisection.ceiling):
                    start = "t_data" if search.kind == "setup" else "t_enable"
                    search.reference = delay(search.results[search.bisection.ceiling], start, search.key)
                search.bisection.record(passed)
            step += 1
            # the anchor, the ends, at most steps + 1 growths and steps halvings
            if step > 2 * limits.CONSTRAINT_STEPS + 4:
                raise SearchError(f"{name}: searches still running after {step} batches")
        return searches


# tables and their refinement between grid points

def tolerance(bounds, value, guarded):
    """The bound of a constraint at a point: the larger of SHORT_SHARE of the constraint (the own check's share)
    and the arc bound of the delay that it guards, so that a constraint near zero is judged on the time scale of
    its cell. guarded lists that delay's candidates (the data-to-output delay for setup and hold, the enable-to-
    output delays of both edges for the pulse width); the least of them is taken, the tighter bound."""
    guarded = list(guarded)
    for number in [value] + guarded:
        if number is None or isinstance(number, bool) or not np.isfinite(number):
            raise SearchError(f"no constraint bound from value {value!r} and guarded delays {guarded!r}")
    if not guarded or min(guarded) <= 0:
        raise SearchError(f"the guarded delays {guarded!r} are not all positive")
    return max(limits.SHORT_SHARE * abs(value), limits.arc_tolerance(bounds, min(guarded)))


def band(passes):
    """(low, high) of the reading's error over the bound, from runs at the reading plus each multiple k of it.

    The error is the reading less the least passing offset, so a run at multiple k passes exactly when the error
    is at least -k. The runs must pass from some multiple upwards; any other pattern, or a run that is missing
    or undecided, raises.
    """
    multiples = sorted(passes)
    if len(multiples) < 2 or any(passes[k] is None for k in multiples):
        raise SearchError(f"no decision from the runs {passes!r}")
    outcome = [bool(passes[k]) for k in multiples]
    if outcome != sorted(outcome):
        raise SearchError(f"the runs at multiples {multiples} of the bound pass out of order: {outcome}")
    passing = [k for k in multiples if passes[k]]
    failing = [k for k in multiples if not passes[k]]
    low = -min(passing) if passing else -np.inf
    high = -max(failing) if failing else np.inf
    return float(low), float(high)


def miss(low, high):
    """The least size of an error that lies in [low, high): 0 when the band holds zero."""
    if low >= 0:
        return low
    if high <= 0:
        return -high
    return 0.0


class Grid:
    """One constraint table being built: its indexes, its values at the grid points, and its checked centres.

    A setup or hold table runs over the enable's slew (index_1) and the data's slew (index_2); a pulse-width
    table over the enable's slew only, and its points and centres have None as the data slew.
    """

    def __init__(self, kind, edge, enable_slews, data_slews=None):
        for index in (enable_slews, data_slews):
            if index is not None and (len(index) < 2 or any(b <= a for a, b in zip(index, index[1:]))):
                raise SearchError(f"{kind} {edge}: index {index!r} does not rise over two points or more")
        self.kind, self.edge = kind, edge
        self.enable_slews = list(enable_slews)
        self.data_slews = None if data_slews is None else list(data_slews)
        self.values = {}            # point: value
        self.checked = {}           # centre: (read, bound, low, high, runs), the error over the bound in [low, high)
        self.sides = {}             # side midpoint of a missed centre's cell: (read, bound, low, high, runs)
        self.before = None          # the table before its last growth
        self.failed = None

    @property
    def name(self):
        return f"{self.kind}/{self.edge}"

    def points(self):
        return [(enable, data) for enable in self.enable_slews for data in (self.data_slews or [None])]

    def missing(self):
        return [point for point in self.points() if point not in self.values]

    def all_centres(self):
        enables = [(a + b) / 2 for a, b in zip(self.enable_slews, self.enable_slews[1:])]
        if self.data_slews is None:
            return [(enable, None) for enable in enables]
        datas = [(a + b) / 2 for a, b in zip(self.data_slews, self.data_slews[1:])]
        return [(enable, data) for enable in enables for data in datas]

    def centres(self):
        return [centre for centre in self.all_centres() if centre not in self.checked]

    def cell_sides(self, centre):
        """({enable sides}, {data sides}) of a centre's cell: the midpoints of its sides along each axis, where
        reading the table errs by that axis's bend alone. A pulse-width table has no data sides."""
        enable, data = centre
        if self.data_slews is None:
            return set(), set()
        j = self.data_slews.index(max(slew for slew in self.data_slews if slew < data))
        i = self.enable_slews.index(max(slew for slew in self.enable_slews if slew < enable))
        return ({(enable, self.data_slews[j]), (enable, self.data_slews[j + 1])},
                {(self.enable_slews[i], data), (self.enable_slews[i + 1], data)})

    def missed(self, share):
        """Checked centres whose error exceeds share of the bound, the worst first."""
        found = [(miss(low, high), centre) for centre, (_, _, low, high, _) in self.checked.items()
                 if miss(low, high) >= share]
        return [centre for _, centre in sorted(found, key=lambda item: -item[0])]

    def unchecked_sides(self, share):
        """Side midpoints of the missed centres' cells that are not checked yet."""
        wanted = set()
        for centre in self.missed(share):
            for sides in self.cell_sides(centre):
                wanted |= sides
        return sorted(point for point in wanted if point not in self.sides)

    def table(self):
        """The values in index order: rows by enable slew, and columns by data slew for setup and hold."""
        missing = self.missing()
        if missing:
            raise SearchError(f"{self.name}: no value at {len(missing)} grid points, the first {missing[0]}")
        if self.data_slews is None:
            return np.array([self.values[(enable, None)] for enable in self.enable_slews])
        return np.array([[self.values[(enable, data)] for data in self.data_slews] for enable in self.enable_slews])

    def read(self, point):
        """The table read at a point as a timing engine reads it: bilinear in the two slews, or linear in one."""
        values = self.table()
        if self.data_slews is None:
            return float(np.interp(point[0], self.enable_slews, values))
        return measure.interpolate(self.enable_slews, self.data_slews, values, point[0], point[1])

    def prediction(self, point, values=None):
        """The reading at a point of the table before its last growth, or None before any growth. values, {point:
        value} over that table's points, are read in place of its own (a pulse width's single stored level)."""
        if self.before is None:
            return None
        before = self.before
        if values is not None:
            before = Grid(self.kind, self.edge, before.enable_slews, before.data_slews)
            before.values = {known: values[known] for known in self.before.points() if known in values}
        return before.read(point)

    def check(self, centre, bound, passes):
        """Adds runs at multiples of the bound about the reading at a centre, {multiple: passed}, to those it has,
        and keeps the band [low, high) of the reading's error over the bound; returns its least miss."""
        if centre not in self.all_centres():
            raise SearchError(f"{self.name}: {centre} is not an interval centre of the table")
        self.checked[centre] = self._checked(self.checked, centre, bound, passes)
        return miss(*self.checked[centre][2:4])

    def check_side(self, point, bound, passes):
        """Keeps a side midpoint's runs and band, as check does a centre's."""
        if not any(point in sides for centre in self.checked for sides in self.cell_sides(centre)):
            raise SearchError(f"{self.name}: {point} is not a side midpoint of a checked centre's cell")
        self.sides[point] = self._checked(self.sides, point, bound, passes)
        return miss(*self.sides[point][2:4])

    def _checked(self, kept, point, bound, passes):
        if bound is None or isinstance(bound, bool) or not np.isfinite(bound) or bound <= 0:
            raise SearchError(f"{self.name}: {point} has no bound ({bound!r})")
        if not isinstance(passes, dict):
            raise SearchError(f"{self.name}: {point} has no runs ({passes!r})")
        runs = dict(passes)
        if point in kept:
            if kept[point][1] != bound:
                raise SearchError(f"{self.name}: {point} was checked against another bound")
            runs = {**kept[point][4], **runs}
        return (self.read(point), float(bound), *band(runs), runs)

    def worst(self):
        """(centre, least miss over the bound) of the worst checked centre, or (None, 0.0)."""
        return max(((centre, miss(low, high)) for centre, (_, _, low, high, _) in self.checked.items()),
                   key=lambda item: item[1], default=(None, 0.0))

    def refine(self, share, cap):
        """Adds index points where centres miss by more than share of their bound, the worst centre first, up to
        cap points an axis.

        A missed centre adds its enable slew where a side midpoint along the enable axis misses too, and its data
        slew where one along the data axis does; where no checked side misses, it adds both. Returns whether the
        index grew; a grown table's old centres and sides no longer lie at centres, so they are dropped.
        """
        enables, datas = [], []
        for centre in self.missed(share):
            along_enable, along_data = self.cell_sides(centre)
            bent = [any(point in self.sides and miss(*self.sides[point][2:4]) >= share for point in sides)
                    for sides in (along_enable, along_data)]
            if not any(bent):
                bent = [True, self.data_slews is not None]
            enable, data = _round(centre[0]), None if centre[1] is None else _round(centre[1])
            if bent[0] and enable not in self.enable_slews + enables and len(self.enable_slews) + len(enables) < cap:
                enables.append(enable)
            if bent[1] and data not in self.data_slews + datas and len(self.data_slews) + len(datas) < cap:
                datas.append(data)
        if not enables and not datas:
            return False
        self.before = Grid(self.kind, self.edge, self.enable_slews, self.data_slews)
        self.before.values = dict(self.values)
        self.enable_slews = sorted(self.enable_slews + enables)
        if self.data_slews is not None:
            self.data_slews = sorted(self.data_slews + datas)
        self.checked, self.sides = {}, {}
        return True

    def record(self):
        """[[enable slew, data slew or None, reading, bound, low, high]] of the checked centres, where the
        reading's error over the bound lies in [low, high); an open end is None."""
        finite = lambda value: float(value) if np.isfinite(value) else None
        return [[centre[0], centre[1], read, bound, finite(low), finite(high)]
                for centre, (read, bound, low, high, _) in sorted(self.checked.items())]


def refine(grids, measure_points, check_points, rounds, cap, share=limits.REFINE_SHARE_OF_ARC_BOUND):
    """Fills every grid's points, then checks its centres and adds points where they miss, for at most `rounds`
    rounds of added points; the last centres checked are kept, and decide whether a table is written.

    A centre is checked by runs at the table's reading plus and less share of its bound. Before points are added,
    the side midpoints of each missed centre's cell are checked the same way, to find the axis that bends. The
    last round's missed centres are run at the reading plus and less the whole bound too.

    measure_points([(grid, point)]) returns {(id(grid), point): value, or a SearchError for a failed search}.
    check_points([(grid, point, reading)], multiples) returns {(id(grid), point): (bound, {multiple: passed}),
    or a SearchError}. A failed search or check, or one that is not returned, fails its grid, which takes no
    further points.
    """
    if not 0 < share < 1:
        raise SearchError(f"a refinement share of {share!r} does not lie between 0 and 1")

    def fill(kind, multiples=(-share, share)):
        wanted = [(grid, point) for grid in grids if not grid.failed
                  for point in {"points": grid.missing, "centres": grid.centres,
                                "sides": lambda: grid.unchecked_sides(share),
                                "missed": lambda: grid.missed(share)}[kind]()]
        if not wanted:
            return
        if kind == "points":
            found = measure_points(wanted)
        else:
            found = check_points([(grid, point, grid.read(point)) for grid, point in wanted], multiples)
        for grid, point in wanted:
            value = found.get((id(grid), point), SearchError("no value returned"))
            if grid.failed:
                continue
            where = "" if kind == "points" else "side " if kind == "sides" else "centre "
            if isinstance(value, SearchError):
                grid.failed = f"{grid.name} at {where}{point}: {value}"
                continue
            try:
                if kind == "points":
                    grid.values[point] = value
                elif kind == "sides":
                    grid.check_side(point, *value)
                else:
                    grid.check(point, *value)
            except (SearchError, TypeError) as error:
                grid.failed = f"{grid.name} at {where}{point}: {error}"

    fill("points")
    for number in range(rounds + 1):
        fill("centres")
        if number == rounds:
            break
        fill("sides")
        if not any([grid.refine(share, cap) for grid in grids if not grid.failed]):
            break
        fill("points")
    fill("missed", (-1.0, 1.0))
    return grids
