"""The project's own bounds, each named after the specification's figure it serves.

The arc bounds themselves (arc_error_pct, arc_error_ps) are read from the specification's limits file,
signoff/brinkliberty.limits.toml, so they are written once.
"""
import tomllib
from pathlib import Path

# between-point check: a grid gains points where a direct run differs by more than this share of the arc bound
REFINE_SHARE_OF_ARC_BOUND = 0.5
# truth table: an output within this share of the swing from a rail reads as that rail
RAIL_SHARE = 0.1
# leakage at GMIN and at a thousandth of it agrees within this. On the extracted netlists every device
# has junction areas, and 1e-15 S across each put leakage 5 to 12% high (doc/probes/steps_and_gmin.py), so
# GMIN is 1e-18
LEAKAGE_GMIN_PCT = 5.0
GMIN = 1e-18
# a point's window doubles at most this many times before the point fails
WINDOW_DOUBLINGS = 4
# an output edge, between its thresholds and 50%, must span at least this many time points; a point that spans
# fewer runs again with DENSE_POINTS collinear input PWL points from DENSE_BEFORE edge widths before the edge to
# DENSE_AFTER after it, at most DENSE_PASSES times. ngspice's alter takes about a thousand numbers at most.
DENSE_MIN_STEPS = 30
DENSE_POINTS = 300
DENSE_BEFORE = 5
DENSE_AFTER = 1
DENSE_PASSES = 2
# a point whose output edge is predicted gets its points on its first run, enough that its narrowest predicted
# width over one plus this margin spans DENSE_MIN_STEPS of them. In run ci-20261220T162509Z every table point's
# edge was at least 0.958 times as wide as the narrowest of its four nearest simulated neighbours
DENSE_PREDICTION_MARGIN = 0.05
# max_transition: the fixed point stops when the slowest output slew grows by less than this share, and every
# written transition table must lie within max_transition times one plus this share
SLEW_CLOSURE_TOLERANCE = 0.001
# rounds of the fixed point before the corner's ranges fail
RANGE_ROUNDS = 8
# the fit of a table (use case 2) stops asking for points when the predictive sigma of log value at every point
# it has not simulated is under FIT_SIGMA and the leave-one-out residual of every simulated point is under this
# share of the arc bound (the architecture's Fewer simulations; DR-20 of the design review). The architecture
# starts from a sigma of 1%. On the 60 grids of the libraries of run ci-20261220T181332Z (doc/probes/fit_study.py,
# batches of 8),
# 1% with one optimizer restart left a worst unseen error of 0.82 of the arc bound with 48 to 57% of the
# points asked for a corner, and 0.5% left 0.44 to 0.47 with one restart or none at 55 to 59%, so 0.5% is
# taken for the margin
FIT_SIGMA = 0.005
FIT_LOO_SHARE_OF_ARC_BOUND = 0.5
# the fixed list of tables whose unseen points a fitted CI run simulates holds every table that is not monotone in
# slew: one whose simulated delays along some load column both rise and fall by more than this share
FIT_SLEW_TURN_SHARE = 0.001
# a table's internal energy is filled too; its leave-one-out residuals are held to the same share of this
# percentage of the table's largest simulated energy (the own second-simulation check's 5%)
FIT_ENERGY_PCT = 5.0
# a fitted table whose simulated points fall with load has those rows run again with every time step this many
# times finer (decks.point_steps) before the drop is taken as the cell's
FINE_STEP_DIVISOR = 4
# capacitance, leakage and energy against a second simulation of our own
SECOND_SIMULATION_PCT = 5.0


def specification(path="signoff/brinkliberty.limits.toml"):
    """The specification's corners and limits."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"the specification's limits file {path} is missing")
    data = tomllib.loads(path.read_text())
    if "limits" not in data or "corner" not in data:
        raise ValueError(f"{path} has no [limits] or no [[corner]]")
    for key in ("arc_error_pct", "arc_error_ps"):
        if key not in data["limits"]:
            raise ValueError(f"{path} lacks limits.{key}")
    return data


def arc_tolerance(limits, value, share=1.0):
    """The arc bound at a figure (in seconds): the larger of the percentage and the picoseconds."""
    return share * max(limits["arc_error_pct"] / 100 * abs(value), limits["arc_error_ps"] * 1e-12)
# the committed Vshape of an edge and corner must lie within this share of the one fitted at the committed pair
VSHAPE_AGREEMENT_SHARE = 0.02
# a latch constraint's bisection halves its bracket this many times after checking both ends
CONSTRAINT_STEPS = 12
# setup and pulse width: the data-to-output or enable-to-output delay may grow by this much (Liberty's
# violation_delay_degrade_pct, written into the library)
VIOLATION_DELAY_DEGRADE_PCT = 10.0
# the own check of a latch constraint: a run this share of the value short of it must violate the definition
SHORT_SHARE = 0.1
# a timed path's delay against the transistor-level path, the specification's whole-path bound in percent
PATH_BOUND_PCT = 10.0
