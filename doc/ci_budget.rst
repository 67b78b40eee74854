CI budget
=========

CI must end within 60 minutes on two cores, and we plan for 50. ``make test`` prints the wall
time of every step as ``time STEP: N s``, and ``.ci/run`` runs it with two jobs, so that two
corners are characterised side by side. The figures below are from one run of ``.ci/run`` on
a clean clone of commit cac8d41, with an empty HOME and ``taskset -c 0,1``, while four other
cores of the machine ran ``make compare`` and one ran a search. It took 1,024 s in all and
ended SIGNOFF OPEN, with only ``routed`` open.

Steps
-----

The build steps up to the FO4 runs ran two at a time under ``make -j2``, so their times
overlap and the column does not add up to the total.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Step
     - Time (s)
     - Plan line
   * - cargo fetch
     - 3
     - install and cargo build (4 min)
   * - cargo build
     - 151
     - install and cargo build
   * - solve osc_pg_1 (replay and proof at 10 sites)
     - 3
     - solve and prove all cells (10 min)
   * - extract osc_pg_1
     - 4
     - extract and characterise (14 min)
   * - char osc_pg_1 typ_1p20V_25C
     - 78
     - extract and characterise
   * - char osc_pg_1 slow_1p08V_125C
     - 59
     - extract and characterise
   * - char osc_pg_1 fast_1p32V_m40C
     - 44
     - extract and characterise
   * - FO4 bench, three corners
     - 58
     - own tests and benches (4 min)
   * - FO4 lumped-load run, three corners
     - 97
     - own tests and benches
   * - cargo test
     - 295
     - own tests and benches
   * - pytest
     - 15
     - own tests and benches
   * - back ends from scratch on inv, inv2 and aoi221 (``make backends``)
     - 164
     - back-end comparison on small cells
   * - proofs, FO4 compare
     - 0
     - own tests and benches
   * - signoff run, cells, with its one fault build
     - 198
     - signoff run, cells (7 min)

The own tests, benches and the back-end comparison take about 7.5 minutes against their
4-minute line. Most of it is the solver tests of cargo test, which run two at a time. The longest are osc_pg_1 at 13 sites with both back ends, where z3 needs about 205M
counts (design review W4), the kit's placement of aoi221 routed with and without straps short
of the rail, and the search-order tests, which search inv2 with one and three jobs and with a
count of 8,000 units. ``make backends`` searches aoi221 from scratch once with each back end
first, on 200,000 CP-SAT units each, and both route it at 8 sites. The total stays far inside
the budget, so we keep them whole.

Characterisation
----------------

Each corner is one ngspice process, with one thread. Every measured edge is a transient of its
own that starts from the DC operating point of the state before it, so the count of
transients equals the count of edges. Five grid points are run first with every side state,
and the other twenty with the states kept. osc_pg_1 keeps every state, because it has one state
for each input, output and sense.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Corner
     - Transients
     - Edges
     - Time points
     - ngspice (s)
   * - typ_1p20V_25C
     - 200
     - 200
     - 160,480
     - 78.1
   * - slow_1p08V_125C
     - 200
     - 200
     - 160,480
     - 58.4
   * - fast_1p32V_m40C
     - 200
     - 200
     - 160,480
     - 44.4

The count of time points is the same at every corner because the step windows and the
maximum steps depend only on the grid. The time is that of a core shared with the FO4 benches.

Solver
------

osc_pg_1 replays its recorded routing at 11 sites in one z3 query with an rlimit count of
1,174,684, against a limit of four times the recorded count, and z3 answers unsat for
placement alone with the routing conditions at 10 sites with a count of 12,268. The search
itself, ``make resolve CELL=osc_pg_1``, is not part of CI: at 2c6f41a it took 162,613 units of
CP-SAT deterministic time (thousandths) and 751 s on one core (``cells/osc_pg_1/solve.txt``).

Outlook
-------

osc_pg_1 uses 181 s of ngspice for its three corners, about 3 minutes of the 14-minute
characterisation line on two cores. The time grows with the number of edges. The cells of
steps 3 and 4 have more side states for each arc, and the state check of design review T3
runs every sensitising state over the whole grid, so their counts are known only once they
are characterised.
