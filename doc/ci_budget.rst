CI budget
=========

CI must end within 60 minutes on two cores, and we plan for 50. ``make test`` prints the wall
time of every step as ``time STEP: N s``, and ``.ci/run`` runs it with two jobs. The figures
below come from two runs of ``.ci/run``, each on a clean clone with an empty HOME under
``taskset -c 4,5``, while the other six cores of the machine ran other jobs: one at 61be409,
before the changes of design review R25, and one at 4c2e705, after them. They took 991 s and
783 s. Both ended SIGNOFF OPEN with only ``routed`` open; ``lock`` is N/A in a clone outside
the work tree, which has no ``../shared/lock``.

Runs on this machine vary with the load of the other cores. ``make backends``, which neither
run changed, took 168 s and 125 s. A second run at 56520bd, whose code is that of 4c2e705, took
1,005 s, with 176 s for ``make backends``, 316 s for cargo test and 132 s for the three
characterisation steps, and also ended SIGNOFF OPEN with only ``routed`` open. Totals of single
runs differ by a quarter, so we measured each lever below in runs of its own.

A third run, on a clean clone of c51b2fe under ``taskset -c 0,1`` while the other six cores
searched cells for ``make compare``, took 1,324 s and ended the same way. Its ``make backends``
also searches muxcore from scratch with each back end first, at 62,700 CP-SAT units and
420,000,000 z3 counts, where both route 9 sites (design review Y1), and took 508 s. Its cargo
test took 349 s, with the placement of sdffr40 at 26 sites among the tests (design review Y4).

Steps
-----

The build steps up to the lumped FO4 run go two at a time under ``make -j2``, so their times
overlap and the column does not add up to the total.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 31

   * - Step
     - 61be409 (s)
     - 4c2e705 (s)
     - c51b2fe (s)
     - Plan line
   * - apt packages, cargo fetch
     - 2
     - 2
     - 3
     - install and cargo build (4 min)
   * - cargo build
     - 136
     - 135
     - 143
     - install and cargo build
   * - solve osc_pg_1 (replay and proof at 10 sites)
     - 2
     - 2
     - 2
     - solve and prove all cells (10 min)
   * - extract osc_pg_1
     - 2
     - 2
     - 2
     - extract and characterise (14 min)
   * - char osc_pg_1 typ_1p20V_25C
     - 63
     - 34
     - 34
     - extract and characterise
   * - char osc_pg_1 slow_1p08V_125C
     - 65
     - 31
     - 42
     - extract and characterise
   * - char osc_pg_1 fast_1p32V_m40C
     - 67
     - 32
     - 39
     - extract and characterise
   * - FO4 bench, osc_pg_1 (``fo4``), three corners
     - 74
     - 31
     - 42
     - own tests and benches (4 min)
   * - FO4 bench, kit cells (``fo4_kit``), three corners
     - in ``fo4``
     - 26
     - 37
     - own tests and benches
   * - FO4 lumped-load run
     - 110 (three corners)
     - 34 (typical)
     - 40 (typical)
     - own tests and benches
   * - cargo test
     - 263
     - 210
     - 349
     - own tests and benches
   * - pytest
     - 18
     - 18
     - 24
     - own tests and benches
   * - back ends from scratch on inv, inv2 and aoi221 (``make backends``)
     - 168
     - 125
     - 508 (with muxcore)
     - back-end comparison on small cells
   * - proofs, FO4 compare
     - 0
     - 0
     - 0
     - own tests and benches
   * - signoff run, cells, with its one fault build
     - 192 (arcs 86, faults 72)
     - 184 (arcs 55, faults 75)
     - 161 (arcs 72, faults 68)
     - signoff run, cells (7 min)
   * - total
     - 991
     - 783
     - 1,324
     -

``signoff run`` simulates the FO4 benches again for its ``spec`` check, so the lumped run at one
corner saves time there too.

Characterisation
----------------

