# osprey-carry

Carry-path standard cells for IHP SG13G2, with layouts that a solver finds rather than a
person draws, and a registered 8-bit carry-lookahead adder that uses them. The cells sit in
the kit's 3.78 um CoreSite rows and abut sg13g2_stdcell.

| Cell | Function | Width | Views |
|---|---|---|---|
| osc_pg_1 | G = A & B, P = A ^ B | 11 sites (5.28 um) with Metal2, proved minimal; sg13g2_xor2_1 and sg13g2_and2_1 together take 13 | GDS (built), LEF, Liberty at three corners, Verilog, datasheet |

osc_mfa_1, the mirror full adder, has its netlist and `cell.toml` in `cells/osc_mfa_1` but no
layout yet: no placement of it has been routed (design review V8 and V9).

Layouts use the kit's devices (sg13_lv_nmos, sg13_lv_pmos at L = 0.13 um), taps under both
rails, Metal1 rails and pins, and Metal2 only where Metal1 cannot close a net. The width and
layer of each cell are in `cells/NAME/solve.txt`, written by the last `make resolve`. The review
of the design, with what each finding changed, is `doc/design_review.rst`, and the open items
are in `signoff/pending`. Each cell has a one-page datasheet in `doc/datasheets/`.

The solver draws from the same freedoms as the kit's hand layouts. A diffusion contact may sit
on one row or a run of rows and stop short of the rail, so another net's wire can pass over
it. A gate pad meets M1.d by itself and may sit on the gate row or, beside narrow devices, on
the row next to it. Each pin covers a point where the block router can drop a via. Two gates
sit at the contacted pitch of 0.51 um (the gate, Cnt.f on each side and the contact) unless the
node between them joins the two devices and nothing else and the other strip has such a node or
no diffusion there; then they sit at 0.31 um (the gate and Gat.b) and the node has no contact
(design review R20, X7). `tests/cases/maj3i.cdl`, the carry stage of a mirror adder, fits 6
sites that way where the contacted pitch needs 7; no library cell draws such a gap yet
(`frame:narrow_gaps` in `signoff/pending`). An NMOS and a PMOS device of different gate nets
may share a column (a split column) where each gate can end on one of two poly tracks through
the middle of the cell, and poly jogs along these tracks join it to a contact or to another
gate of its net. `tests/cases/tgate.cdl` routes at 5 sites with its transmission gate in one
split column; no library cell draws a jog yet (`frame:jogs`, design review X10). A gate of a
split column reaches metal through a pad on the row beside the gate row, which fits over an
NMOS device of up to 0.56 um and a PMOS device of up to 0.98 um, or through a jog along its
track into a neighbouring column that holds no gate of another net. Both placement models and
the width proof refuse a split column whose gate has neither, and the search draws placements
with such jogged gates after those without (design review Y1). The lower bound of a cell (`oscell bound NAME`), which the
search starts from and every placement model states, takes each strip's devices, breaks and
narrow gaps, and both strips together, where a narrow gap over one strip's series node needs
two empty columns side by side in the other strip unless that strip has a series node with
the same gates there (design review R20, X8).

osc_pg_1 still uses Metal2, which no cell of sg13g2_stdcell does. Its last search (`make
resolve` at 2c6f41a, on the frame with gaps at the uncontacted pitch, 162,613 CP-SAT units and
751 s on one core) took the Metal1 placements of 11 sites first. CP-SAT proved each of the 30
that the Metal1 pass takes in span order unroutable on Metal1 alone, and the first placement
with Metal2 routed, within its 60,000-unit limit but not to a proved optimum: 28.5 um of
Metal1 and 16.2 um of Metal2, where the layout before had 34.7 um and 15.5 um. At 12 sites the
seventh Metal1 placement routes on Metal1 alone, and the search keeps the narrower cell. Its
layout has no gap at the uncontacted pitch.

## Views

