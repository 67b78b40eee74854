* osc_pg_1: generate G = A & B and propagate P = A ^ B.
* The NAND term feeds both outputs: G is its inverse, and P is the inverse
* of xnor = !((A | B) & nand).

.SUBCKT osc_pg_1 A B G P VDD VSS
*.PININFO A:I B:I G:O P:O VDD:B VSS:B
* NAND2
MN0 nand A n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 nand A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 nand B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* G OUTPUT INVERTER
MN2 G nand VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 G nand VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* OAI21 XNOR
MN3 xnor nand m VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 m A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 m B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 xnor nand VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 xnor A k VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 k B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* P OUTPUT INVERTER
MN6 P xnor VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 P xnor VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