Each corner is one ngspice process with one thread. Every measured edge is a transient of its
own that starts from the DC operating point of the state before it. osc_pg_1 has one state
for each input, output and sense, so it takes 200 transients a corner, 40 for the search at
five grid points and 160 for the other twenty.

Until 61be409 every transient ran for its input ramp, 0.5 ns and 40 kOhm times the load, with
a largest step of 9.88 ps (2.47 ps at 1 fF). The search keeps these windows. The grid now takes
its windows and steps from the search. For each search edge at 300 fF we take the time from the
start of the ramp until every output stays within 1% of VDD, less the ramp, over the load. The
greatest of these is the cell's settling resistance. A grid window allows 1.5 times that
resistance times the load, never more than the search's 40 kOhm, and a grid transient takes a
hundredth of the settling resistance times the load as its largest step where that is longer
than 9.88 ps. The settled check at the end of every window still stops the run if an output
has not reached its rail.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 12 12 12

   * - Corner
     - Settling (ohm)
     - Step (ohm)
     - Time points, 61be409
     - Time points, now
     - ngspice, 61be409 (s)
     - ngspice, now (s)
   * - typ_1p20V_25C
     - 16,420
     - 109
     - 160,480
     - 97,736
     - 60.3
     - 39.8
   * - slow_1p08V_125C
     - 24,914
     - 166
     - 160,480
     - 97,680
     - 57.4
     - 35.5
   * - fast_1p32V_m40C
     - 10,691
     - 71
     - 160,480
     - 98,776
     - 52.9
     - 31.4

The settling and step figures are the ``settle_ohms`` and ``step_ohms`` lines of
``build/char/CORNER/osc_pg_1.counts`` in the run at 4c2e705. The ngspice times are
``oscell char osc_pg_1`` run alone on one core (``taskset -c 4``), once built from 61be409 and
once from the code of df3ac34, each corner after the other. An intermediate build with the
windows alone took the typical corner to 118,672 time points, and the larger steps at 64.8 fF
and above took it the rest of the way. With the windows alone, delays and slews came out the
same to the six digits of the Liberty, since a transient's steps do not depend on its stop
time.

``oscell/tests/windows.rs`` holds the built characterisation to the search's windows. It runs
the 32 edges of four grid points of the slow corner again with the windows of 61be409, in one
ngspice process, and compares each edge with the built run: (0,2), where the energy moved most,
(0,3) and (1,4), where the delays moved most, and (3,3) on a slow ramp. Every delay and slew
must agree within 0.5% or 0.2 ps, whichever is greater, and every energy within 0.5% or 0.1% of
the load's C VDD\ :sup:`2`, whichever is greater. The internal energy is the supply's draw less
the load's C VDD\ :sup:`2`, so at 300 fF a figure of 4 fJ carries the error of a draw of 440 fJ,
and 0.1% of C VDD\ :sup:`2` is a tenth of what the 1% settled check allows. A factor of 2, the
falling edge's figures in the rising edge's place, and a figure just past either limit all fail
(``a_factor_of_two_a_swapped_edge_or_a_step_past_tolerance_disagrees``). Run at 4c2e705 with
``--nocapture``, the test reports that the largest difference took 55% of its tolerance. Input charge is left out: it is read at the
middle point only, a search point, whose window does not change.

We also compared every table value of the three Liberty files committed at 04c3c15 (``make
views`` at 1200030) with those of 61be409, once, with the same tolerances. The largest
difference took 59% of its tolerance (fall energy at (0,2), fast corner). Delays moved by at most 0.21% (1.2 ps at (0,3),
typical corner) and slews by at most 0.04%. This comparison is not kept as a test, because the
committed tables follow the layout. ``signoff run --only models`` at 04c3c15 passed ``liberty``,
``logic`` and ``arcs`` (162 of 162 items), whose bar is 5% or 2 ps.

