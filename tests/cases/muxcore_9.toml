# Generated at 9 sites by `oscell resolve muxcore --limit 100000` in a scratch project holding tests/cases/muxcore.cdl
# as its only cell (one core, at c5804fb, 100,574 CP-SAT units, 388 s). Do not edit; search again to refresh.
width_sites = 9
metal2 = false
routing = [
    ["rail nmos", "VSS"],
    ["rail pmos", "VDD"],
    ["row 0 10", "n1"],
    ["row 0 11", "n1"],
    ["row 1 0", "SB"],
    ["row 1 1", "SB"],
    ["row 1 2", "SB"],
    ["row 1 3", "SB"],
    ["row 1 4", "SB"],
    ["row 1 5", "SB"],
    ["row 1 8", "Y"],
    ["row 1 9", "Y"],
    ["row 1 10", "Y"],
    ["row 1 11", "Y"],
    ["row 3 2", "S"],
    ["row 3 3", "S"],
    ["row 3 4", "S"],
    ["row 3 5", "S"],
    ["row 3 6", "S"],
    ["row 3 7", "S"],
    ["row 4 0", "SB"],
    ["row 4 1", "SB"],
    ["row 4 2", "SB"],
    ["row 4 3", "SB"],
    ["row 4 4", "SB"],
    ["row 4 5", "SB"],
    ["row 4 6", "SB"],
    ["row 4 7", "SB"],
    ["row 4 8", "SB"],
    ["row 4 9", "SB"],
    ["row 5 6", "p0"],
    ["row 5 7", "p0"],
    ["row 5 10", "Y"],
    ["row 5 11", "Y"],
    ["column 0 1", "SB"],
    ["column 0 2", "SB"],
    ["column 0 3", "SB"],
    ["column 2 2", "S"],
    ["column 6 1", "SB"],
    ["column 8 2", "S"],
    ["column 10 2", "SB"],
    ["column 10 3", "SB"],
    ["column 12 1", "Y"],
    ["column 12 2", "Y"],
    ["column 12 3", "Y"],
    ["column 12 4", "Y"],
    ["strap 1 nmos 0 1", "SB"],
    ["strap 1 pmos 4 5", "SB"],
    ["strap 2 nmos 0 0", "VSS"],
    ["tie 2 nmos", "VSS"],
    ["strap 2 pmos 5 5", "VDD"],
    ["tie 2 pmos", "VDD"],
    ["strap 3 pmos 5 5", "p0"],
    ["strap 4 nmos 0 1", "Y"],
    ["strap 4 pmos 5 5", "p0"],
    ["strap 5 nmos 0 0", "n1"],
    ["strap 5 pmos 5 5", "Y"],
    ["strap 6 nmos 0 0", "n1"],
    ["strap 7 nmos 0 1", "VSS"],
    ["tie 7 nmos", "VSS"],
    ["strap 7 pmos 3 5", "VDD"],
    ["tie 7 pmos", "VDD"],
    ["pad 1 -2 0", "S"],
    ["pad 2 -1 0", "A0"],
    ["pad 3 -1 0", "SB"],
    ["pad 4 -1 0", "S"],
    ["pad 5 -1 0", "SB"],
    ["pad 6 1 0", "A1"],
    ["access 1 3 upright", "S"],
    ["access 2 2 upright", "A0"],
    ["access 4 0 upright", "Y"],
    ["access 7 2 flat", "A1"],
]

[placement]
slot = [1, 1, 4, 6, 3, 2, 4, 2, 5, 6]
flip = [true, true, true, true, false, false, false, false, true, true]

[search]
backend = "ilp"
count_unit = "CP-SAT deterministic time, ms"
z3_per_unit = 6700
routed_by = "ilp"
lower_bound = 6
placements = 1
count = 100574
ilp_count = 100574
smt_count = 0
optimal = true

[[search.widths]]
sites = 6
outcome = "unplaceable"
placements = 0
count = 29
visits = 1

[[search.widths]]
sites = 7
outcome = "unroutable"
placements = 8
count = 433
visits = 1

[[search.widths]]
sites = 8
outcome = "undecided"
placements = 13
count = 83047
visits = 2

[[search.widths]]
sites = 9
outcome = "routed"
placements = 1
count = 17065
visits = 1

[replay]
count = 575683
proof = "undecided"
proof_count = 354559
