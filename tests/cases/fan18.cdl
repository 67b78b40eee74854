* Eighteen NMOS devices on VSS with their own drains and gates: nine diffusion trails,
* so the width bound alone must rule out one site less; as a plain disjunction this is
* a pigeonhole problem.
.SUBCKT fan18 G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 VDD VSS
*.PININFO G0:I G1:I G2:I G3:I G4:I G5:I G6:I G7:I G8:I G9:I G10:I G11:I G12:I G13:I G14:I G15:I G16:I G17:I D0:O D1:O D2:O D3:O D4:O D5:O D6:O D7:O D8:O D9:O D10:O D11:O D12:O D13:O D14:O D15:O D16:O D17:O VDD:B VSS:B
MN0 D0 G0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 D1 G1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 D2 G2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 D3 G3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 D4 G4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 D5 G5 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 D6 G6 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 D7 G7 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 D8 G8 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 D9 G9 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 D10 G10 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 D11 G11 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN12 D12 G12 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 D13 G13 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN14 D14 G14 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 D15 G15 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 D16 G16 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN17 D17 G17 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