Levers
------

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Lever
     - Measured
     - Run
   * - Grid windows and steps sized by load
     - Time points 160,480 to about 98,000 a corner; ngspice 170.6 s to 106.7 s for the three
       corners on one core; the three CI steps 195 s to 97 s
     - one-core runs above; ``.ci/run`` at 61be409 and 4c2e705
   * - FO4 rows over two decks
     - the three corners of the FO4 rows took 33.0 s as one deck and 26.2 s as ``fo4`` and
       ``fo4_kit`` side by side
     - ``signoff sim`` of each, alone on cores 4 and 5
   * - Lumped FO4 run at one corner
     - 51.9 s for three corners, 37.7 s for the typical corner alone; one corner on one core
       takes 32.1 s (typical), 41.8 s (slow) or 36.4 s (fast), so 110 core-seconds become 32,
       in ``make fo4`` and again in ``signoff run``. It now runs among the build steps.
     - ``signoff sim ... fo4_lumped``, alone on cores 4 and 5
   * - Several grid points in one ngspice run
     - Not taken. The eight edges of a grid point as eight instances with their own supplies
       and sources in one transient took 1,606 ms at (2,4) and 1,251 ms at (1,1), against
       1,090 ms and 744 ms one after another (medians of five, one core, typical corner).
     - probe decks written from the grid of the typical corner at df3ac34

The kit's models take about 0.2 s to load, which is most of a short ngspice run, but ``oscell
char`` loads them once for a cell and corner. Device evaluation is 90% of the analysis time and
grows with the instances (0.16 s for one osc_pg_1 at (2,2), 1.39 s for eight side by side), and
a deck of eight instances spends 0.48 s more on expanding and parsing its netlist, so batching
has nothing left to share.

The z3 back-end test of ``oscell/tests/solver.rs`` on a placement that z3 decides in a few
million counts is a cargo-test lever that is handled apart from this branch, so cargo test is
taken as it stands.

Projection
----------

The projection adds the nine cells still to come to the run at 4c2e705. It assumes:

- A cell takes as many transients a corner as ``oscell char`` would plan today. A
  combinational cell measures every toggle (an input in one side state that switches an
  output) rising and falling at all 25 grid points, because the state check of design review
  T3 runs every state over the whole grid.
- A flip-flop measures CLK to Q at 25 points in every state of its data inputs that stores a
  value, its asynchronous pin at 25 points in every state of the clock and data inputs, and
  setup, hold, recovery, removal and pulse width by bisection of 5 steps on 2 x 2 tables.
  Setup and hold are taken for each data input rising and falling, recovery and removal for
  the asynchronous pin, and pulse width for the clock high and low and the asynchronous pin.
  A bisection step is one transient.
- A transient costs the seconds that osc_pg_1's took at the same corner in the run, times the
  cell's devices over osc_pg_1's 14. Device evaluation grows with the devices, as the probe
  above shows (0.16 s for one instance, 1.39 s for eight).
- The three corners run two at a time. The layout steps and the FO4 decks of each cell take
  what osc_pg_1's took, two at a time.
- ``signoff run`` takes, for each cell, what it took for osc_pg_1 without its fault build,
  times the devices over 14. Two more fault builds (``generate_cut``, ``d_si_swap``) take what
  today's took.
- cargo build, cargo test, pytest and ``make backends`` do not grow.
- The block has no measured run. Its flow and its ``signoff run`` take the plan's 5 and 6
  minutes.

Device counts come from the cell's netlist where there is one, else from the kit cell named,
else from an estimate, as the table says.

Written by ``scripts/ci_projection.py`` from the log of ``.ci/run`` at 4c2e705. The steps
that do not grow took longer at c51b2fe: ``make backends`` searches muxcore too (508 s against
125 s), and cargo test holds the placement of sdffr40 (349 s against 210 s, with the machine
busier). On that log the projection comes out higher again, because every step ran slower
beside the searches on the other cores, so the table keeps the quieter run and the total below
is short of today's by about 8 minutes.

