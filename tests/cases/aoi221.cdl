* AOI221 at drive 1: Y = !(A1 & A2 | B1 & B2 | C).
.SUBCKT aoi221 A1 A2 B1 B2 C Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C:I Y:O VDD:B VSS:B
* PULL-DOWN
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN2 Y B1 n2 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN3 n2 B2 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN4 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* PULL-UP
MP0 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p2 B2 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y C p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
