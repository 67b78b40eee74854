* Two inverters: one run of gates lets only one output through the gate row in Metal1,
* so at the width bound the second output must go over in Metal2.
.SUBCKT inv2 A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Z B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
