* The carry takes CO = A&B | CI&(A^B) and reuses the sum's first XOR, so CI reaches CO through
* sg13g2_a22oi_1 and sg13g2_inv_1 alone. The four cells take 12.00 x 3.78 um = 45.36 um2, where
* a carry of nand2, o21ai and nand2 on A, B and CI would take 52.62 um2.
.subckt kit_full_adder A B CI CO S VDD VSS
xpropagate p A B VDD VSS sg13g2_xor2_1
xsum S p CI VDD VSS sg13g2_xor2_1
xcarry_n co_n A B p CI VDD VSS sg13g2_a22oi_1
xcarry CO co_n VDD VSS sg13g2_inv_1
.ends kit_full_adder
