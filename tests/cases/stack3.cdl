* Three-input series stacks in both strips, as in the sum stage of a mirror adder: the middle
* gate of an aligned stack has a narrow gap on each side when both of its nodes are narrow.
.SUBCKT stack3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
