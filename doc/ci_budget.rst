CI budget
=========

CI must end within 60 minutes on two cores, and we plan for 50. ``make test`` prints the wall
time of every step as ``time STEP: N s``, and ``.ci/run`` runs it with two jobs, so that two
corners are characterised side by side. The figures below are from one run of ``.ci/run`` on
a clean clone of commit 15f21d3, with an empty HOME and ``taskset -c 0,1``. It took 569 s in
all and ended SIGNOFF OPEN, with only ``routed`` open.

Steps
-----

Steps that ran side by side under ``make -j2`` are marked with the same letter. Their times
overlap, so the column does not add up to the total.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Step
     - Time (s)
     - Plan line
   * - cargo fetch
     - 2
     - install and cargo build (4 min)
   * - cargo build
     - 126
     - install and cargo build
   * - solve osc_pg_1 (replay and proof at 12 sites)
     - 25
     - solve and prove all cells (10 min)
   * - extract osc_pg_1
     - 2
     - extract and characterise (14 min)
   * - char osc_pg_1 typ_1p20V_25C (a)
     - 63
     - extract and characterise
   * - char osc_pg_1 slow_1p08V_125C (b)
     - 53
     - extract and characterise
   * - char osc_pg_1 fast_1p32V_m40C
     - 60
     - extract and characterise
   * - FO4 bench, three corners (a)
     - 76
     - own tests and benches (4 min)
   * - FO4 lumped-load run, three corners (b)
     - 94
     - own tests and benches
   * - cargo test
     - 34
     - own tests and benches
   * - pytest
     - 9
     - own tests and benches
   * - proofs, FO4 compare
     - 0
     - own tests and benches
   * - signoff run, cells, with its one fault build
     - 186
     - signoff run, cells (7 min)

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
     - 62.5
   * - slow_1p08V_125C
     - 200
     - 200
     - 160,480
     - 53.1
   * - fast_1p32V_m40C
     - 200
     - 200
     - 160,480
     - 59.7

The count of time points is the same at every corner because the step windows and the
maximum steps depend only on the grid. The time is that of a core shared with the FO4 benches.

Solver
------

osc_pg_1 replays its recorded routing at 13 sites with a z3 rlimit count of 1,193,487 and
finds placement alone satisfiable at 12 sites (count 32,042). The routing query at 12 sites
stops undecided at about 24 million counts, which is ``minimal:osc_pg_1`` in
``signoff/pending``.

Outlook
-------

osc_pg_1 uses about 1.5 minutes of the 14-minute characterisation line for its three corners
on two cores. The time grows with the number of edges kept. The cells of step 3 and 4 have
more states for each arc, and only the states kept at the five search points are run over
the whole grid, so their count is known only once they are searched.