| Path | Contents | Written by |
|---|---|---|
| `lef/NAME.lef` | abstract with antenna data | `oscell write NAME` |
| `lib/osc_CORNER.lib` | NLDM Liberty, 5 x 5 tables, one file a corner | `oscell char`, `oscell lib` |
| `lib/osc_CORNER.states` | side states kept for each arc, and the slowest one at each grid point | `oscell lib` |
| `verilog/NAME.v` | function and specify delays from the typical Liberty | `oscell views NAME` |
| `doc/datasheets/NAME.md` | pins, area, delay, energy, leakage, FO4 comparison | `oscell views NAME` |

The committed views are copies of the built ones (`make views`), and `signoff run` holds them
equal. The corners are those of `signoff/osc_cells.limits.toml`: typ_1p20V_25C (mos_tt),
slow_1p08V_125C (mos_ss) and fast_1p32V_m40C (mos_ff).

## Characterisation

`oscell char NAME --corner CORNER` simulates `build/extracted/NAME.spice`, the netlist that
`signoff extract` writes, with the kit's models and one ngspice process a cell and corner.
Inputs are straight ramps. Delays are taken at 50% of VDD and slews from 20% to 80%, on a grid
of five input slews (18.6 ps to 2.51 ns) and five loads (1 fF to 300 fF).

- Every measured edge is a transient of its own, started from the DC operating point of the
  state before it.
- The side states of each arc are searched once a corner, at the middle and the four extreme
  grid points. Every state that is slowest or fastest there becomes a timing group with its
  `when`, measured over the whole grid. ngspice calls `oscell char-pick` between the search
  and the grid to make that choice.
- The other states are measured on the whole grid too, and a state that is slower or faster
  than every kept state at some grid point, by more than 1% or 1 ps, is kept as well. The
  `check_*` lines of `build/char/CORNER/NAME.counts` count the points, states, transients and
  additions of this check.
- Input capacitance is charge over swing at the middle point. Leakage is the DC supply power of
  every input state. Internal energy is the supply energy of each edge, less leakage and the
  CV2 of the load it charges, shared equally between outputs that switch together.
- A transient runs for its input ramp, 0.5 ns and a time in proportion to the load. The search
  allows 40 kOhm times the load. The grid then allows 1.5 times the slowest settling that the
  search measured at 300 fF, and takes a hundredth of that settling time as its largest step
  where this is longer than 9.88 ps. A transient whose outputs are not within 1% of VDD at the
  end of its window stops the run. The `settle_ohms` and `step_ohms` lines of the `.counts` file
  give the grid's figures.
- Limits are counts (transients, edges a grid point, points a transient), never seconds.

## FO4 bench

`benches/fo4.sp` drives each cell through two sg13g2_inv_1 and loads each output with four,
as in Design of a CLA-type adder (bachelor thesis), section 5. The kit cells that our cells are
compared with, sg13g2_xor2_1 (for P of osc_pg_1) and sg13g2_and2_1 (for G), and the plain
inverter run the same way in `benches/fo4_kit.sp`. The rows are split over the two decks so
that the two CI jobs share them. `benches/fo4_lumped.sp` is the second simulation: the same
cells with each load replaced by four inverter input capacitances, each the charge that an
inverter input draws up to its 50% crossing. It runs at the typical corner only, where A to G
rise and fall of osc_pg_1 differ by 18%, and `benches/fo4_compare.py` holds the two edge by edge
within 3% there.

## Commands

    make                  # replay and write every cell, extract, characterise, views: build/
    make views            # copy the built LEF, Liberty, Verilog and datasheets over the committed ones
    make fo4              # the FO4 bench, its lumped-load run and the comparison
    make test             # the cargo and pytest tests, the proofs, the back-end check, the FO4 check, then signoff run
    make resolve CELL=osc_pg_1 [JOBS=4] [BACKEND=ilp|smt]   # search a cell's layout again, and the records of its netlist faults
    make compare          # every cell and test netlist searched with each back end first: doc/studies/backends.rst

