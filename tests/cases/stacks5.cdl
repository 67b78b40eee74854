* Two NMOS series pairs and a single device over four parallel PMOS devices: the NMOS strip has
* two series nodes and the PMOS strip none, so a narrow gap in the NMOS strip needs two empty
* PMOS columns beside each other, and the PMOS strip has one column to spare.
.SUBCKT stacks5 A B C D E Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y C n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
