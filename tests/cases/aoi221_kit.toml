# The placement of the kit's sg13g2_a221oi_1 for tests/cases/aoi221.cdl at 8 sites: both strips
# C, B2, B1, a break, A1, A2, each device turned as in the kit's layout. The inner PMOS nets
# interleave (p2 on diffusion columns 1 and 3, p1 on 2 and 5). Read as cells/aoi221/solve.txt;
# the routing is left out.
width_sites = 8
metal2 = false
routing = []

[placement]
# MN0 MN1 MN2 MN3 MN4 MP0 MP1 MP2 MP3 MP4
slot = [4, 5, 2, 1, 0, 4, 5, 2, 1, 0]
flip = [true, true, false, false, true, false, true, false, true, true]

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
