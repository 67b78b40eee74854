# Generated at 6 sites by `oscell resolve maj3i --limit 60000` in a scratch project holding tests/cases/maj3i.cdl
# as its only cell (one core, 60,001 CP-SAT units, 187 s). Do not edit; search again to refresh.
width_sites = 6
metal2 = true
routing = [
    ["rail nmos", "VSS"],
    ["rail pmos", "VDD"],
    ["row 1 2", "A"],
    ["row 1 3", "A"],
    ["row 1 4", "A"],
    ["row 1 5", "A"],
    ["row 1 6", "A"],
    ["row 2 1", "A"],
    ["row 2 7", "A"],
    ["row 4 3", "B"],
    ["row 4 4", "B"],
    ["row 4 5", "B"],
    ["row 4 6", "B"],
    ["row 4 8", "B"],
    ["row 4 9", "B"],
    ["column 2 1", "A"],
    ["column 3 3", "B"],
    ["column 7 1", "A"],
    ["column 7 2", "A"],
    ["column 10 3", "B"],
    ["strap 0 nmos 0 1", "n2"],
    ["strap 0 pmos 3 5", "p2"],
    ["strap 1 nmos 0 0", "VSS"],
    ["tie 1 nmos", "VSS"],
    ["strap 1 pmos 5 5", "VDD"],
    ["tie 1 pmos", "VDD"],
    ["strap 2 nmos 0 0", "n2"],
    ["strap 2 pmos 5 5", "p2"],
    ["strap 3 nmos 0 0", "CO_N"],
    ["strap 3 pmos 5 5", "CO_N"],
    ["strap 5 nmos 0 1", "VSS"],
    ["tie 5 nmos", "VSS"],
    ["strap 5 pmos 5 5", "VDD"],
    ["tie 5 pmos", "VDD"],
    ["pad 0 -1 0", "A"],
    ["pad 2 -1 0", "CI"],
    ["access 1 3 flat", "B"],
    ["access 2 2 flat", "CI"],
    ["access 3 3 upright", "A"],
    ["access 3 5 upright", "CO_N"],
    ["via 0 0", "n2"],
    ["via 0 5", "p2"],
    ["span 0 0", "n2"],
    ["span 0 5", "p2"],
    ["span 1 0", "n2"],
    ["span 1 5", "p2"],
    ["via 2 0", "n2"],
    ["via 2 5", "p2"],
    ["via 3 0", "CO_N"],
    ["via 3 5", "CO_N"],
    ["jumper 3 0", "CO_N"],
    ["span 3 1", "CO_N"],
    ["span 3 5", "CO_N"],
    ["span 4 1", "CO_N"],
    ["span 4 5", "CO_N"],
    ["jumper 5 1", "CO_N"],
    ["jumper 5 2", "CO_N"],
    ["jumper 5 3", "CO_N"],
    ["jumper 5 4", "CO_N"],
    ["pad 1 -1 1", "B"],
    ["pad 3 -1 1", "A"],
    ["pad 4 1 1", "B"],
]

[placement]
slot = [3, 4, 2, 0, 1, 3, 4, 2, 0, 1]
flip = [true, true, false, true, false, true, true, false, true, false]

[search]
backend = "ilp"
count_unit = "CP-SAT deterministic time, ms"
z3_per_unit = 6700
routed_by = "ilp"
lower_bound = 6
placements = 1
count = 60001
ilp_count = 60001
smt_count = 0
optimal = false

[[search.widths]]
sites = 6
outcome = "routed"
placements = 3
count = 60001
visits = 1

[replay]
count = 512280
proof = "placement"
proof_count = 2050