We kept ``back_ends_agree_on_a_fixed_placement_of_osc_pg_1`` on the 13-site placement of
osc_pg_1, which the design review's R27 names for the back-end comparison, though z3 takes
104,599,199 counts there (157 s on one core alone at c51b2fe, beside the other tests on the
second core). A placement that z3 decides in a few million counts would be another cell's.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 10 10 10 10

   * - Cell
     - Devices
     - Device count from
     - Transients a corner
     - Characterisation (s)
     - Layout steps and FO4 benches (s)
     - signoff run (s)
   * - osc_pg_1
     - 14
     - cells/osc_pg_1/osc_pg_1.cdl (built)
     - 200
     - 48
     - 48
     - 109
   * - osc_cla4_1
     - 48
     - estimate: eight AOI21 or OAI21 stages of 6
     - 54,400
     - 45,323
     - 48
     - 374
   * - osc_mfa_1
     - 28
     - cells/osc_mfa_1/osc_mfa_1.cdl
     - 600
     - 292
     - 48
     - 218
   * - osc_tfa_1
     - 24
     - estimate: 16-device core and two output buffers
     - 600
     - 250
     - 48
     - 187
   * - osc_xor3_1
     - 20
     - estimate: two sg13g2_xor2_1
     - 600
     - 208
     - 48
     - 156
   * - osc_dfrq_1
     - 32
     - sg13g2_dfrbpq_1
     - 330
     - 183
     - 48
     - 249
   * - osc_sdfrq_1
     - 42
     - sg13g2_sdfrbpq_1
     - 940
     - 685
     - 48
     - 327
   * - osc_sdfreq_1
     - 50
     - estimate: sg13g2_sdfrbpq_1 and a data-enable mux
     - 1,520
     - 1,319
     - 48
     - 389
   * - osc_dfsq_1
     - 32
     - sg13g2_dfrbpq_1
     - 330
     - 183
     - 48
     - 249
   * - osc_dfrq_2
     - 32
     - sg13g2_dfrbpq_2
     - 330
     - 183
     - 48
     - 249

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - Time (s)
   * - apt packages, cargo fetch
     - 2
   * - cargo build
     - 135
   * - cargo test
     - 210
   * - pytest, proofs, back ends, FO4 compare
     - 143
   * - cells, as above
     - 51,658
   * - fault builds, today's and 2 to come
     - 225
   * - block flow and its signoff run, the plan's lines
     - 660
   * - total
     - 53,033 (884 min)
   * - total without osc_cla4_1
     - 7,288 (121 min)

Seconds a transient of osc_pg_1 in that run: typ_1p20V_25C 172 ms, slow_1p08V_125C 154 ms, fast_1p32V_m40C 159 ms. osc_cla4_1 has 1,088 toggles, and 351 where G and P of a bit are never high together.

The projection is 884 minutes, 121 without osc_cla4_1, against 50. At 61be409's rates (the
same script on the log of the run at 61be409, with its one FO4 step and its lumped run under
today's step names) it was 1,709 and 189 minutes. Three things put it past the plan:

- osc_cla4_1 has nine inputs. The state check measures each of its 1,088 toggles over the
  whole grid, 54,400 transients a corner, which is also over the count limit of 4,000 of
  ``oscell char``.
- The flip-flops measure their asynchronous pin in every state of clock and data, 100 to 800
  transients a corner, and osc_sdfreq_1 alone takes 22 minutes of characterisation.
- ``signoff run`` grows by about 40 minutes over the nine cells at osc_pg_1's rate, and its
  checks are not ours to change.

This stays open as ``ci:budget`` in ``signoff/pending``.

Solver
------

osc_pg_1 replays its recorded routing at 11 sites in one z3 query with an rlimit count of
1,174,684, against a limit of four times the recorded count, and z3 answers unsat for placement
alone with the routing conditions at 10 sites with a count of 11,879 (both runs). The search
itself, ``make resolve CELL=osc_pg_1``, is not part of CI: at 2c6f41a it took 162,613 units of
CP-SAT deterministic time (thousandths) and 751 s on one core (``cells/osc_pg_1/solve.txt``).