A build never searches. `oscell solve NAME` checks the placement and routing recorded in
`cells/NAME/solve.txt` against the model of today's netlist, rules and frame in one z3 query,
and fails with a message naming the stale `solve.txt` if the model refuses it. The file names
each routed element by its kind and lattice coordinates (`strap 2 pmos 3 4` is the strap on
diffusion column 2 over rows 3 and 4) and each net by name, so a frame that gains element
kinds still reads it. It then asks a
fresh z3 process whether any placement fits one site less, which is the width proof. That
query also holds the routing conditions that every layout meets: at no cut between two
columns do more signal nets have terminals on both sides than the 12 tracks that cross it (a
Metal1 wire and a Metal2 span on each row), and no gate sits between two narrow gaps,
where none of its pad positions would clear both neighbouring gates. Every replay checks these conditions on the
recorded placement too, and fails if they refuse it (design review R18). `oscell place NAME
--sites N [--backend ilp|smt]` asks placement alone at one width.

The search is an offline step. `make resolve CELL=NAME` starts at the placement lower bound
(`oscell bound NAME`) and works on one count for the whole search, 300,000 units of CP-SAT
deterministic time (about half an hour of one core). On its first visit a width gets an eighth
of the count. The Metal1 pass takes a quarter of a visit and the Metal2 pass the rest, and each
pass draws placements on at most half of its part. Placements are drawn in rounds of four, from
the diffusion-trail search first (each confirmed by CP-SAT with every column fixed) and then by
CP-SAT in order of net span. Each is checked as its routing model is built: a model that unit
propagation and probing show no routing can meet is refused before any file is written, booked
at 200 units, and a cut learned from the devices around the refused spot keeps the same pattern
out of later rounds at that width and route mode (design review Y7, R23). The placements left
wait in a pool, each negotiated as it joins (design review Y8), and are routed before the next
round, the negotiated ones first in the order drawn and then the others by the rules their
negotiation left broken; those a visit does not reach carry into the next. A placement once started is routed at the whole limits, because
CP-SAT and z3 keep nothing of a stopped query. Each placement is routed by the back end named
first (ilp unless `BACKEND=smt`), and a routing that it leaves undecided at its whole limit goes
to the other back end. Both back ends first negotiate a routing over the route model
(`oscell/src/negotiate.rs`), and where one meets every rule, CP-SAT starts from it as a complete
hint and shortens the wire within 20 units, and z3 takes it as the assumption of its first check
(design review Y8). Both draw on the one count, at 6,700 z3 rlimit counts a CP-SAT unit
(`doc/studies/backends.rst`). A width left undecided is passed over. Once a wider width routes,
the undecided widths under it are taken up again, widest first, each with an equal part of what
is left, and the search keeps the narrowest width that routed. A line on standard error reports
every placement and every visit of a width, with the count used and the count of the search.
`solve.txt` keeps the outcome and count of each width, and the search's counts apart from the
replay's; `search.json` also gives the refusals, their count and wall time, and the cuts.

A cell may name its stages in `cell.toml` (`solve.stages`, a list of device-name lists that
holds every device once), as a designer floorplans the carry and sum stages of a mirror adder
or the latches of a flip-flop. The search then keeps the devices of a stage in neighbouring
columns, in an order of the stages that the placement model chooses, and claims nothing about
a width that only staged placements were tried at. The width proof ignores stages. The scale
netlists have stage lists beside them (`tests/cases/NAME_stages.toml`).

`JOBS` placements of the pool are routed side by side only where the visit holds every one of
them at its whole limit. Counts are booked in the order drawn, as one job would spend them, and
the cuts of a round apply from the next round on, so the answer does not depend on `JOBS`
(design review X1, R26). At the default count no visit holds that much, so a search uses one
core whatever `JOBS` is.

