* A transmission gate with its clock inverter: the NMOS of the gate takes CK and the PMOS
* takes ckn, so the two share a column only as a split column, each gate with its own pad.
.SUBCKT tgate A CK Y VDD VSS
*.PININFO A:I CK:I Y:O VDD:B VSS:B
MN0 ckn CK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 ckn CK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 Y CK A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 Y ckn A VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
