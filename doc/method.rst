Method
======

brinkliberty drives every input of every deck with the step response of an ideal sub-threshold inverter,
measures delay, slew, capacitance, leakage and internal energy on the kit's transistor netlists in ngspice,
and writes one Liberty library per corner. The same input shape is written into each library as its
``normalized_driver_waveform``, so a tool that re-simulates the library, such as ``signoff``, drives the
cell exactly as we did.

Input waveform
--------------

"Timing Modeling for Digital Sub-threshold Circuits" (Section II-A) solves the load's charging by one
sub-threshold device, equations (1) and (2), with DIBL and off-currents dropped. We derive the result
afresh rather than use the printed equation (4), whose inner exponent has its sign flipped, so that it
starts at twice the supply. A falling edge is

.. math::

   V_{fall}(t) = V_s \ln\left(1 + (e^{V_{dd}/V_s} - 1)\, e^{-t/\tau}\right), \qquad V_{rise}(t) = V_{dd} - V_{fall}(t)

and the time at which it has fallen to a share :math:`v` of the supply is

.. math::

   t(v) = \tau \left(\ln(\mathrm{expm1}(V_{dd}/V_s)) - \ln(\mathrm{expm1}(v V_{dd}/V_s))\right)

so :math:`\tau` follows in closed form from the slew between the two extraction points. Both edges start
at their rail with their steepest slope and settle exponentially. At 1.80 V the curve is a straight ramp
for all but its last few :math:`V_s`.

Each library carries two ``normalized_driver_waveform`` groups (``brink_fall`` and ``brink_rise``), one row
per entry of the library's slew index. ``index_2`` is the share of the swing made, rising from 0 to 1 for
either edge, and holds the edge's thresholds exactly, so reading a row back gives its slew to the table's
six digits. The row ends at share 1 at the time the curve reaches 99.9%. Every deck builds its PWL from the
same table, taking the nearest row and scaling its times by the wanted slew, as signoff does.

.. list-table::
   :header-rows: 1

   * - corner
     - slew thresholds, fall
     - slew thresholds, rise
     - Vshape fall, rise
   * - tt_025C_0v30, tt_025C_0v40
     - 10 to 50%
     - 40 to 80%
     - 26 mV, 54 mV
   * - tt_025C_1v80
     - 20 to 80%
     - 20 to 80%
     - 26 mV, 54 mV

The thresholds and Vshape values are the reference's (its Section II-C). Neither is fitted on sky130 yet.
Delay is taken from 50% of the input to 50% of the output at every corner.

Grids
-----

Each corner starts with a DC job per cell, which confirms the function at every input state (each output
within 10% of the right rail) and gives the leakage of each state, and a probe job, which drives each arc
with a 10 ps edge at 1, 10 and 100 fF. The probes give each input's capacitance and each output edge's
delay and slew against load.

The slew index runs geometrically over seven points from the fastest output slew that any cell gives at
the smallest input capacitance of the library to ``max_transition``. At 1.80 V ``max_transition`` is the
kit's 1.5 ns. Below threshold it is 150 times the fastest slew, which is the kit's own ratio of its
``default_max_transition`` to its first slew index (1.5 ns over 10 ps). The load index of each cell runs
geometrically over seven points from the smallest input capacitance to the load at which the cell's slower
output edge reaches ``max_transition``, extrapolated in a straight line from the probe. That load is also
the output's ``max_capacitance``.

