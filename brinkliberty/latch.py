"""Constraints of a latch: setup and hold of its data on the enable's falling edge, and the enable's least high
pulse, each found by bisection on transients that drive both inputs with the library's driver waveform.

Every search first runs its two bracket offsets (one must pass and the other fail), then halves the bracket a
fixed number of times; the tabled value is the passing end. All searches of a corner step together, so each
step is one batch of ngspice jobs.
"""
from dataclasses import dataclass, field

import numpy as np

from . import arcs, decks, limits, simulation
from .jobs import Job

# offsets are in seconds; the passing end of the bracket after the last step is the tabled value
RESULT_NAMES = ("t_data", "t_enable", "t_output", "v_end", "v_high", "v_low")


class SearchError(Exception):
    pass


class Bisection:
    """The least passing offset between a failing low end and a passing high end, in a fixed count of halvings."""

    def __init__(self, low, high, steps=limits.CONSTRAINT_STEPS):
        if not low < high:
            raise SearchError(f"bracket ({low:.4g}, {high:.4g}) does not rise")
        if steps < 1:
            raise SearchError("a bisection needs at least one step")
        self.low, self.high, self.steps = float(low), float(high), steps
        self.done, self.bracketed, self.failed = 0, False, None

    @property
    def finished(self):
        return self.failed is not None or self.done >= self.steps

    def wanted(self):
        """Offsets to run next: both ends first, then the middle."""
        if self.finished:
            return []
        if not self.bracketed:
            return [self.low, self.high]
        return [(self.low + self.high) / 2]

    def record(self, passed):
        """passed is {offset: True, False or None}; None (an undecided run) fails the search."""
        for offset in self.wanted():
            if offset not in passed or passed[offset] is None:
                self.failed = f"the run at offset {offset:.6g} s gave no decision"
                return
        if not self.bracketed:
            if passed[self.low]:
                self.failed = f"the low end {self.low:.6g} s of the bracket passes already"
            elif not passed[self.high]:
                self.failed = f"the high end {self.high:.6g} s of the bracket fails"
            else:
                self.bracketed = True
            return
        middle = (self.low + self.high) / 2
        if passed[middle]:
            self.high = middle
        else:
            self.low = middle
        self.done += 1

    @property
    def value(self):
        if self.failed:
            raise SearchError(f"search failed: {self.failed}")
        if not self.finished:
            raise SearchError(f"search stopped after {self.done} of {self.steps} steps")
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

    def runs(self, runner, wanted, name):
        """{(search key, offset): True or False} for (search, offset) pairs, run once each in batches."""
        batches = {}
        for search, offset in wanted:
            key, block = self.point(search, offset)
            search.runs += 1
            batches.setdefault(str(self.initial(search)), []).append((search, offset, key, block))
        jobs = []
        for number, runs in enumerate(batches.values()):
            initial = self.initial(runs[0][0])
            for at in range(0, len(runs), self.points_per_job):
                chunk = runs[at:at + self.points_per_job]
                job = Job(f"{name}.{number}.{at // self.points_per_job}", "constraint", self.cell.name,
                          self.corner.name, self.deck([block for *_, block in chunk], initial),
                          [key for _, _, key, _ in chunk])
                jobs.append((chunk, job))
        runner.run([job for _, job in jobs])
        found = {}
        for chunk, job in jobs:
            if job.status != "done":
                raise SearchError(f"{job.name}: {'; '.join(job.errors[:2])}")
            for search, offset, key, _ in chunk:
                found[(search.key, offset)] = self.judge(search, job.results[key], f"{job.name} {key}")
        return found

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
        """Steps every search to its end; the reference delay of a setup or pulse is its passing bracket end's."""
        step = 0
        while True:
            batches = {}
            for search in searches:
                if search.bisection.finished:
                    continue
                for offset in search.bisection.wanted():
                    key, block = self.point(search, offset)
                    search.runs += 1
                    batches.setdefault(str(self.initial(search)), []).append((search, offset, key, block))
            if not batches:
                break
            jobs = []
            for number, (initial_text, runs) in enumerate(batches.items()):
                initial = self.initial(runs[0][0])
                for at in range(0, len(runs), self.points_per_job):
                    chunk = runs[at:at + self.points_per_job]
                    job = Job(f"{name}.step{step}.{number}.{at // self.points_per_job}", "constraint", self.cell.name,
                              self.corner.name, self.deck([block for *_, block in chunk], initial),
                              [key for _, _, key, _ in chunk])
                    jobs.append((chunk, job))
            runner.run([job for _, job in jobs])
            decided = {}
            for chunk, job in jobs:
                for search, offset, key, _ in chunk:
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
                if not search.bisection.bracketed and search.kind != "hold" and passed.get(search.bisection.high):
                    start = "t_data" if search.kind == "setup" else "t_enable"
                    search.reference = delay(search.results[search.bisection.high], start, search.key)
                search.bisection.record(passed)
            step += 1
            if step > limits.CONSTRAINT_STEPS + 2:
                raise SearchError(f"{name}: searches still running after {step} batches")
        return searches
