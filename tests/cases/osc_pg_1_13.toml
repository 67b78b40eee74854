# A fixed Metal1 placement of osc_pg_1 at 13 sites, the cell's layout before the ILP back end,
# on which both back ends must agree. Read as cells/osc_pg_1/solve.txt; the routing is left out.
width_sites = 13
metal2 = false
routing = []

[placement]
slot = [7, 6, 7, 6, 9, 9, 2, 4, 5, 2, 4, 5, 0, 0]
flip = [false, false, true, false, false, false, true, false, true, false, true, true, true, true]

[search]
backend = ""
count_unit = ""
lower_bound = 0
placements = 0
count = 0
optimal = false
widths = []

[replay]
count = 0
proof = ""
proof_count = 0
