* Inverting core of a two-input mux with its select inverter: Y = !(S ? A1 : A0). The pull-up
* pairs the select with the other data input than the pull-down, as mux cells commonly do.
.SUBCKT muxcore A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* SELECT INVERTER
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* PULL-DOWN
MN1 Y S n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y SB n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* PULL-UP
MP1 Y S p0 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP3 Y SB p1 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
