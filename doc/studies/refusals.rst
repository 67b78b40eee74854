Placements the route model accepts
==================================

The search draws placements in rounds of four and checks each as its routing model is built
(``oscell/src/refusal.rs``): unit propagation over the model's rules, failed-literal probing over
its terminal groups, and a walk from each net's first terminal group. A refused placement is
booked at 200 CP-SAT counts and never reaches a back end. The elements that the refusal rests
on, widened by two gate columns on each side, give a cut (``oscell/src/learn.rs``) that keeps
placements with the same devices and flips in those columns, and the same narrow gaps to their
left, out of later rounds at that width and route mode. With ilp first, the diffusion-trail
search draws first and CP-SAT's enumeration by net span follows; with smt first, z3 enumerates
by span. Design review R23, R24, R26 and Y7 give the rules.

Runs
----

Without stages, the searches are those of ``make compare`` at 1d69697, one core a search, whose
study was not kept; ``doc/studies/backends.rst`` is the later run at 8c715b1, with CP-SAT
started from negotiated routings, where these cells end at the same widths with about the same
refusals and cuts. With stages,
the test netlist's stage list (``tests/cases/NAME_stages.toml``) was the cell's ``cell.toml``,
in one search with ilp first on one core each, at faf6fae, whose search is that of 1d69697:

.. code-block:: none

   oscell resolve CELL --root SCRATCH --jobs 1

Every search had the default count of 300,000 CP-SAT units. "Handed" counts the placements that
reached a back end, and "presolve" those of them that CP-SAT refused at a count of 0.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Search
     - Widths tried (sites)
     - Refused
     - Cuts
     - Handed
     - Presolve
     - Refusal wall time (s)
     - Wall time (s)
   * - mfa28
     - ilp first
     - 17 to 21
     - 1
     - 1
     - 4
     - 0
     - 1.4
     - 1,212
   * - mfa28
     - smt first
     - 17 to 23
     - 72
     - 1
     - 5
     - 0
     - 63.3
     - 1,298
   * - mfa28
     - ilp first, staged
     - 17 to 22
     - 2
     - 2
     - 4
     - 0
     - 3.2
     - 1,072
   * - dffr30
     - ilp first
     - 21 to 33
     - 1,060
     - 1,059
     - 0
     - 0
     - 1,362.3
     - 2,246
   * - dffr30
     - smt first
     - 21 to 28
     - 239
     - 76
     - 9
     - 0
     - 283.5
     - 1,664
   * - dffr30
     - ilp first, staged
     - 21 to 33
     - 10
     - 10
     - 3
     - 0
     - 12.3
     - 1,037
   * - sdffr40
     - ilp first
     - 26 to 34
     - 226
     - 0
     - 42
     - 0
     - 350.8
     - 3,022
   * - sdffr40
     - smt first
     - 26 to 38
     - 228
     - 28
     - 15
     - 2
     - 670.9
     - 2,549
   * - sdffr40
     - ilp first, staged
     - 26 to 38
     - 5
     - 3
     - 1
     - 0
     - 16.0
     - 1,317

None of these searches found a layout. Of the placements that reached CP-SAT, only two of
sdffr40's, in the search with smt first, were refused in its presolve, where the study at
235753b had most Metal2 placements of mfa28 refused there.

Findings
--------

- A refusal took 1.3 s of wall time on average for dffr30 (1,060 in 1,362 s) and 0.9 s for
  mfa28 with smt first, mostly in building the model, and is booked at 200 CP-SAT counts: 1.3 s
  at the CP-SAT rate of the study at 292b18c (153.7 units a second) and 0.95 s at that of
  ``make compare`` at 1d69697 (210.0), where 1,844 refusals over all cells took 2,737 s.
- With ilp first, every one of dffr30's placements from the trail search was refused, nearly all
  because net ``ma``'s strap at a column near the left side has no way out, and each refusal
  taught a cut on columns 0 to 6. The trail search changes the right end of a placement first,
  so each round brings a new left part with the same fault, and the cuts, which name every
  column up to the fault, do not reach it. A cut that names only the columns around the fault
  needs the narrow gaps to its left to be the same, which the placement models cannot state;
  such cuts only filter what is drawn.
- sdffr40's refusals with ilp first all rest on the jog track of a gate column that is not
  split (``rise 2 nmos`` and a pad of D), whose nets follow every split column of the cell, so
  none taught a cut.
- mfa28's placements from the trail search were accepted, and CP-SAT left each Metal2 routing
  undecided at its 60,000 units, then z3 at the count left, so one placement took each visit.
  Negotiation (design review Y8) leaves 123 rules broken on the 18-site one after 300 rounds.
- The staged searches draw few placements: the trail search does not keep stages, so CP-SAT
  refuses its placements with every column fixed and then enumerates by span on its own (the
  first Metal2 placement of mfa28 at 17 sites took 15.4 units).
