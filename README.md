# osprey-carry

Carry-path standard cells for IHP SG13G2, with layouts that a solver finds rather than a
person draws, and a registered 8-bit carry-lookahead adder that uses them. The cells sit in
the kit's 3.78 um CoreSite rows and abut sg13g2_stdcell.

| Cell | Function | Views |
|---|---|---|
| osc_pg_1 | G = A & B, P = A ^ B | GDS (built), LEF, Verilog function; 13 sites, Metal1 only |

Layouts use the kit's devices (sg13_lv_nmos, sg13_lv_pmos at L = 0.13 um), taps under both
rails, Metal1 rails and pins, and Metal2 only where Metal1 cannot close a net. The width and
layer of each cell are in `cells/NAME/solve.txt`, written by the last `oscell solve`. The review
of the design, with what each finding changed, is `doc/design_review.rst`; the open items are
in `signoff/pending`.

## Commands

    make          # solve and write every cell: build/gds, build/lef
    make test     # the cargo and pytest tests, the proofs, then signoff run

`make` starts from the committed LEF width of each cell, asks z3 for a layout, and proves in
a fresh z3 process that one site less is impossible. Solver limits are counts (z3 rlimit), never
seconds. `cells/NAME/solve.txt` keeps the last counts, placement and routing: the next solve
tries that routing first, allows four times the recorded count, and searches again only if the
model no longer accepts it. `make views` copies the built LEF files over the committed ones in
`lef/`, and `make template` measures the kit again.

## Tools

| Tool | Use |
|---|---|
| Rust 1.95.0 and cargo | `oscell`, the solver front end and view writer |
| z3 (Debian package `z3`) | the SMT solver behind placement, routing and proofs |
| KLayout Python (`$PYTHON_EXE`) | `scripts/measure_template.py` |
| Python 3.11 with pytest | the Python tests, in `build/venv` |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, the cell template, models |
| `signoff` | the project's sign-off |

z3 comes from the machine's Debian package, not the z3-solver wheel. `oscell` runs the z3
binary and records its rlimit counts, so the counts in `solve.txt` belong to one z3 build; the
Debian package is what the machine and CI share, while a wheel would bring another build and
shift every count.

`signoff run signoff/osc_cells.toml` judges the library. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