A planted fault that patches a cell's netlist (a patch under `tests/faults/` that changes
`cells/NAME/NAME.cdl`) carries the faulty cell's `solve.txt`, so its build replays in seconds.
`make resolve CELL=NAME` searches the patched copy as well, with the same options, and writes
the patch again from the clean files and the copy.

There are two back ends. The SMT form is run by z3 and adds connectivity as cuts while z3
answers. The ILP form is written as MPS and run by the OR-Tools `solve` binary on CP-SAT with
one worker, and joins each net by a single-commodity flow. Limits are counts (z3 rlimit, CP-SAT
deterministic time), never seconds, and an undecided answer is never a pass. `make compare`
searches every cell and test netlist from scratch twice, once with each back end first, and
writes `doc/studies/backends.rst`. Search uses ilp first unless told otherwise: in the study at
4bf224e only the search with ilp first reached the 11 sites of osc_pg_1, and the negotiated hint
of design review Y8 shortens CP-SAT's routing within 20 units. In `make compare` at 1d69697, before the hint,
both back ends reach 11 sites for osc_pg_1 (ilp first in 1,047 s, smt first in 1,148 s), 8 for
aoi221, the width of the kit's sg13g2_a221oi_1, 6 for maj3i and 8 for muxcore. Neither routes
the larger test netlists within the search's count of 300,000 CP-SAT units:

| Netlist | Devices | Lower bound (sites) | Searched from scratch at 1d69697, ilp first / smt first | Nearest kit width (sites) |
|---|---|---|---|---|
| mfa28 | 28 | 17 | none up to 21 / none up to 23 | 25, the kit-cell full adder of `benches/kit_full_adder.toml` |
| dffr30 | 30 | 21 | none up to 33 / none up to 28 | 27, sg13g2_dfrbpq_1 |
| sdffr40 | 40 | 26 | none up to 34 / none up to 38 | 35, sg13g2_sdfrbpq_1 |

Of the placements that reached CP-SAT, two were refused in its presolve (sdffr40, smt first). dffr30's placements are refused
while their models are built (all 1,060 that the search with ilp first drew), and mfa28's
accepted Metal2 placements leave CP-SAT undecided at its 60,000 units and z3 after it
(`doc/studies/refusals.rst`). These are `scale:mfa28`, `scale:dffr30` and `scale:sdffr40` in
`signoff/pending`.
Placement alone (`oscell place`) first tries a placement by diffusion trails, laid column by
column, which CP-SAT then confirms, and searches with CP-SAT where the trails find none within
their share of the count (design review Y5). It decides the bounds of all three within 60 units:
mfa28 at 17 and dffr30 at 21 by CP-SAT, sdffr40 at 26 by trails (`doc/studies/placement_alone.rst`).
`make template` measures the kit again.

## Tools

| Tool | Use |
|---|---|
| Rust 1.95.0 and cargo | `oscell`, the solver front end, characteriser and view writers |
| z3 (Debian package `z3`) | the SMT back end, replays and width proofs |
| OR-Tools `solve` (`/opt/or-tools/bin/solve`, or `$OSCELL_SOLVE`) | the ILP back end (CP-SAT on MPS) |
| ngspice 45 | characterisation (`oscell char`) |
| Icarus Verilog and Yosys | the tests of the Verilog models |
| KLayout Python (`$PYTHON_EXE`) | `scripts/measure_template.py` |
| Python 3.11 with pytest | the Python tests and `benches/fo4_compare.py`, in `build/venv` |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, the cell template, models |
| `signoff` | the project's sign-off: extraction, the FO4 bench runs, and `signoff run` |

z3 comes from the machine's Debian package, not the z3-solver wheel. `oscell` runs the z3
binary and records its rlimit counts, so the counts in `solve.txt` belong to one z3 build; the
Debian package is what the machine and CI share, while a wheel would bring another build and
shift every count.

`signoff run signoff/osc_cells.toml` judges the library. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
