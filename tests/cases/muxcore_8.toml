# Generated at 8 sites by `oscell resolve muxcore --backend smt --limit 1340000000` in a scratch project holding
# tests/cases/muxcore.cdl as its only cell (one core, at c5804fb, 981,515,454 z3 rlimit counts, 752 s). z3 left this
# placement's routing undecided and CP-SAT routed it. Do not edit; search again to refresh.
width_sites = 8
metal2 = true
routing = [
    ["rail nmos", "VSS"],
    ["rail pmos", "VDD"],
    ["row 0 6", "n0"],
    ["row 0 7", "n0"],
    ["row 1 4", "S"],
    ["row 1 5", "S"],
    ["row 1 6", "S"],
    ["row 1 7", "S"],
    ["row 1 8", "S"],
    ["row 1 9", "S"],
    ["row 1 10", "S"],
    ["row 1 11", "S"],
    ["row 2 0", "A1"],
    ["row 3 0", "A1"],
    ["row 3 6", "SB"],
    ["row 3 7", "SB"],
    ["row 3 8", "SB"],
    ["row 3 9", "SB"],
    ["row 3 10", "SB"],
    ["row 3 11", "SB"],
    ["row 4 0", "A1"],
    ["row 4 1", "A1"],
    ["row 4 4", "Y"],
    ["row 4 5", "Y"],
    ["row 5 2", "p1"],
    ["row 5 3", "p1"],
    ["row 5 6", "Y"],
    ["column 0 3", "A1"],
    ["column 1 2", "A1"],
    ["column 3 2", "S"],
    ["column 4 1", "S"],
    ["column 6 2", "SB"],
    ["column 8 1", "S"],
    ["column 12 1", "S"],
    ["column 12 4", "SB"],
    ["strap 0 nmos 0 1", "VSS"],
    ["tie 0 nmos", "VSS"],
    ["strap 0 pmos 5 5", "VDD"],
    ["tie 0 pmos", "VDD"],
    ["strap 1 pmos 5 5", "p1"],
    ["strap 2 nmos 0 0", "Y"],
    ["strap 2 pmos 5 5", "p1"],
    ["strap 3 nmos 0 0", "n0"],
    ["strap 3 pmos 4 5", "Y"],
    ["strap 4 nmos 0 0", "n0"],
    ["strap 5 nmos 0 0", "VSS"],
    ["tie 5 nmos", "VSS"],
    ["strap 5 pmos 4 5", "VDD"],
    ["tie 5 pmos", "VDD"],
    ["strap 6 nmos 0 0", "SB"],
    ["strap 6 pmos 3 5", "SB"],
    ["pad 0 0 0", "A1"],
    ["pad 1 1 0", "S"],
    ["pad 2 1 0", "SB"],
    ["pad 3 1 0", "S"],
    ["pad 4 1 0", "A0"],
    ["pad 5 1 0", "S"],
    ["access 1 4 upright", "A1"],
    ["access 2 0 flat", "Y"],
    ["access 4 2 upright", "S"],
    ["access 5 2 flat", "A0"],
    ["via 0 2", "A1"],
    ["jumper 0 0", "A1"],
    ["jumper 0 1", "A1"],
    ["span 0 0", "A1"],
    ["span 0 1", "A1"],
    ["jumper 1 0", "A1"],
    ["via 2 0", "Y"],
    ["via 2 4", "Y"],
    ["jumper 2 0", "Y"],
    ["jumper 2 1", "Y"],
    ["jumper 2 2", "Y"],
    ["jumper 2 3", "Y"],
    ["span 2 2", "Y"],
    ["via 3 5", "Y"],
    ["jumper 3 2", "Y"],
    ["jumper 3 3", "Y"],
    ["jumper 3 4", "Y"],
    ["via 6 0", "SB"],
    ["via 6 4", "SB"],
    ["jumper 6 0", "SB"],
    ["jumper 6 1", "SB"],
    ["jumper 6 2", "SB"],
    ["jumper 6 3", "SB"],
]

[placement]
slot = [5, 5, 1, 0, 2, 4, 3, 4, 2, 0]
flip = [false, false, false, false, true, true, true, true, false, false]

[search]
backend = "smt"
count_unit = "z3 rlimit"
z3_per_unit = 6700
routed_by = "ilp"
lower_bound = 6
placements = 1
count = 981515454
ilp_count = 60001
smt_count = 579508754
optimal = false

[[search.widths]]
sites = 6
outcome = "unplaceable"
placements = 0
count = 374329
visits = 1

[[search.widths]]
sites = 7
outcome = "unroutable"
placements = 8
count = 30094859
visits = 1

[[search.widths]]
sites = 8
outcome = "routed"
placements = 31
count = 770541458
visits = 2

[[search.widths]]
sites = 9
outcome = "routed"
placements = 4
count = 180504808
visits = 1

[replay]
count = 721894
proof = "full"
proof_count = 306297
