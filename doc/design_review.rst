Design review
=============

Each row is a way the plan or the library can fail, what it costs, what we changed, and the
test or run that shows the change holds. Rows R1 to R13 come from the review of the plan before
any design work. Rows S1 onwards were found while building.

Severity: *blocks* (nothing after it can run), *breaks* (a requirement is not met), *costs*
(time or area, no wrong result).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The template script was to stop when two kit cells disagree, but the flip-flops, latches
       and several gates (dfrbp_1, mux4_1, nor2b_1 and more) differ in NWell and pSD, so it
       would never write a template.
     - blocks
     - Values come from a fixed list of drive-1 gates that agree; every other kit cell is
       measured and listed in ``[differ]``. Measuring found that buf_1 and xnor2_1 (pSD side),
       o21ai_1 (NWell side) and a21oi_1 (one VDD tap contact) differ as well, so they are listed
       rather than used.
     - ``tests/python/test_template.py``: kit values (rails 0.44 um, NWell 1.75 um, pSD
       1.76 um, dfrbp_1 listed), a garbled and a truncated GDS, a reference cell moved 0.05 um.
   * - R2
     - Spare cells are removed by synthesis or lengthen the scan chain.
     - blocks
     - A ``spare_out`` port driven by the spare chain's own register.
     - Step 5 (block); ``unbuilt:block:osc_add8`` in ``signoff/pending``.
   * - R3
     - No routed block until late in the plan.
     - breaks
     - The block is routed in step 5 with kit stand-ins.
     - Step 5; ``osc_cells:routed`` stays pending until then.
   * - R4
     - A functional planted fault makes characterisation fail, which counts as no catch.
     - breaks
     - A fault build remakes only the layout of its cell.
     - The ``poly-to-contact rule dropped`` fault builds only ``oscell`` and osc_pg_1; the two
       functional faults come with their cells (``unbuilt:fault:*``).
   * - R5
     - A 0.69 RC hand check cannot tell a swapped rise and fall.
     - breaks
     - A second simulation with a lumped load, edge by edge within 3 %.
     - ``make fo4`` (``benches/fo4_compare.py``); ``tests/python/test_fo4_compare.py``: the
       lumped rise and fall exchanged, and no arc with edges more than 10 % apart, both fail.
   * - R6
     - The CI budget had no margin.
     - costs
     - 50 minutes planned, step times printed by ``make test``.
     - ``make test`` prints ``time STEP: N s`` for every step; ``doc/ci_budget.rst`` comes
       with the first characterisation.
   * - R7
     - An upward width search repeats the hardest query.
     - costs
     - The search starts at the committed width; counts go to ``cells/NAME/solve.txt`` and
       the next solve allows four times as much.
     - ``cells/osc_pg_1/solve.txt``; the proof test of each cell.
   * - R8
     - One undecided proof stops the whole build.
     - costs
     - The proof is a per-cell test (``oscell proof``); a miss must be listed as
       ``minimal:NAME`` and the build goes on with the layout found.
     - ``oscell/tests/solver.rs``: a proof count limit too small to decide reports
       ``undecided`` and ``oscell proof`` fails for an unlisted cell.
   * - R9
     - cargo cannot run with an empty HOME.
     - blocks
     - ``RUSTUP_HOME=/root/.rustup``, ``CARGO_HOME`` inside the clone, toolchain pinned to
       1.95.0, ``cargo fetch --locked``, pytest in ``build/venv``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R10
     - Rules without a JSON key (M2.c1) and minimum-area rules were outside the model.
     - breaks
     - M2.c1 is read from ``sg13g2_maximal.drc`` by name. Metal2 ends are grown until a
       jumper between neighbouring rows meets M2.d; every Metal1 island is held to M1.d by the
       router. Gate pads now meet M1.d by themselves where the rows beside them leave room (W2).
     - ``oscell/tests/solver.rs``: ``gate_pad_meets_its_area_alone`` (the kit's M1.d, the
       largest pad at its own area, and one grid step past it, which is grown with wire) and
       ``metal2_jumper_is_grown_to_its_area``.
   * - R11
     - Characterisation as first planned takes hours.
     - blocks
     - 5 x 5 tables. The side states are searched once a corner, at the middle and the four
       extreme grid points, and the rest of the grid is run only in the states kept. One ngspice
       process a cell and corner, with one thread, a fixed seed and count limits on transients,
       edges and points.
     - ``doc/ci_budget.rst`` (200 transients a corner for osc_pg_1);
       ``oscell/tests/char.rs`` (a case just past each count limit).
   * - R12
     - ``write_path_spice`` cannot build the path deck.
     - breaks
     - ``oscell path`` writes the deck.
     - Step 7 (``unbuilt:study:path``).
   * - R13
     - The minimality query is a pigeonhole problem.
     - blocks
     - The placement model states each strip's width bound (devices plus the fewest diffusion
       breaks) as a linear constraint on ``width_sites``.
     - ``oscell/tests/solver.rs``: the one-site-less query of ``tests/cases/fan18.cdl``
       answers unsat within a count of 25,000 (5,273 measured).
   * - R14
     - A fault that changes a netlist needs a full solve inside its build: with one G device cut
       from osc_cla4_1 the recorded placement names a device that no longer exists, and a
       search of a 40-device cell can take longer than the whole fault step.
     - breaks
     - Builds only replay (R15), so such a fault carries the faulty cell's ``solve.txt`` in its
       patch, written by ``make resolve`` on the patched copy and marked as generated. The D
       and SI swap exchanges two pin names and replays by net name. Both faults come with
       their cells (steps 4 and 6).
     - ``unbuilt:fault:generate_cut`` and ``unbuilt:fault:d_si_swap`` in ``signoff/pending``
       until then, and the ``faults`` check of ``signoff run`` once they are built.
   * - R15
     - The width never stepped down: if a denser frame still accepted the old routing, a build
       replayed it at the old width, and if the frame renumbered its elements, every build
       searched again, up to 30 core-minutes a cell.
     - breaks
     - The search is an offline step, ``make resolve CELL=NAME``, which starts at the placement
       lower bound and steps up until a placement routes. Its result is committed. ``oscell
       solve`` only replays ``solve.txt`` in one z3 query and fails with a message naming the
       stale file if the model refuses it.
     - ``oscell/tests/solver.rs`` (``changed_frame_refuses_the_recorded_routing``: Metal1 rows
       moved half a pitch, the build fails naming ``cells/inv/solve.txt``, writes no layout
       and no proof, and searches nothing); osc_pg_1 at 11 sites with its proof at 10 (V2).
   * - R16
     - ``signoff run`` holds a delay to the slowest side state that its ``when`` allows, so a
       fast-state group without a full ``when`` is compared with the slow state and fails.
     - breaks
     - Built in step 2 (row T1): one timing group for each side state that is slowest or
       fastest at a search point, each with a ``when`` and ``sdf_cond`` that fix every side
       input, measured in that state.
     - ``arcs`` of ``signoff run`` on A to P of osc_pg_1 (B = 0 and B = 1); the characteriser
       test ``keeps_slowest_and_fastest_in_both_orders``. For cells with more than one side
       input, the kept states are checked against every state at each grid point (T3).
   * - R17
     - A width comparison of both back ends needs a full search by each, which does not fit
       CI, and a width that one back end leaves undecided would show as a difference.
     - costs
     - CI compares the back ends from scratch on the test netlists of up to 10 devices (inv,
       inv2, and aoi221 under a search limit) and on a fixed Metal1 placement of osc_pg_1 at 13
       sites (``tests/cases/osc_pg_1_13.toml``). The committed placement at 11 sites needs
       Metal2, which z3 does not route within the 60M counts of a CI test. The full comparison
       is ``make compare``, and an undecided width is a listed miss.
     - ``make backends`` in ``make test``; ``back_ends_agree_on_a_fixed_placement_of_osc_pg_1``
       in ``oscell/tests/solver.rs``; ``doc/studies/backends.rst``.
   * - R18
     - Third review. The proof's cut condition would count Metal1 rows, diffusion and poly as
       the tracks that cross a cut between columns, but osc_pg_1's net ``nand`` crosses from
       x = 2.02 to 3.26 um on Metal2 alone, so such a condition calls a real layout impossible
       and an ``unsat`` at one site less could be false.
     - breaks
     - The proof's query at one site less carries two routing conditions, and every replay
       checks them on the recorded placement, fixed in the same model at its own width, so a
       condition that a routed layout breaks fails the build. Cut condition: at each cut
       between two lattice slots, the signal nets with a terminal wholly on each side are no
       more than the tracks that cross it, one Metal1 wire and one Metal2 span on each of the 6
       rows and the two poly jog tracks (14), counted whether or not the frame at that width
       has lanes or split columns, because a layout one site narrower may use them. A gate reaches from the diffusion column on its left to
       the one on its right, where its pad may sit over its own poly; a shared diffusion region
       is one terminal. Pad condition: no gate column has a narrow gap on each side, because
       none of its pad positions, on the gate row or on the rows beside it, clears the poly of
       both neighbouring gates by Gat.b (the pad's poly comes 0.095 um from each), and without
       poly jogs its gate could not be reached. The frame of a placement narrows gaps from
       the left under the same rule. A first form of this condition, which let a gate between
       two narrow gaps take a pad beside the gate row over a narrow device, let the search at
       2c6f41a offer such placements of mfa28 that the route model refused at once. With 14
       tracks the cut condition decides nothing on today's cells (osc_pg_1 has at most 3 nets across a cut); it is the frame
       that later, sharper counts (rows taken by straps of other nets) will use.
     - ``routing_conditions_hold_on_every_routed_layout``,
       ``one_more_net_across_a_cut_than_tracks_is_refused``,
       ``routing_conditions_refuse_a_placement_outside_the_cell`` and
       ``a_gate_between_two_narrow_gaps_has_no_pad`` in
       ``oscell/tests/solver.rs``; the replay of every committed cell.
   * - R19
     - Third review. With a gate pitch that depends on the gap, a contacted gap taken from
       ``contact_offset`` would shrink to 0.29 um under the poly-to-contact fault, every gate
       would move and the fault's build would no longer replay.
     - breaks
     - The contacted pitch is ``contacted_pitch`` in ``lattice.rs`` (the gate, Cnt.f on each
       side and Cnt.a, 0.51 um), a term of its own, and ``contact_offset`` now only places the
       diffusion contacts that the layout draws. The fault drops Cnt.f from ``contact_offset``
       alone: the frame, the recorded layout and its replay stay as they are, and only the
       contacts move onto the gates. The patch was written again against today's ``lattice.rs``.
     - The ``faults`` check of ``signoff run`` in CI.
   * - R20
     - Third review. Summing the least gap of 0.37 um for every device puts osc_pg_1's NMOS
       strip at 9 sites against a true 11, and the query at 10 sites is a pigeonhole problem
       again.
     - breaks
     - Built. A gap over a series node of two devices and nothing else is uncontacted, at the
       pitch of the gate and Gat.b (0.31 um; the kit's sg13g2_dlhq_1 uses 0.37 um), where the
       other strip has such a node or no diffusion at that gap, and it saves 0.20 um. The strip
       bound of both placement models and of ``oscell bound`` is the contacted sum less one
       saving for each such node of the strip: 11 sites for osc_pg_1, whose NMOS strip has one
       (n1), and 6 for ``tests/cases/maj3i.cdl``, which has one in each strip. The bound holds
       only while a break is one column, so a rule set with wider breaks gets no narrow gaps.
     - ``oscell/tests/solver.rs``: ``the_strip_bound_keeps_osc_pg_1_at_eleven_sites``,
       ``a_narrow_gap_saves_a_site``, ``an_uncontacted_gap_needs_a_node_of_two_devices_alone``,
       ``both_placement_models_take_the_narrow_gap``; the proof of every committed cell.
   * - R21
     - Third review. ``solve.txt`` named routing elements by their index in the frame, so a
       frame that gains element kinds renumbers them, every committed cell needs a new search,
       and a fault patch that carries a faulty cell's ``solve.txt`` no longer replays.
     - breaks
     - ``solve.txt`` names each routed element by its kind and lattice coordinates
       (``strap 2 pmos 3 4``, ``pad 3 -1 1``) and each net by name, one element a line. A
       name that the frame lacks, or a net that the netlist lacks, fails the build as a stale
       ``solve.txt``. The frame of this change renumbered every element, and osc_pg_1 was
       searched again on it. ``make resolve CELL=NAME`` of a cell that a patch under
       ``tests/faults`` changes in its CDL also searches the patched copy, with the same
       options, and writes the patch again: its header, the netlist part, and the faulty
       record against the clean one just written. A patch whose first line does not call it a
       deliberate test bug, that no longer applies, or that also patches files outside the
       cell stops the search with its name.
     - ``oscell/tests/solver.rs``: ``a_frame_with_one_more_kind_replays_osc_pg_1`` (the
       committed record replays on today's frame and on one without straps short of the rail,
       whose elements are numbered differently, to the same layout);
       ``changed_frame_refuses_the_recorded_routing``; the replay of osc_pg_1 in every build;
       ``resolve_writes_the_fault_record_again`` (a fault of ``tests/cases/inv.cdl`` written
       for the test: the netlist part alone is refused as stale, the rewritten patch replays,
       a second search writes it byte for byte, and a patch without its header line or with
       a stale netlist part stops ``resolve``).
   * - R22
     - Third review. A fallback from one back end to the other has no cap: about 36 placements
       of mfa28 a width, each at z3's 60M limit, would take about 80 minutes over four widths
       against a 30-minute search.
     - costs
     - One count for the whole search, 300,000 CP-SAT units by default, on which both back
       ends draw at 6,700 z3 rlimit counts a CP-SAT unit. The rate is the ratio of the two
       back ends' counts a second over the searches of ``make compare`` at 292b18c that ran
       longer than a second, and ``doc/studies/backends.rst`` states it with the rate of its
       own run. A routing that the first back end leaves undecided at its whole limit goes to
       the other one, and every limit is cut to the count left, so the search stops at its
       count. It may end a little past it, because a solver stops a little after its limit: fan18
       ended 3,182 CP-SAT units past its 300,000 in ``make compare`` at 4bf224e, and the
       inverter of the tests below one unit past its 30 (z3 gets 27 units after the draw, its
       negotiation and CP-SAT's unit, starts from the negotiated routing and stops 1,201 counts
       past them), and stack3's search with a revisit at 7,000 units ends at 7,001. This stays
       open as ``search:count_overshoot``.
     - ``oscell/tests/solver.rs``: ``fallbacks_stop_within_a_solver_step_of_the_one_count`` and,
       ignored as the listed miss, ``fallbacks_stop_at_the_one_count`` (the inverter with a
       CP-SAT routing limit of 1 and a search of 30 units: z3 takes the routing with what is
       left) and ``a_search_with_a_revisit_stops_at_the_one_count``;
       ``a_routing_that_ilp_leaves_undecided_goes_to_smt`` (the same routing with the whole
       count is routed by z3, and the record's count is the CP-SAT count plus the z3 count at
       the rate).
   * - R23
     - Fourth review. A cut learned from a refusal can remove a placement that routes: mfa28's
       refusal at 19 sites (X11) rests on gates B and A between narrow gaps, and a cut on those
       devices alone also removes the same devices where the frame narrows another gap first
       and the pads clear. A cut from a Metal1-only refusal would remove the Metal2 layout of
       the same placement.
     - breaks
     - ``oscell/src/learn.rs``. A refusal names the elements it rests on: those of the broken
       rule and, through the reason kept for every value that propagation or probing set, of
       every rule that forced them. Their x span, widened by two gate columns on each side,
       gives the window, and the cut names which device with which flip holds each gate column
       of each strip in it, or none. A window that starts past the left side also names the
       narrow gaps at and left of its first column (their count, and whether that gap is one),
       so every x in it is fixed. The cut covers the window of every frame that ``framed``
       tried (X11), and none is learned where a frame could not hold the placement or a jog
       track element of the refusal could take another net from a split column elsewhere
       (``route::grows_with_splits``). Cuts are kept per width and route mode, and a width that
       runs dry under them is drawn again without them and learns no more. Cuts from the left
       side go into both placement models; the others, and all of them, filter what is drawn.
       Not covered: a net whose terminals merge in one region outside the window is not
       routed there, so the wires of the window lose it as a candidate in one placement and
       not in another; the cut does not name that, which is why cuts steer the search only and
       never enter the width proof.
     - ``a_cut_learned_from_a_refusal_excludes_another_placement_with_the_same_facts``
       (mfa28 at 17 sites, a window from column 3),
       ``a_cut_from_the_left_side_goes_into_both_placement_models`` (dffr30 at 22 sites),
       ``placements_that_hold_a_learned_cut_are_refused`` (the first cuts of dffr30's drawing,
       each on another placement with the same facts) and
       ``committed_and_test_layouts_hold_no_cut_that_their_drawing_learns`` (three rounds at
       each recorded width learn no cut at these cells) in ``oscell/tests/solver.rs``.
   * - R24
     - Fourth review. With placements drawn until a share is spent and four of five refused,
       a share could be spent on drawing with congested placements never routed, or one
       width's routings past its share could take most of the count.
     - breaks
     - No cap on placements a width. A visit gives the Metal1 pass a quarter of its share and
       the Metal2 pass the rest, and a pass draws on at most half of its part, each query cut
       to what is left of that half. Placements are drawn in rounds of four; each is checked
       for a refusal as its frame is built, and the others wait in the pass's pool, which is
       routed in the order drawn before the next round is drawn and carries into the next
       visit. A routing once started runs at its whole limit, cut only by the count left in the
       search. The trail search of Y5 draws first, each of its placements confirmed by CP-SAT
       with every column fixed, until it has none left within 1,000 counts a draw or CP-SAT
       refuses eight of its placements in one draw; CP-SAT's enumeration by span follows.
     - ``an_undecided_width_is_taken_up_again_after_a_wider_one_routes`` (stack3 at 7,000
       units) and ``refusals_are_booked_on_the_count`` in ``oscell/tests/solver.rs``.
   * - R25
     - Review at 61be409. One cell took 1,218 s of CI on two cores in the review's run. The corners
       already ran side by side, every FO4 row shared one deck and the slow solver tests used
       fixed placements, yet each further cell adds about 580 s of step time at osc_pg_1's rates
       (characterisation 251, FO4 194, arcs 137), so nine more cells come to about 64
       minutes before the block, and osc_pg_1 is the cheapest cell to characterise.
     - breaks
     - The grid's transient windows and largest steps are sized by load from the settling
       that the search measures at 300 fF, which takes osc_pg_1 from 160,480 time points a
       corner to about 98,000 and its characterisation from 171 s to 107 s of ngspice on one
       core. The FO4 rows run in two decks (``fo4``, ``fo4_kit``) that the two jobs share, and
       the lumped run only at the typical corner, among the build steps. ``.ci/run`` took 783
       s at 4c2e705 against 991 s at 61be409 on the same machine. Several grid points in one
       ngspice run was probed and not taken: ``oscell char`` loads the models once a corner,
       and a deck of eight instances took longer than the eight transients one after another.
       ``scripts/ci_projection.py`` projects the library from each cell's edge count and the
       measured seconds a transient, with bisection for the flip-flops: 884 minutes, 121
       without osc_cla4_1, whose 1,088 toggles the state check of T3 measures over the whole
       grid. This stays open as ``ci:budget``. The back-end test stays on the 13-site placement
       of osc_pg_1 that R27 names, where z3 takes 104,599,199 counts, rather than move to a
       placement of another cell that z3 decides in a few million.
     - ``doc/ci_budget.rst`` (the runs named there); ``oscell/tests/windows.rs``
       (``sized_windows_keep_every_figure_of_osc_pg_1``, 32 edges at four points of the slow
       corner against the search's windows, within 0.5% or 0.2 ps and 0.5% or 0.1% of
       C VDD\ :sup:`2`; ``a_factor_of_two_a_swapped_edge_or_a_step_past_tolerance_disagrees``);
       ``grid_windows_follow_the_slowest_settling_at_the_largest_load``,
       ``grid_windows_fail_without_a_settling_time``, ``windows_and_steps_by_load`` and
       ``measures_straight_ramps_by_hand`` in ``oscell/src/char.rs``; the lumped-corner tests
       of ``tests/python/test_fo4_compare.py``; ``tests/python/test_ci_projection.py``;
       ``ci:budget`` in ``signoff/pending``.
   * - R26
     - Fourth review. With three jobs, placements two and three are drawn before the refusal
       of the first is known, while one job learns its cut first, so the layouts differ.
     - costs
     - Drawing never depends on the jobs. The cuts of a round apply from the next round on,
       and placements are routed side by side only where the visit holds each at its whole
       limit, with their counts taken in the order drawn.
     - ``one_job_and_three_draw_the_same_placements_and_cuts`` (dffr30 at 8,000 units, every
       placement refused and a cut learned from each) and ``one_job_and_three_give_the_same_gds``
       in ``oscell/tests/solver.rs``.
   * - R27
     - Fourth review. At the committed 11-site Metal2 placement of osc_pg_1, CP-SAT is undecided
       at 60 units and z3 at 60M counts, so a back-end comparison there cannot pass, yet the
       plan named that placement for CI.
     - costs
     - The plan names the fixed 13-site Metal1 placement of ``tests/cases/osc_pg_1_13.toml``,
       where both back ends decide, as the project already ran (R17). Since both back ends start
       from the negotiated routing (Y8), each routes the committed placement within a search's
       routing limits, and CI runs that as well.
     - ``back_ends_agree_on_a_fixed_placement_of_osc_pg_1`` and
       ``both_back_ends_route_osc_pg_1s_committed_placement_from_the_negotiated_routing`` in
       ``oscell/tests/solver.rs``, and ``make backends`` in ``make test``.
   * - S1
     - A placement and routing model solved as one z3 query did not finish for 14
       transistors in a minute, at any width up to 14 sites.
     - blocks
     - Placement and routing are solved apart. Placements come in order of net span; each is
       routed with its terminals fixed, and connectivity is added as cuts while z3 answers.
       The width proof needs placement alone.
     - Every solve's log in ``build/cells/NAME/solve.log``.
   * - S2
     - With gate contacts in one row at a 0.51 um gate pitch, two neighbouring gate pads
       cannot both turn away from a diffusion column, so Metal1 can cross the gate row only
       once in a run of gate columns, and a crossing inside the cell cuts Metal1 in two.
       osc_pg_1 first came out at 13 sites with Metal1 alone.
     - costs
     - The Metal1 pass put every net that must cross at an end of the devices, until the
       denser frame made the rule too tight (W5), and keeps the channel density at three
       (X5). The Metal2 pass adds Metal2 lanes with vias and jumpers.
       osc_pg_1 is built at 11 sites with Metal2 (V2, W5). Of the denser frame of hand
       layouts, gate contacts on the rows beside the gate row (V10) and straps that stop short
       of the rail (W1) are built; gate pitch by gap and poly jogs are not.
     - ``cells/osc_pg_1/solve.txt`` (width, Metal2); ``doc/studies/backends.rst``.
   * - S3
     - A gate pad moved onto the diffusion column left a gap to its own gate line: the gate
       floated and LVS failed.
     - breaks
     - The pad's poly reaches back over the gate line.
     - ``drc`` and ``lvs`` of ``signoff run``.
   * - S4
     - Two gate contacts of one net in neighbouring columns, both turned inwards, came
       0.12 um apart (Cnt.b).
     - breaks
     - Contacts are shapes of the routing model, held to Cnt.b like metal.
     - ``drc`` of ``signoff run``.
   * - S5
     - The Metal1 minimum-area cut treated a Metal2-only run as a Metal1 island of no area,
       so every Metal2 jumper was refused and no cell could use Metal2.
     - breaks
     - Islands are formed from elements that have Metal1.
     - ``oscell/tests/solver.rs`` (``two_inverters_need_metal2``): two inverters at four sites
       route only with Metal2.
   * - S6
     - A routing search of minutes on every CI run, and a fault build that must solve again.
     - costs
     - ``solve.txt`` keeps the placement and routing, and every build replays them in one
       query (R15). The fault ``poly-to-contact rule dropped`` changes where diffusion contacts
       are drawn, not the routing model, so its build replays the routing and fails DRC on
       Cnt.f.
     - The step times that ``make test`` prints; the ``faults`` check.
   * - T1
     - Second review, case 1. The plan measures each arc in its slowest side state only, and the
       fast corner's tables serve hold, which needs the least delay: a path can pass STA hold and
       fail on silicon when the other state is faster (A to P of osc_pg_1: A rising with B = 0
       against A falling with B = 1).
     - breaks
     - Every side state that is slowest or fastest for either output edge at one of the five
       search points gets a timing group of its own, with its ``when`` and ``sdf_cond``, and
       is measured on the whole grid in that state. The state check of T3 adds any other
       state that is slower or faster than these at a grid point. STA takes the greatest
       group for setup and the least for hold.
     - ``oscell/src/char.rs`` (``keeps_slowest_and_fastest_in_both_orders``); ``arcs`` of
       ``signoff run`` on A to P of osc_pg_1 with B = 0 and B = 1.
   * - T2
     - Second review, case 2. A 16-transistor transmission-function adder drives CO from CI
       through a pass gate, so the CI driver charges CO's external load, which a fixed CI pin
       capacitance cannot describe; a ripple of four such cells is slower than STA adds up.
     - breaks
     - osc_tfa_1 keeps its 16-transistor core and buffers S and CO inside the cell. Not built
       yet.
     - ``unbuilt:cell:tfa_buffers`` and ``unbuilt:cell:osc_tfa_1`` (step 8).
   * - T3
     - Second review, case 3. Replacing an arc's side state for the whole table when another
       state is slower at one extreme point leaves other points faster than a delay already
       measured, where the states cross (common in XOR cells); the path study cannot see it.
     - breaks
     - Each kept state is measured over the whole grid and written as its own group, so STA
       finds the slowest kept state at every point. ``lib/osc_CORNER.states`` records, for each
       arc and output edge, the slowest kept state at each grid point for the path deck.
       The states that the search does not keep are measured at the other 20 grid points as
       well, and every sensitising state is then compared with the kept ones at all 25
       points for both output edges. A state that is slower than every kept state, or
       faster, by more than 1% of the kept delay or 1 ps, whichever is greater, is kept too:
       it gets its own group, and its reason in the ``.states`` file names the edge and
       point. A state without a delay at a checked point stops the run. The check costs 40
       transients for each toggle (an input in one side state) that no kept state uses, so
       every toggle takes 50 transients a corner: 600 for a full adder (12 toggles), where
       the search alone takes 120. Each arc and sense of a full adder has two states, which
       the search keeps as slowest and fastest unless they tie at every search point, so the
       check adds transients there only for such a tie. ``build/char/CORNER/CELL.counts``
       shows that the check ran (``check_points``, ``check_states``, ``check_transients``,
       ``check_added``). osc_pg_1 has one state a sense, and its Liberty and ``.states``
       files are unchanged at the three corners.
     - ``oscell/src/char.rs`` (``state_check_finds_states_off_the_search_points``,
       ``state_check_picks_the_worst_in_both_orders``, ``state_check_margin``,
       ``state_check_fails_on_a_missing_or_garbled_delay``,
       ``full_adder_measures_every_state_on_the_grid``); the counts in ``oscell/tests/char.rs``
       (``inverter_is_characterised``); ``lib/osc_CORNER.states``; ``arcs`` of ``signoff run``.
   * - T4
     - Second review, case 4. The LEF listed no antenna data, so a router could not check or
       repair the antenna ratio of a long wire to an input pin.
     - breaks
     - Every input pin carries ``ANTENNAMODEL OXIDE1`` and ``ANTENNAGATEAREA``, every output
       ``ANTENNADIFFAREA``, on Metal1 as in the kit's LEF, summed from the drawn channels and
       diffusion regions of the solved layout.
     - ``oscell/tests/solver.rs`` (``inverter_solves_and_proves``): 0.2418 um2 of gate and
       0.6324 um2 of drain, worked out from the device sizes and the contacted pitch; these are
       the kit's own figures for sg13g2_inv_1.
   * - U1
     - One transient a grid point, walking every arc, left weakly driven stack nodes where
       the walk's history put them. In osc_pg_1 the OAI node ``m`` sat 0.2 V under its DC level
       of 1.02 V before A rose with B = 0, and the table gave 100.5 ps where a run from the DC
       operating point gives 103.4 ps (typical corner, 96.6 ps slew, 1 fF). ``arcs`` of
       ``signoff run`` saw the same arc 2.3 to 2.8% fast at three points.
     - breaks
     - Every measured edge is a transient of its own that starts from the DC operating point of
       the state before it. osc_pg_1 takes 200 short transients a corner instead of 25 long
       ones, in less ngspice time (55 s against 70 s), because the set-up steps between arcs
       are gone. The worst table error in ``arcs`` fell to 1.2%.
     - ``oscell/src/char.rs`` (``every_toggle_rises_and_falls_from_its_own_state``); ``arcs``
       of ``signoff run``.
   * - U2
     - With a maximum step of exactly 10 ps and ramp corners on a picosecond grid, ngspice
       reached one ramp corner 1e-21 s early and stopped with "timestep too small" (osc_pg_1,
       typical corner, B falling with A = 0).
     - blocks
     - The maximum step is 9.87654 ps, which does not divide the grid. A transient that stops
       early is refused by its length, whatever the log says.
     - ``oscell/src/char.rs`` (``an_output_that_never_crosses_fails`` includes a transient
       that stops early).
   * - U3
     - At 1 fF an output edge lasts about 12 ps, and 20%-80% read between steps of 10 ps came
       out 2 to 3 ps long. ``arcs`` failed two slews at the fast corner by more than its 2 ps.
     - breaks
     - The smallest load is run with a maximum step of 2.47 ps. Against a run at 0.1 ps the
       slews then agree within 0.2 ps.
     - ``arcs`` of ``signoff run``.
   * - U4
     - The lumped load of the FO4 check was first four times an inverter's input capacitance
       taken as charge over the whole swing (3.10 fF at the typical corner). Every lumped
       delay came out 8 to 24% slow (the FO4 inverter rise 23.7%), because that charge
       includes the Miller and inversion charge that the load inverters draw after the
       driving output has crossed 50%. The 3% check could not pass on a correct bench.
     - breaks
     - The lumped capacitance is the charge that an inverter input draws up to its own 50%
       crossing (2.18 fF rising and 2.20 fF falling at the typical corner), measured in the
       same run for each edge direction. The whole-swing figures are still printed
       (``inv_cin_swing_*``). The worst edge is then -2.6% (sg13g2_xor2_1 rise, fast corner).
       The lumped delays come out slightly fast, because the capacitance is measured on the
       sharper edge of the driver chain.
     - ``make fo4`` (``benches/fo4_compare.py``), and the stretch rows of ``signoff run``.
   * - V1
     - With z3 4.13.3, a check inside a push scope keeps the smaller ``:rlimit`` of an earlier
       check in another scope. Every placement query after the span search ran with 2M counts
       instead of 40M, and placements were given up before any was routed.
     - breaks
     - Every query is a check at base level. A span bound is a named literal passed to
       ``check-sat-assuming``.
     - ``oscell/tests/solver.rs`` (``every_check_spends_its_own_limit``: seven pigeons in six
       holes decide after a 1,000-count check of the same query).
   * - V2
     - The plan took 12 sites as the placement width of osc_pg_1. Placement alone fits at 11
       sites (z3 answers sat at 11 and unsat at 10, and ``oscell bound`` gives 11), so a
       routing at 12 could not have closed the proof with a placement query.
     - breaks
     - The ILP search routes osc_pg_1 at 11 sites with Metal2 on the second placement it
       tries, and the proof at 10 sites is the placement query.
     - ``oscell proof osc_pg_1`` in ``make test`` (``cells/osc_pg_1/solve.txt``: proof count
       2,069); ``drc`` and ``lvs`` of ``signoff run``.
   * - V3
     - Two shapes closer than their spacing were allowed together only through an auxiliary
       for each shared net. osc_pg_1 at 11 sites with Metal2 had 21,759 such binaries, and
       CP-SAT found no routing in 300 units of deterministic time.
     - costs
     - The rule is written as clauses: the two shapes carry one net, and for each shared net a
       third shape of that net covers the gap. Both back ends read the same clauses.
     - ``oscell/src/clause.rs`` tests; ``oscell/tests/solver.rs``.
   * - V4
     - Metal2 lanes stood on every lattice slot, 0.255 um apart, under the Metal2 pitch, so
       neighbouring lanes always conflicted and the Metal2 model held twice the vias and
       jumpers that could be used together.
     - costs
     - Lanes stand on the diffusion slots only, 0.51 um apart. The inv2 search fell from 20.6
       to 7.3 units of deterministic time, and osc_pg_1 routed at 11 sites. Vias on gate
       slots are no longer offered.
     - ``two_inverters_need_metal2`` in ``oscell/tests/solver.rs``; ``drc`` and ``lvs`` of
       osc_pg_1.
   * - V5
     - The search limits were first set as if a unit of CP-SAT's deterministic time took about
       a second. On the loaded eight-core machine of the first ``make compare`` it took four to
       six: the ILP search of aoi221 ran 3,558 s within 600 units, and a CI comparison held to
       40 units ran 547 s, because the last routing before the limit still got its own full
       60 units.
     - costs
     - Search limits of 300 units (ILP) and 1.2G rlimit (SMT), and near the end of the budget
       each routing gets only what is left. Because that is known only in order, the batch is
       then routed one placement at a time, and the answer still does not depend on
       ``JOBS``. The CI comparison of aoi221 is held to 25 units.
     - ``make backends`` step time in ``doc/ci_budget.rst``; ``two_inverters_need_metal2``
       (one and three jobs).
   * - V6
     - None of the three scale netlists of ``tests/cases`` (aoi221, mfa28, dffr30) routes from
       scratch within about 30 core-minutes with either back end. One row of gate contacts lets
       Metal1 cross the gate row only at the ends of a run of gates (S2): the Metal1 pass has no
       placement at all for mfa28 and dffr30, whose outputs and inner nets need more crossings,
       and no routing in 30 placements of aoi221 at 8 sites. The Metal2 pass then stops at its
       limits, each routing undecided at 60 units of CP-SAT's deterministic time, or, for z3,
       the placement query itself undecided at 40M rlimit. The kit's a221oi_1 takes 8 sites
       with Metal1 alone.
     - breaks
     - Partly built. Gate pads may sit on the row beside the gate row (V10), and straps may
       stop short of the rail (W1), with which aoi221 routes at 8 sites on Metal1 alone with
       both back ends. mfa28 and dffr30 still do not route within 30 core-minutes
       (``doc/studies/backends.rst`` at 292b18c). Gate pitch by gap, poly jogs between an NMOS
       and a PMOS gate of one net, the search order of the architecture and ``solve.order``
       groups for the larger cells are not built. osc_mfa_1 still has no layout (V8, V9).
     - ``scale:mfa28`` and ``scale:dffr30`` in ``signoff/pending`` with their counts;
       ``doc/studies/backends.rst``; ``make backends`` for aoi221.
   * - V7
     - Both search passes offer only the placements that the ``solve.order`` groups of
       ``cell.toml`` allow, yet a pass that ran out of placements marked its width unplaceable
       or unroutable. A replay then reported a width proof from a search that had seen part of
       the placements.
     - breaks
     - With order groups such a width is undecided. The proof stays the z3 placement query
       without the groups.
     - ``oscell/tests/solver.rs`` (``an_ordered_search_proves_nothing_about_a_width``: inv with
       MN0 ordered before MP0 has no ordered placement at 3 sites, which is undecided, and
       the proof fails).
   * - V8
     - All eleven routed nets of osc_mfa_1 at once find no routing on hand-made placements in
       the order of the mirror adder's Euler paths, at 17 sites (no empty column inside) and at
       19, 21 and 25 sites (empty columns before the S inverter, between the carry and the sum,
       and between the carry's two B devices). CP-SAT gave no answer in any run we made, with
       or without the objective, each stopped at its count or after up to 30 minutes on one
       core, and none in 120 units with its interleaved LNS workers on one thread. z3 stopped
       at its 40M check limit on the 19, 21 and 25-site placements.
       A probe build that held each net within one gate pitch of its terminals proved the
       17-site placement unroutable in 454 units. Before presolve, 45,950 of the 17-site
       model's variables are flows; after it, the 19-site model holds 38,510 variables and
       115,103 constraints.
     - breaks
     - None yet. Routing one net at a time (V9) was built and taken out again.
     - ``unbuilt:cell:osc_mfa_1`` in ``signoff/pending``.
   * - V9
     - Commits c2e1d89 to f34abfb routed one net at a time when all nets at once were
       undecided within a quarter of a placement's count: each net in the model of the nets
       before it with their wires fixed, and a net that found no room again together with
       them, from a CP-SAT solution hint of their wires. Routed so, osc_mfa_1 stops at the
       second to the ninth net on every placement tried
       above, in four net orders, with 4 or 15 units for each net. The nets routed first box in
       the pads of a later one: on the 25-site placement, after B and CO_N, a probe found that
       one pad of A had a single open shift, cut off from the other three pads of A. Routing
       the blocked net again together with all the nets before it, from a hint of their wires,
       sometimes works (A with the seven nets before it at 19 sites, in 32 units), but the next
       net then stops the same way. At 19 sites the pad of A beside CO_N's diffusion is boxed
       in by CO_N, whose NMOS and PMOS diffusion must meet across the gate row between the
       pads of A and CI. With an empty column beside each CO_N and S_N diffusion (20 and 21
       sites), CO_N and S_N route first and then cut B's pads into two groups. With every
       device at most 0.56 um (NMOS) and 0.98 um (PMOS), so that every pad may leave the gate
       row, A still stops after B and CO_N at 17, 19 and 21 sites. A probe build that kept a
       way out to Metal2 for every terminal of the nets after the turn (a wire, a via and a
       Metal2 run) stopped at A after B and CO_N at 17, 19 and 25 sites, and at B at 21 sites,
       so the earlier nets cut the later ones off in Metal2 as well.
     - breaks
     - Taken out again in 1ad209b, with the solution hint: it routed nothing that all nets
       at once did not, and it left all nets at once a quarter of their count. A later net kept
       its terminals and one wire touching each, which is not enough to keep a way out, and a
       way out to Metal2 is not enough either. The remedy is a router that lets nets share
       elements at a rising cost until they agree (negotiated congestion), whose answer CP-SAT
       then completes from a hint. It is not built.
     - ``unbuilt:cell:osc_mfa_1`` in ``signoff/pending``.
   * - V10
     - A gate pad on the gate row can leave only by the gate column above or below it, or
       along the gate row to a neighbour of its own net, so a row of gate columns leaves the
       pads few ways out (S2, V6).
     - costs
     - A gate pad may sit on the row beside the gate row where every placed Activ keeps Cnt.e
       from its contact and Gat.d from its poly, which allows NMOS up to 0.56 um and PMOS up
       to 0.98 um in and beside its column. These pads come at the end of the frame, so that
       recorded routings keep their element numbers. No committed layout uses one yet, so CI
       checks none in ``drc`` or ``lvs``, and the row stands in ``signoff/pending``. A via
       stacked on a centred pad was tried as well (c2e1d89 to f34abfb) and taken out again in
       1ad209b, because no routing used it and it was never drawn. One probe, an inverter of
       0.42 and 0.84 um built by a probe binary that offered no pad on the gate row, came out at
       3 sites with its pad on the row below, shifted right, and passed ``drc`` and ``lvs`` of
       ``signoff run``. With devices of 0.42 and 0.84 um, two inverters now route at 4 sites on
       Metal1 alone, where those of the kit's widths need Metal2. Since W2 osc_pg_1 draws pads
       on the row above the gate row, which ``drc`` and ``lvs`` of ``signoff run`` check, so
       ``frame:pad_levels`` has left ``signoff/pending``. Its layout from ``make resolve`` at
       2c6f41a draws one there (``pad 3 -1 1``) and one on the diffusion column to the left of
       its gate (``pad 0 -2 0``); no library cell draws a pad on the row below, a centred pad
       or, since that layout, a pad on the diffusion column to the right (``frame:pad_shapes``).
     - ``oscell/tests/solver.rs`` (``pads_beside_the_gate_row_keep_clear_of_diffusion``: 0.56
       and 0.98 um are offered, 0.565 and 0.985 um are not;
       ``narrow_inverters_cross_on_metal1_alone``: inv2 of 0.42 and 0.84 um at 4 sites on
       Metal1, with a pad beside the gate row); ``drc`` and ``lvs`` of osc_pg_1.
   * - V11
     - The kit's Liberty gives sg13g2_a22oi_1 an area of 10.8486 um2 in every corner file,
       where its LEF size gives 2.88 x 3.78 = 10.8864 um2. A sum of Liberty areas for the
       kit-cell full adder of ``benches/kit_full_adder.sp`` comes to 45.3222 um2 instead of
       45.36 um2.
     - costs
     - The kit's files are not ours to change. The adder's area is taken from the LEF sizes in
       ``benches/kit_full_adder.toml``, and the finding stands in ``signoff/pending``.
     - ``tests/python/test_kit_full_adder.py`` (LEF widths and area).
   * - W1
     - Every strap ran to the rail end of its diffusion, so two inner nets that interleave in
       a strip could not pass each other on Metal1. On the kit's placement of sg13g2_a221oi_1
       (``tests/cases/aoi221_kit.toml``) p2 lies on diffusion columns 1 and 3 and p1 on 2 and 5,
       and CP-SAT proves that placement unroutable with straps that run to the rail.
     - breaks
     - A strap contacts its diffusion on any run of the strip's rows and goes on to the rail
       end only when the run holds the row nearest the rail. Supply diffusion takes such a run,
       because its tie meets the strap there. The route model offers a strap only where a
       contact fits over the narrowest diffusion of the region, and keeps each contact Cnt.f
       from every gate. The strap's width gives the contact its M1.c1 endcap at the sides, and
       the deck's M1.c1 lets the two other sides fall to M1.c (0 um), so a strap over one row
       is as tall as the row wire and holds its contact on the row. aoi221 now routes from
       scratch at 8 sites, the kit's width, on Metal1 alone, with 7 sites proved impossible:
       11,336 thousandths of CP-SAT time and 33 s with ilp, 61,085,413 counts and 60 s with
       smt (``doc/studies/backends.rst`` at 292b18c, one core each). The placement that ilp
       routes is the kit's. Its layout, with a single contact
       on p1 under p2's wire, passed ``drc``, ``lvs`` and ``lef`` of ``signoff run`` in a probe
       configuration. No library cell draws a strap short of the rail yet, so CI checks none.
     - ``oscell/tests/solver.rs`` (``inner_net_passes_over_a_single_row_contact``: the kit's
       placement is infeasible with rail-bound straps and routes on Metal1 with a short one;
       ``strap_contacts_keep_their_distance_from_the_gates``: Cnt.f one grid step larger than
       the frame allows offers no strap); ``make backends`` (aoi221 from scratch with both
       back ends); ``frame:short_straps`` in ``signoff/pending``.
   * - W2
     - A gate pad was the contact with its M1.c1 endcap on every side, 0.26 um square and
       0.068 um2, so every lone gate pin needed a stub wire to meet M1.d, and the router found
       that only through an area cut after an answer.
     - costs
     - A pad grows in grid steps until it meets M1.d, as far as the wires of the rows beside it
       and the pads of the next gates allow (0.32 um). At the kit's 0.09 um2 it is 0.30 um
       square. A strap or pad that is still under M1.d must touch Metal1 of its own net, which
       the model states as a clause, not a cut. A 0.30 um pad comes 0.165 um from a via
       landing on the row beside it at a neighbouring lane, under M1.b, so such a via must
       carry the pad's net.
     - ``oscell/tests/solver.rs`` (``gate_pad_meets_its_area_alone``).
   * - W3
     - A pin's access point was held by clauses outside the flow, so a wire that covered the
       point could sit apart from its net until a cut found it.
     - costs
     - The access points of each signal pin are a terminal group of its net, joined to the
       Metal1 elements that cover the point. The ILP flow and the z3 cuts reach a pin like a
       strap or a pad, and a group takes exactly one access point.
     - Every search and replay; ``inverter_solves_and_proves`` (the pin label of the layout).
   * - W4
     - With the frame of W1 to W3, z3 needs more cut rounds on the same placement. On the fixed
       13-site placement of osc_pg_1 (``tests/cases/osc_pg_1_13.toml``) it routed within the
       60M counts of a routing before, and now takes 204,717,062 counts and 195 s, over about
       480 rounds in which each answer leaves 10 to 20 pieces of nets apart. CP-SAT routes the
       same placement to its optimum in 15 units.
     - costs
     - The back-end test on that placement gives z3 300M counts, which costs about three minutes
       of one core in CI. z3 still routes aoi221 from scratch within CI's 120M.
     - ``back_ends_agree_on_a_fixed_placement_of_osc_pg_1``; ``doc/studies/backends.rst``.
       The committed placement is routed by both back ends from the negotiated routing (Y8).
   * - W5
     - The Metal1 placement pass still asked each net that crosses the gate row to cross at an
       end of the devices (S2). With straps short of the rail a crossing inside the cell leaves
       rows free above it, but the pass did not offer such placements, and osc_pg_1 had no
       Metal1 placement at 11 sites. The placement that routes there with Metal2 is unroutable
       on Metal1 alone (CP-SAT, 0.3 units).
     - costs
     - The rule is gone from both placement models, and the Metal1 pass keeps only the channel
       density. osc_pg_1 now has Metal1 placements at 11 sites, but the 30 that the pass takes
       in span order are each unroutable on Metal1 alone, so the cell stays at 11 sites with
       Metal2. At 12 sites its sixth Metal1 placement routes on Metal1 alone. aoi221's kit
       placement now comes third at 8 sites, so its search takes 30,676 units instead of
       11,336.
     - ``cells/osc_pg_1/solve.txt`` (``search.widths``); ``doc/studies/backends.rst``.

   * - W6
     - ``oscell resolve --help`` took ``--help`` for the cell name and stopped on
       ``cells/--help/--help.cdl``; an unknown option after the cell was refused only when it
       came with a value.
     - costs
     - Options may come before or after the command and cell. ``--help`` and ``-h`` print the
       usage and exit 0. An unknown option, a missing value, a count that is not a number, a
       cell name that starts with ``-`` and an unknown command stop with the usage and a
       reason that names the word, before any file is read.
     - ``oscell/tests/cli.rs`` (each case on an empty root, which must stay empty).
   * - W7
     - ``tests/python/test_compare_backends.py::test_failed_run_names_the_run`` passed only with
       ``PYTHONUNBUFFERED`` set. The fake ``oscell`` of the test held its stdout in a block
       buffer and wrote it after its stderr line, where the real ``oscell`` writes stdout a
       line at a time, so the script read the wrong last line.
     - costs
     - The fake writes stdout a line at a time, as the real one does. The script was right.
     - The test under ``env -i``; it still fails when the script reports another line.
   * - W8
     - ``layout.rs`` used ``solve::Solution``, ``solve.rs`` used ``route`` and ``route.rs`` used
       ``layout::device_activ``, so the crate could not be read from the top down.
     - costs
     - ``device_activ`` and the gate poly of a placement live in ``place.rs``, which layout,
       route and solve all read.
     - The ``use crate::`` lines of the five modules: layout reads solve, solve reads route,
       route reads place, and none of them reads back.
   * - X1
     - ``JOBS`` placements are routed side by side only where the pass holds every query of the
       batch at its whole limits, because a limit cut to the count left depends on what the
       placements before it spent. A first visit holds an eighth of the count, 37,500 units,
       against 98,956 for one placement (30,000 to place, 60,000 to route, 60M z3 counts as
       8,956 units), so a search at the default count never batches.
     - costs
     - Not changed. The answer must not depend on ``JOBS``, and a search uses one core. The
       batch is kept for searches with a larger count, and the log names each one.
     - ``oscell/tests/solver.rs``: ``one_job_and_three_give_the_same_gds`` (inv2 with a count
       of 10M: two Metal1 placements side by side with three jobs, the same ``solve.txt`` and
       GDS as with one).
   * - X2
     - The first search of this order stopped a routing at the end of the width's share and
       took it up again on the next visit, but CP-SAT and z3 keep nothing of a stopped query,
       so the work began again from the start. With 25,000 units (the old ``make backends``
       count) every routing of aoi221 from 8 to 13 sites was stopped, and no width was
       decided.
     - costs
     - A share only stops new placements. A placement once started is routed at its whole
       limits, cut only by the count left in the search, so a visit may run past its share by
       one placement.
     - ``an_undecided_width_is_taken_up_again_after_a_wider_one_routes`` (inv2 with 8,000
       units: 4 sites does not start its Metal2 routing, 5 sites routes, and 4 sites then
       routes with Metal2).
   * - X3
     - A wider width does not help a placement taken in span order, because the least span
       packs the devices as at the narrower width and leaves the new columns empty at the
       side. aoi221's first Metal1 placement at 9, 10 and 11 sites is unroutable each time
       (13,732, 14,099 and 10,119 units), so a search that passes over 8 sites early spends
       its count for nothing. With the share cutting the Metal1 pass at two thirds, aoi221
       found no layout in 48,000 units.
     - costs
     - Each width takes every Metal1 placement (up to 30) before its Metal2 pass starts, and
       the first visit holds an eighth of the count. ``make backends`` gives each search
       200,000 units, so aoi221's first visit reaches the third Metal1 placement at 8 sites,
       which routes. Placements that use the room of a wider width belong to the search's draws
       (``unbuilt:search:refusals``).
     - ``make backends`` (aoi221 at 8 sites with either back end first).
   * - X4
     - The fallback takes routings only. A placement query that the first back end leaves
       undecided at its whole limit ends that pass. In ``make compare`` at 4bf224e CP-SAT left
       the Metal2 placement queries of dffr30 undecided at 21 and 22 sites (30,000 units each),
       and z3, tried first, left those of mfa28 undecided from 17 to 19 sites and those of
       dffr30 from 21 to 25 (40M counts each).
     - costs
     - Not changed. Placement alone at 28 to 40 devices is decided since Y5; the search's
       placement queries are ``unbuilt:search:refusals``.
     - ``doc/studies/backends.rst`` (misses); ``scale:mfa28`` and ``scale:dffr30`` in
       ``signoff/pending``.
   * - X5
     - The Metal1 placement pass still allows no more than three nets across any cut between
       columns, a rule set for the frame in which every strap ran to the rail. In ``make
       compare`` at 4bf224e it left mfa28 without a Metal1 placement at 17, 18 and 19 sites
       and dffr30 at 21 and 22, so those widths went straight to Metal2.
     - costs
     - Not changed. Whether a frame with straps short of the rail holds more nets across a cut
       is a question for the routing conditions of the width proof, which count the free
       Metal1 rows of a cut (R18). A probe with five nets allowed (a
       scratch build of 4d231c0, not committed, one core each, stopped after 20 minutes) gave
       mfa28 Metal1 placements at 17 to 21 sites and dffr30 at 22 to 24. CP-SAT proved each
       first placement unroutable on Metal1 alone in 6,045 to 11,493 units, but every
       placement query ran to its 30,000-unit limit, because the least span was never proved,
       so a first visit held one Metal1 placement. The speed of the placement queries is the
       next lever.
     - ``doc/studies/backends.rst`` (the misses of mfa28 and dffr30); ``scale:mfa28`` and
       ``scale:dffr30`` in ``signoff/pending``.
   * - X6
     - Routing with Metal2 at 28 and 30 devices is not decided within one routing's limits.
       Every Metal2 placement of mfa28 at 17 to 19 sites and of dffr30 at 23 and 24 that
       ``make compare`` at 4bf224e routed was left undecided by CP-SAT at 60,000 units and by
       z3, whose routing stops at its first undecided check of 40M counts, short of its 60M
       limit. A probe with the placement limit at 5,000 units (the same binary with
       ``--place-limit 5000``, one core each, stopped after 25 minutes) reached these
       routings sooner and left them undecided as well. Placement alone is quicker: CP-SAT
       with ``stop_after_first_solution`` on the Metal2 placement models of that run found a
       placement of mfa28 at 17 and 18 sites within one unit and of dffr30 at 22 sites in
       46.5 units, and decided nothing at 21 sites in 60.
     - costs
     - Not changed here. The denser frame and the placement model of step 3 came after it
       (X7 to Y5), and the scale rows stay open.
     - ``scale:mfa28`` and ``scale:dffr30`` in ``signoff/pending``.
   * - X7
     - A placement says which devices abut, but not which of its uncontacted gaps are drawn
       narrow, and searching both forms of every such gap would double the placements for each
       series node.
     - costs
     - Every gap that may be narrow is drawn narrow, taken from the left, except that no gate
       column gets a narrow gap on each side (R18): ``place::narrow_gaps`` reads them from the
       placement, and the frame of that placement (``place::frame_of``) takes as many gate
       columns as then fit the width. The placement models let a gap be narrow only where it
       may be and never two neighbouring gaps, and taking such gaps from the left narrows at
       least as many as any choice that a model can make, so a placement that fits its model
       fits its frame. A narrow gap leaves no room for a centred gate pad
       on either of its gates (the pad's poly would come 0.095 um from the other gate), so a
       layout that needs one there goes to the next width instead. The same rule decides
       every replay, so ``solve.txt`` records nothing more.
     - ``a_narrow_gap_saves_a_site``, ``a_pad_nearer_than_gat_b_to_another_gate_is_not_offered``
       and ``a_gate_between_two_narrow_gaps_has_no_pad`` in ``oscell/tests/solver.rs``;
       ``frame:narrow_gaps`` in ``signoff/pending``.
   * - X8
     - Placement alone was not decided near the lower bound at 30 and 40 devices. With
       ``oscell place`` (the ILP placement model without its span, with the first column used,
       mirror images excluded and no two neighbouring empty columns) dffr30 was undecided at
       its 21-site bound after 60 CP-SAT units, and the 40-device ``tests/cases/sdffr40.cdl``
       at 26 to 29 sites; z3 left sdffr40 undecided at 26 and 30 sites after 40M counts.
     - costs
     - Each strip's bound ignored the other. The bound of both strips together
       (``Problem::joint_bound``) counts, over the used columns, each strip's empty columns:
       at least its breaks, and one more for every narrow gap that the other strip's series
       node makes over them; a gap narrow in both strips needs series nodes whose gates match.
       sdffr40 needs 24 columns in each strip and its two PMOS nodes match no NMOS node, so
       its bound was 27 sites, not 26, until the split columns of X10 let any two series nodes
       share a gap and made it 26 again. After this change (runs at
       the commit that added it, one core) dffr30 has a placement at 21 sites in 46.4 units and
       mfa28 at 16 in 0.5, but sdffr40 stays undecided at 27 to 30 sites after 60 units each
       and has a placement at 31 in 14.0; one CP-SAT run on the model at 27 sites, stopped by
       its 40-minute time-out, decided nothing either. A probe (not committed) of the Euler
       trails of each strip as a first placement, with odd nets paired at random, trails in random order and
       sense, and the two strips aligned by a shortest alignment that lets an NMOS and a PMOS
       device share a column only on one gate net, found 30 columns (33 sites) for sdffr40,
       22 (25) for dffr30 and 16 (17) for mfa28 after 4,000 tries, each wider than CP-SAT's
       placement, and was dropped. The levers not yet built: NMOS and PMOS devices of one gate
       net as one column pair, and symmetry breaking among interchangeable devices (no case
       here has any). Split columns (X10) widened the placement space at 235753b: dffr30 has a
       placement at 21 sites in 0.8 units and sdffr40 at 28 in 12.4, but sdffr40 is undecided
       at 26 and 27 after 60 units each, and mfa28, whose 16-site placement took 0.5 units
       before, is now undecided at 16 and has one at 17 in 2.1.
     - ``both_strips_together_bound_the_width`` and
       ``placement_alone_of_dffr30_is_decided_within_its_count`` in ``oscell/tests/solver.rs``;
       ``placement_alone_of_mfa28_is_decided_within_its_count`` there, which passes since Y4,
       and ``placement_alone_of_sdffr40_is_decided_within_its_count``, which passes since Y5.
   * - X9
     - An NMOS and a PMOS gate of different nets in one column (a split column), each with its
       pad beside the gate row over its own strip, do not route. A probe (not committed) let the
       placement models put them together where both devices leave room for such a pad, and
       drew each device's gate poly only as far as its pad. It made dffr30's placement alone
       at 21 sites decidable (a placement in 2.7 CP-SAT units) and sdffr40's at 27 (17.6 units).
       But on a transmission gate with its clock inverter (NMOS gate CK, PMOS gate ckn, 420 and
       640 nm wide), CP-SAT proved every split placement unroutable in 1 to 20 units at every
       width from 5 to 12 sites, while the placement with the two gates in neighbouring columns
       routes at 8. The two pads sit on the rows just below and above the gate row. A pad 0.30 um
       wide centred on its gate leaves 0.025 um to the vertical Metal1 on each diffusion column
       beside it (M1.b asks 0.18 um), and a shifted one less on one side, while both nets of
       the gate (A and Y) must go from one strip to the other on those columns.
     - breaks
     - The probe was dropped. A gate of a split column needs its contact away from its own
       column, joined to it by poly along the middle of the cell, which the poly jogs of X10
       give.
     - X10.
   * - X10
     - The kit joins an NMOS and a PMOS gate at different x by poly through the middle of the
       cell, so that a transmission gate, whose two gates are different nets, takes one column,
       and its gates are contacted elsewhere (X9).
     - breaks
     - Two poly tracks run through the middle band at the gate row less and plus 0.155 um, half
       the gate length and Gat.b, so that they are exactly Gat.b apart. The frame offers a jog
       along a track between neighbouring lattice slots, a step between the tracks at a slot,
       a rise where a split column's gate line meets its own track, and a gate contact on a
       track (``jog nmos 3``, ``step 4``, ``rise 2 pmos``, ``jogpad 5 -1`` in ``solve.txt``).
       Both placement models let an NMOS and a PMOS device of different gate nets share a
       column where each gate, with its Gat.c end cap, ends on its own track (NMOS up to 0.93
       um, PMOS up to 1.35 um). A split column's gate poly stops at the far side of its track.
       Jogs carry only the gate nets of split columns and keep Gat.b from other nets' gate poly
       and Gat.d from Activ. Two contacts that overlap without being one shape are never both
       used, because the first probe of a jogged layout failed CntB.a1 there. The joint bound
       of R20 and X8 now lets any series node of one strip share a narrow gap with any of the
       other, because a split column joins devices of two gate nets: sdffr40's bound is 26
       sites again, and the crossed form of maj3i in the joint-bound test is no longer proved
       at 6. ``tests/cases/tgate.cdl`` routes at 5 sites with its transmission gate in one
       split column (``oscell resolve tgate --limit 30000`` at 2901aa3, 30,001 units, 140.6 s,
       with Metal2), CK reaching the inverter's column on the NMOS track, and that layout
       passed ``drc``, ``lvs`` and ``lef`` of ``signoff run`` in a probe configuration. A jog
       contact's Metal1 is 0.30 um wide, so it blocks the vertical Metal1 of the diffusion
       columns beside it, as the pads of X9 did.
     - ``a_jog_nearer_than_gat_b_to_another_gate_is_not_offered``,
       ``a_transmission_gate_routes_in_a_split_column``, ``both_strips_together_bound_the_width``
       and ``element_names_read_back`` in ``oscell/tests/solver.rs``; ``frame:jogs`` in
       ``signoff/pending``.
   * - X11
     - Narrow gaps two apart leave the two gate columns between them one pad position each on
       the gate row, each shifted away from its narrow neighbour and so towards the other, where
       the two overlap. On a 19-site placement of mfa28 that ``make compare`` at 235753b
       offered, narrow gaps at diffusion columns 4 and 6 leave gate B (column 4) only
       ``pad 4 1 0`` and gate A (column 5) only ``pad 5 -1 0``, and CP-SAT refused the routing
       in presolve. Most Metal2 placements of mfa28 in that run, at 18 to 21 sites, were refused
       the same way, at a count of 0. A pad beside the gate row would separate them, but the
       frame offers none there for these devices.
     - breaks
     - Mended by the refusal of Y7. ``solve::frame_of`` builds the frame that every search,
       replay and view uses: the gaps narrowed left to right as before, and if that routing
       model is refused while it is built, the same frame with one narrow gap fewer, dropped
       from the right, that still holds the placement and is not refused. A routable placement
       is never refused, so every committed layout keeps its frame. On this placement the mend
       keeps gap 4 and widens gap 6, and the model is then not refused. The frames tried are
       not booked on the search's count; each is one model build (0.5 s for mfa28 at 19
       sites). An earlier probe that kept such a pair out of the frame by a placement rule,
       in both placement models, still narrowed both gaps here (column 5's PMOS is narrow
       enough for a pad beside the gate row, but the neighbouring diffusion keeps that pad
       from being offered), so the rule was not put in the placement models.
     - ``two_gates_between_narrow_gaps_keep_a_pad_each`` in ``oscell/tests/solver.rs``.
   * - Y1
     - Review at 61be409. ``tests/cases/muxcore.cdl``, the inverting core of a two-input mux
       with its select inverter, whose pull-up pairs the select with the other data input than
       the pull-down, got no layout from ``oscell resolve`` on one core. CP-SAT refused every
       placement from 6 to 11 sites in presolve at a count of 0, and z3 answered no routing at
       about 200,000 counts each, so the visits of 30 Metal1 and 6 Metal2 placements a width were
       spent on refusals. Without its inverter (SB an input pin) the core routed at 7 sites, and
       with the usual AOI22 pull-up at 9. Every refused placement crossed S and SB in split
       columns. The gate of a split column ends on its strip's jog track and reaches metal only
       through a pad on the row beside the gate row or a jog along the track, but the frame
       fits that pad over an NMOS device of up to 0.56 um and a PMOS device of up to 0.98 um
       (muxcore has 0.74 and 1.00 um), and a jog to the next diffusion slot ends 0.125 um from
       a gate of the same strip in the next column, or 0.154 um from one of the other strip that
       ends on the gate row, both under Gat.b (0.18 um). A jog pad or step on the slot between a
       split column and the cell side comes 0.040 or 0.125 um from the other gate of the column.
       So no gate of those columns could leave them.
     - breaks
     - The frame states the widths that take a pad beside the gate row (``beside_room``),
       whether a gate in the next column blocks a jog at the contacted pitch, the widest gap
       (``jog_blocked``), and whether a jog can end at the cell side (``edge_exit``, not in this
       kit). Both placement models require that every gate of a split column with no room for
       a pad beside the gate row has a free side: a column of the cell beside it that holds no
       gate of another net near the jog. The condition rests on the frame's own shapes and is
       necessary, so it also stands in the width proof, and every replay checks it on the
       recorded placement with the other conditions of R18. In the search each such jogged gate
       adds 4 half columns to the span, so that placements built of whole columns are drawn
       first. ``oscell resolve muxcore --limit 100000`` at c5804fb (one core, 100,574 units, 388
       s) found 7 sites unroutable (its 4 placements refused twice), left 8 undecided after 13
       Metal1 placements and routed 9 with Metal1 alone on the first 9-site placement
       (``tests/cases/muxcore_9.toml``). With smt first (``--backend smt --limit 1340000000``,
       981,515,454 counts, 752 s) the search routed 9, then 8 with Metal2 on the first Metal2
       placement, whose routing z3 left undecided and CP-SAT completed
       (``tests/cases/muxcore_8.toml``), and the proof at 7 is full. The condition is necessary,
       not sufficient. The 4 placements at 7 sites, each taken for Metal1 and again with Metal2,
       cross S and SB in two split columns on both sides of one empty column, pass it, and are
       refused in presolve. Learning cuts from such
       refusals is left to the next step of the order of work.
     - ``a_split_gate_with_no_way_out_is_refused`` (the 7-site placement from the search at
       61be409: the stuck gates by name, their rises as single-element terminal groups, CP-SAT's
       refusal, and both placement models refusing the placement),
       ``a_split_gate_leaves_by_a_free_side_in_either_direction``,
       ``a_jog_out_of_a_split_column_follows_gat_b``, ``both_strips_together_bound_the_width``
       (the pad beside the gate row at 0.56 um and not at 0.565 um),
       ``muxcore_routes_at_eight_sites_and_seven_is_ruled_out`` in ``oscell/tests/solver.rs``;
       ``make backends`` with muxcore from scratch, where both back ends route 9 sites at 62,700
       units (420,000,000 z3 counts).
   * - Y2
     - Review at 61be409. ``oscell resolve aoi221`` routed 8 sites but ended with "minimality
       UNDECIDED: placement alone fits 7 sites, and the search left it undecided after 6
       placements (count 87)", where issue 15 had closed with 7 sites proved impossible. The
       narrow gaps let placement alone fit 7 sites, and the proof's conditions did not refuse
       those placements, though the route model refused all six that the search saw.
     - breaks
     - Mended by the condition of Y1. Every placement of aoi221 at 7 sites puts a gate of 0.74
       um or more NMOS, or 1.12 um PMOS, in a split column with no free side, so placement with
       the proof's conditions has none there: z3 answers ``unsat`` at 282,957 counts and CP-SAT's placement model is
       infeasible at 10 units. ``oscell resolve aoi221`` at c5804fb (one core, 35,880 units, 90.6
       s) routes 8 sites with Metal1 alone and proves 7 impossible at 282,957 counts, and the
       proof's query at 510c2c3, whose left exits may use a spare column (Y4), answers
       ``unsat`` at 223,146. The frame keeps every freedom it had. osc_pg_1's proof at 10 sites
       stays a placement proof, at 14,964 counts at 510c2c3.
     - ``aoi221_is_proved_at_seven_sites``; ``the_proof_never_refuses_a_width_that_routes``
       (the proof's query is ``sat`` at the width of muxcore's, maj3i's and osc_pg_1's layouts,
       and the replay of muxcore's 9-site layout leaves its proof at 8 undecided, where a layout
       with Metal2 routes) in ``oscell/tests/solver.rs``.
   * - Y3
     - Review at 61be409. The modules of ``oscell`` imported each other in one circle
       (``frame.rs`` took ``Placement`` and ``narrow_gaps`` from ``place.rs``, which took
       ``Frame`` from ``frame.rs``, and ``problem.rs`` took ``Lattice`` from ``frame.rs``), and
       ``Frame::with_gaps`` (353 lines), ``route::model`` (393), ``place_ilp::rows`` (240) and
       ``place::write`` (203) grew with every element kind.
     - costs
     - ``lattice.rs`` holds the lattice and the gate pitches and imports only the rules;
       ``place::frame_of`` builds the frame of a placement, so ``frame.rs`` no longer imports
       ``place.rs``. ``Frame::with_gaps`` builds the shared geometry and calls one function for
       each element kind, in the order that numbers the elements. ``route::model``,
       ``place_ilp::rows``, ``place::write`` and ``layout::build`` are split by step. No
       function of these files passes 150 lines, and no two modules import each other.
     - Every model text, MPS file, transcript, ``solution.json``, GDS and LEF that the split
       build wrote for osc_pg_1 (10 to 12 sites), aoi221, maj3i, tgate, mfa28 and inv2 equals
       the one from 61be409 byte for byte, and ``oscell solve osc_pg_1`` prints the same counts;
       ``cargo test`` gives the same results.
   * - Y4
     - Placement alone of mfa28 and sdffr40 was left undecided at their bounds (X8). mfa28
       stayed undecided at its 16-site bound after 60 CP-SAT units,
       while 17 sites had a placement in 1 unit. The
       strip bound of R20 saved a narrow gap for every series node, but mfa28's NMOS strip
       holds the sum stage's stack CI-B-A, whose two series nodes lie on both sides of the B
       gate, and no gate sits between two narrow gaps (X7). So at most two of its three NMOS
       series nodes can be narrow, and 16 sites, which needs three, has no placement, a fact that
       the solver had to find by search.
     - costs
     - Series nodes that share a device form chains, and a chain of k nodes narrows at most
       (k + 1) / 2 of them (``Problem::narrowable``). The strip bound and the bound of both
       strips together count those. mfa28's bound is now 17 sites, where placement alone is
       decided within its count. The bounds of osc_pg_1 (11), aoi221 (7), maj3i (6), muxcore (6)
       and sdffr40 (26) do not change. sdffr40 has a placement at its bound of 26 sites, which
       CP-SAT found only after 292 units in a probe at c51b2fe. Without its LP relaxation
       (``linearization_level:0``) CP-SAT found it after 48 units with random seed 1, but not
       within 300 units with seeds 2 and 3, so that setting was not taken, and sdffr40 stayed
       ``scale:placement`` until Y5. Where placements start at column 0, as in the proof and in
       placement alone, a split column's left side may use an empty column at the right end
       of the cell, because the same layout shifted by one column has it on the left.
     - ``a_stack_narrows_every_other_series_node`` (chains of one, two and three nodes, and
       mfa28's bound), ``placement_alone_of_mfa28_is_decided_within_its_count`` and
       ``a_placement_shifted_to_column_zero_keeps_its_left_exit`` in ``oscell/tests/solver.rs``;
       ``placement_alone_of_sdffr40_is_decided_within_its_count`` there, which passes since Y5.
   * - Y5
     - Placement alone of sdffr40 stayed undecided at its 26-site bound within 60 CP-SAT units
       (Y4). Probes on the MPS of 1b72808 at 26 sites, one core, 120 units each, none
       committed: the default search, the interleaved portfolio of 8 and of 16 subsolvers in
       one thread, ``symmetry_level:4`` and ``PORTFOLIO_WITH_QUICK_RESTART_SEARCH`` were all
       undecided. The abutment and split-column rules written one row a column and net instead
       of one a device pair and column (8,411 rows against 70,587) were undecided with seeds 2
       and 3 and took 427 and 401 s for the 120 units, against 220 s. With the width as the
       objective instead of a row, the best placement after 80 s was 12,150 nm wide, against the
       11,970 that 26 sites leave.
     - breaks
     - A first placement by diffusion trails (``oscell/src/trail.rs``), one of the levers that
       published generators use: columns are laid left to right, each strip either continuing
       its trail through the net its last device faces or breaking, a column's two devices
       sharing a gate net or a split column, the ways out of split columns (Y1), narrow gaps
       (R20) checked as the columns are laid, and the placement mirrored where the model keeps
       the mirror image. It is
       depth first in a fixed order, cut off where the devices left of a strip need more
       columns than the width leaves (one each, and a break between the fewest trails that
       cover them), and stopped at a count of nodes. Placement alone gives it a quarter of its
       count at 100 nodes a thousandth of a unit, and CP-SAT then confirms the placement with
       every column and flip fixed; where the model refuses it, placement alone fails, because
       the two disagree. With no placement in its nodes, CP-SAT searches as before with the
       count left. In the runs of ``doc/studies/placement_alone.rst`` at ffb398b, sdffr40 has
       a placement by trails at 26 sites in 28 nodes and at 27 in 52. osc_pg_1, fan18, maj3i,
       tgate, inv and inv2 have one by trails at their bounds, and muxcore and aoi221 none at
       theirs, which CP-SAT proves. At the bounds of dffr30 (21) and mfa28 (17) the trails lay
       their whole share, and CP-SAT then finds a placement in 0.65 and 2.46 units. Every
       placement above a bound there came by trails, in at most 52 nodes but for maj3i at 7
       sites (2,692).
       The search's placement draws and the width proof do not use the trails.
     - ``placement_alone_of_sdffr40_is_decided_within_its_count``,
       ``first_placements_by_trails_are_accepted_by_the_placement_model`` (maj3i at 6, tgate
       at 5, muxcore at 7, aoi221 at 8, sdffr40 at 26 and 27),
       ``the_trail_search_stops_at_its_node_count`` (one node short finds none) and
       ``placement_alone_with_less_than_a_trail_is_undecided`` in ``oscell/tests/solver.rs``;
       ``most_apart`` in ``oscell/src/trail.rs``.
   * - Y6
     - Found while writing Y5: where a diffusion break takes more than one column, both
       placement models refused two devices of a strip that many columns apart even with a
       device between them, so three abutting devices were refused. SG13G2's break takes one
       column, so no placement of this kit was affected.
     - breaks
     - The rule now refuses only a break of too few empty columns: in the ILP form, a device
       between lifts it, and in the SMT form it holds only where no device of the strip sits
       between.
     - ``a_break_wider_than_a_column_still_lets_a_stack_abut`` in ``oscell/tests/solver.rs``
       (stack3 in a frame whose break takes two columns, in both forms).
   * - Y7
     - Issue "Placements that the route model accepts": a placement whose routing model no
       routing meets was found only by CP-SAT's presolve or by z3, after the whole model text
       and MPS file were written: 306,000 rows for mfa28's 19-site placement of X11, refused
       at a count of 0. The search booked nothing for it, so refusals did not draw on the count.
     - costs
     - ``oscell/src/refusal.rs`` reads the model as it is built, before any file is written:
       unit propagation over its clauses, at-most-one rules and loose-wire rules (a terminal
       group with one element left forces it, a forced element excludes the others of its
       rules), then failed-literal probing over the terminal groups, fewest open elements
       first (an element whose choice breaks a rule is set not to carry its net), as CP-SAT's
       presolve does, and then a walk over the elements still open to each net from its first
       terminal group. A broken rule or a group that the walk does not reach refuses the
       placement (``Outcome::Refused``, named by the elements of the broken rule). Each is
       implied by every routing, so a refusal is never wrong. Probing stops after 2,000,000
       rule applications in all (``PROBE_STEPS``), about 0.3 s, and a model it does not
       refuse by then goes to the back end. On X11's placement the model took 0.54 s to build
       and the refusal 0.04 s more (190,109 constraints, one core), and it names
       ``pad 4 1 0`` and ``pad 5 -1 0``. Probing found the first Metal2 placement of mfa28 at
       17 sites, which CP-SAT's presolve refused by probing after writing 291,171 rows, in
       14,000 steps. The search books each refusal at 200 counts (CP-SAT deterministic
       milliseconds, ``REFUSAL_COUNT``), where the routing models of 28 devices take about a
       second to build and refuse; where less is left, the placement stays undecided.
       ``search.json`` gives the refusals, their count and their wall time, and the generator
       of ``doc/studies/backends.rst`` states the rate of its run: in ``make compare`` at
       1d69697, 1,844 refusals took 2,737 s, 1.48 s a refusal, where 200 units stand for 0.95 s
       at that run's CP-SAT rate, so refusals are booked at about two thirds of their time
       (``doc/studies/refusals.rst``); the study at 8c715b1 gives 1.43 s a refusal.
     - ``a_gate_whose_only_pad_meets_another_is_refused_while_the_model_is_built`` (no MPS file
       written), ``committed_and_test_layouts_are_not_refused`` (osc_pg_1 at 11 and 13 sites,
       aoi221, maj3i, muxcore at 8 and 9) and ``a_split_gate_with_no_way_out_is_refused`` in
       ``oscell/tests/solver.rs``.
   * - Y8
     - Issue "Negotiated routing as the model's hint": the exact back ends take long to find a
       routing of a placement that routes, and a negotiation tried at 61be409 routed aoi221's
       kit placement in 13 rounds and osc_pg_1's committed placement in 25.
     - costs
     - ``oscell/src/negotiate.rs`` negotiates over the route model: each routed net takes its
       cheapest tree from its first terminal group to the nearest group left, never through
       another group of its own; a net that is not routed (a supply region's straps, a tie that
       must be used) takes the cheapest element of each group it must use. An element costs its
       wire length, Metal2 four times Metal1, times one plus its present conflicts (other nets on
       it, and elements of other nets that a two-literal rule of the model forbids beside it),
       plus a history that grows on every element of a rule left broken, by four mean element
       costs a round, and a strap's cost is held to four median wire costs so that history can
       move it. After the first round only the nets on a broken rule are routed again. Every
       rule of the model is checked on the result, and only a result that breaks none is
       routed. On aoi221's kit placement it routes in 9 rounds (0.01 s) and on osc_pg_1's
       committed placement in 83 (0.4 s), in probes at this commit. With the history grown by
       one element's own cost it had not converged on either in 100 rounds, and with eight mean
       costs osc_pg_1 still had 15 rules broken after 1,000. On the 18-site Metal2 placement
       of mfa28 that the search of ``make compare`` at 1d69697 handed to CP-SAT, which left it
       undecided at 60,000 units, 123 rules stay broken after 300 rounds (12.7 s). The ILP
       back end negotiates every placement it is given, booked at 8,000 steps a count
       (``STEPS_PER_COUNT``), and where every rule holds it hands CP-SAT the whole answer as a
       hint (``--sol_hint``, the flow of each net filled from its tree, every row checked
       before the file is written) with a count of 20 units (``HINTED_LIMIT``); CP-SAT's
       presolve of osc_pg_1's model takes about 6 units, after which the hint is its first
       solution. Where CP-SAT does not answer within that count it starts again without the
       hint on the count left. ``oscell route osc_pg_1`` routed the committed placement in
       20,015 counts (15 of them negotiation) where CP-SAT alone was undecided at 60,000. z3
       takes the negotiated routing as the assumption of its first check (a literal ``hint``
       that fixes every element's net) and, where that check is ``sat``, keeps the routing and
       shortens it without the assumption; on the committed placement it routed within its
       60M counts (60,012,120 with the shortening, ``oscell route osc_pg_1 --backend smt``)
       where it was undecided before, so ``backends:osc_pg_1`` leaves ``signoff/pending``. The
       search negotiates each placement as it joins the pool, booked as CP-SAT counts on the
       drawing part of the visit (booked on the routing part, it spent small visits before any
       placement was routed), reusing the routing model built for the refusal check, and the
       pool routes the negotiated placements first, in the order drawn, and then the others by
       the rules their negotiation left broken. In ``make compare`` at 8c715b1, before that
       order, osc_pg_1's search with ilp first still took 276,496 units to route 11 sites: the
       trail search's 11-site Metal2 placements did not negotiate, and CP-SAT left two of them
       undecided at 60,000 units. ``solve.txt`` and ``search.json``
       record whether the layout started from a hint (``hinted``).
     - ``two_nets_on_one_element_are_not_routed``,
       ``a_net_with_a_second_way_gives_the_element_up`` and
       ``broken_rules_are_read_from_the_assignment`` in ``oscell/src/negotiate.rs``;
       ``negotiation_routes_aoi221s_kit_placement_and_osc_pg_1s_committed_one`` and
       ``both_back_ends_route_osc_pg_1s_committed_placement_from_the_negotiated_routing`` in
       ``oscell/tests/solver.rs``; ``a_hint_is_written_whole_or_not_at_all`` in
       ``oscell/src/ilp.rs``.
