* Inverting majority, the carry stage of the mirror adder (Adders lecture, mirror adder
* section): CO_N = !(A & B | CI & (A | B)). Each strip holds the series pair A-B whose inner
* node joins the two devices and nothing else, so the pair may sit at the uncontacted pitch.
.SUBCKT maj3i A B CI CO_N VDD VSS
*.PININFO A:I B:I CI:I CO_N:O VDD:B VSS:B
* PULL-DOWN
MN0 CO_N A n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 CO_N CI n2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* PULL-UP
MP0 CO_N A p1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 CO_N CI p2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
