Placement alone
===============

Placement alone (``oscell place CELL --sites N``) asks whether the devices of a cell fit a width
under every placement rule of the frame, with no routing. With the ILP back end it first lays a
placement by diffusion trails (``oscell/src/trail.rs``, design review Y5): columns left to right,
each strip continuing its trail through the net that its last device faces or breaking, with
abutment, split columns and their ways out, narrow gaps and the width checked as the columns are
laid, depth first in a fixed order and cut off where the devices left need more columns than the
width leaves. CP-SAT then confirms the placement with every column and flip fixed. Where the
trails find none within their share, a quarter of the count, CP-SAT searches the free model with
the count left. The SMT back end, the width proof's query, does not use the trails.

Runs at ffb398b
---------------

Each netlist ran on one core of its own (``taskset -c CORE``), with the default count of 60,000
(60 CP-SAT units), from its lower bound (``oscell bound``) up to its second width with a
placement (inv and inv2 up to the first):

.. code-block:: none

   oscell place CELL --sites N --place-limit 60000 --root SCRATCH

The count is on the search's scale, in thousandths of a CP-SAT unit, the trails' nodes included
at the rate below. The time is the wall time of the command.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Bound (sites)
     - Sites
     - Answer
     - Count
     - Time (s)
   * - sdffr40
     - 40
     - 26
     - 26
     - a placement by trails in 28 nodes
     - 1
     - 1.0
   * -
     -
     -
     - 27
     - a placement by trails in 52 nodes
     - 1
     - 1.0
   * - dffr30
     - 30
     - 21
     - 21
     - a placement (CP-SAT)
     - 15,649
     - 6.6
   * -
     -
     -
     - 22
     - a placement by trails in 19 nodes
     - 1
     - 0.7
   * - mfa28
     - 28
     - 17
     - 17
     - a placement (CP-SAT)
     - 17,456
     - 10.2
   * -
     -
     -
     - 18
     - a placement by trails in 16 nodes
     - 1
     - 0.4
   * - fan18
     - 18
     - 29
     - 29
     - a placement by trails in 26 nodes
     - 1
     - 0.3
   * -
     -
     -
     - 30
     - a placement by trails in 26 nodes
     - 1
     - 0.4
   * - osc_pg_1
     - 14
     - 11
     - 11
     - a placement by trails in 9 nodes
     - 1
     - 0.1
   * -
     -
     -
     - 12
     - a placement by trails in 9 nodes
     - 1
     - 0.1
   * - muxcore
     - 10
     - 6
     - 6
     - no placement (CP-SAT)
     - 106
     - 0.1
   * -
     -
     -
     - 7
     - a placement by trails in 17 nodes
     - 1
     - 0.1
   * - aoi221
     - 10
     - 7
     - 7
     - no placement (CP-SAT)
     - 407
     - 0.7
   * -
     -
     -
     - 8
     - a placement by trails in 6 nodes
     - 1
     - 0.2
   * - maj3i
     - 10
     - 6
     - 6
     - a placement by trails in 13 nodes
     - 1
     - 0.2
   * -
     -
     -
     - 7
     - a placement by trails in 2,692 nodes
     - 27
     - 0.2
   * - tgate
     - 4
     - 5
     - 5
     - a placement by trails in 3 nodes
     - 1
     - 0.2
   * -
     -
     -
     - 6
     - a placement by trails in 3 nodes
     - 1
     - 0.1
   * - inv2
     - 4
     - 4
     - 4
     - a placement by trails in 2 nodes
     - 1
     - 0.1
   * - inv
     - 2
     - 3
     - 3
     - a placement by trails in 1 node
     - 1
     - 0.1

At the bounds of dffr30 and mfa28 the trails laid their whole share, 1,500,000 nodes, without a
placement, and CP-SAT found one in 0.65 and 2.46 units. Before the trails, at 1b72808, CP-SAT left
sdffr40 undecided at 26 and 27 sites within 60 units (design review Y4, Y5).

Rate of the trails
------------------

Placement alone books 100 nodes of the trails as one count, a thousandth of a CP-SAT unit. The rate
was measured at ffb398b on mfa28 at its 17-site bound, where the trails find no placement and lay
their whole share, on one core:

.. code-block:: none

   oscell place mfa28 --sites 17 --place-limit 4000      # 100,000 nodes, then CP-SAT
   oscell place mfa28 --sites 17 --place-limit 400000    # 10,000,000 nodes, then CP-SAT

The commands took 6.61 and 37.06 s, of which CP-SAT took 5.42 and 3.80 s for the same 2.456 units.
The 9,900,000 more nodes took 32.07 s, about 309,000 a second, and CP-SAT spent 1.5 to 2.2 s a
unit, so a thousandth of a unit is worth 460 to 680 nodes. At 100 nodes a count the trails are
booked at five to seven times their time.
