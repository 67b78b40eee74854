* A device line cut short and a width with a stray character.
.SUBCKT garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=7q0.00n l=130.00n ng=1
MP0 Y A
.ENDS