Every interval centre of a table is then simulated directly and compared with bilinear reading of the
delay and transition tables, as a timing engine reads them. Where a centre differs by more than half the
arc bound (the specification's 5% or 2 ps, whichever is larger), the slew and load at that centre join the
index, and the new intervals are checked in turn, for at most three rounds and at most 13 points an axis.
A table whose worst centre after the last round still exceeds the whole bound is left out of the library
and listed. ``reports/grids.md`` gives every table's size and its worst centre.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - definition
   * - delay
     - ``cell_rise``, ``cell_fall``
     - input at 50% to output at 50%, by the output's edge
   * - output slew
     - ``rise_transition``, ``fall_transition``
     - between the output edge's two thresholds, times ``slew_derate_from_library`` (1)
   * - input slew
     - ``index_1``
     - the driver waveform's slew between the same thresholds
   * - load
     - ``index_2``
     - an ideal capacitor on the output
   * - pin capacitance
     - ``rise_capacitance``, ``fall_capacitance``, ``capacitance``
     - charge drawn from the input source over the probe's fast edge at 1 fF, over the swing;
       ``capacitance`` is the larger edge
   * - leakage
     - ``leakage_power`` by state, ``cell_leakage_power``
     - DC power from every source at each input state; the cell figure is the mean over states
   * - internal energy
     - ``rise_power``, ``fall_power``
     - energy drawn from the power pins over the energy window, less the load's C V\ :sup:`2` for an output
       rise, less the leakage of the state before the output's 50% crossing and of the state after it

A table without ``when`` holds the slowest side state where several sensitise an arc. In the five cells built
so far each arc has one sensitising side state (the other input at its enabling level), so each table is that
state's.

Decks and runs
--------------

The deck templates in ``decks/`` are plain SPICE with ``${name}`` fields. Every deck includes the model
files of the ``tt`` section directly (read out of ``libs.tech/combined/sky130.lib.spice`` at run time),
includes the cell's netlist from the kit's SPICE, sets ``gmin=1e-15`` because ngspice's default of 1e-12 S
would set every sub-threshold leakage figure, and walks its points in the ``.control`` block with
``alter``. Every deck also integrates with ``method=gear``. With the default trapezoidal rule, the charge
integrated from a source after a 10 ps edge in a window of hundreds of microseconds rang from point to point:
the probe deck of clkinvkapwr_8 at 0.30 V from the project's first characterisation run, run again with each
rule, gave an input charge over the swing of 11.8 fF at 1 fF and -505 fF at 10 fF for a falling input under
the trapezoidal rule, and 11.8 fF at all three loads under gear.

A point's window is the input edge's full length plus three times the probe's delay and slew at the point's
load, and its print step is a six-hundredth of the window. Each point then runs the same edge again over an
energy window of 300 times the probe's delay and slew, because the inner nodes of stacks and the nwell go on
drawing charge long after the output has settled: with the short window alone (run ci-20261219T201427Z), the
second simulation below found the fall energy of isobufsrc_4 from SLEEP off by 13.6% of its pair's mean size
at 0.30 V. The supplies' charge over the energy window is read
from meter nodes (a behavioural current source into 1 fF per power pin), whose integration is the solver's
own, so it does not depend on the step. A point whose output has not crossed both
thresholds is run again with twice the window, at most four times, and then fails its cell. An ngspice error
or a non-zero exit fails the job and its cell. Nothing is filled in for a failed run.

Jobs run in a pool of one thread a job, each ngspice with ``set num_threads=1`` and ``OMP_NUM_THREADS=1``,
in its own folder under ``build/runs/<run>/``. ``manifest.json`` there holds the run id, the commit, the
configuration, the tool versions and every job with its points and seconds. ``reports/cost.md`` is made
from it.

Second simulation
-----------------

``brinkliberty second`` drives every arc of the written libraries again at its table's first slew and load, in
decks of its own: the energy window is 1000 times the delay and transition with a step held at 2% of them
throughout and ``meas integ`` instead of meters, the input charge comes from a meter node, and leakage is the
mean supply current over the last tenth of the same edge held for 400 times the delay and transition, and at
least 10 ms, so that each state is reached through a transition rather than from an operating point. Each
capacitance, energy and leakage reached must agree with the library within 5%. An edge's energy is judged
against the mean size of its rise and fall entries, since one of them can lie near zero. Leakage states that
no arc's edge ends in are listed in the report as not compared. ``reports/second.md`` gives the worst row of
each kind and corner for the run named in it.

Checks and figures
------------------

``signoff run signoff/brinkliberty.toml`` is the sign-off and judges the libraries against fresh ngspice
runs. ``reports/signoff.md`` gives its verdict, the worst delay or slew error per corner and the median
error against the kit's tables at tt_025C_1v80, for the run named in it. ``brinkliberty check`` fails CI
when an open item names an accuracy gate, when a left-out part has no row, or when a CI part takes more runs
than its count in ``config/ci.toml``.

Everything the specification asks for that is not built yet stands in ``signoff/pending``.
