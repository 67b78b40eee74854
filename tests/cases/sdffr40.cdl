* Scan flip-flop with active-low asynchronous reset and both outputs, 40 devices: the
* flip-flop of dffr30.cdl with its D inverter replaced by an inverting scan mux (SE = 1 takes
* SI) and an inverter for QN. Written as the 40-device case of the placement model.
.SUBCKT sdffr40 CLK D SE SI RESET_B Q QN VDD VSS
*.PININFO CLK:I D:I SE:I SI:I RESET_B:I Q:O QN:O VDD:B VSS:B
* CLOCK INVERTERS
MN0 clkn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 clkn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 clkp clkn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 clkp clkn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* MASTER INPUT GATE
* SCAN MUX: dn = !(SE ? SI : D), with sen = !SE
MN16 sen SE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP16 sen SE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN17 dn D a1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN18 a1 sen VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN19 dn SI a2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN20 a2 SE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP17 dn D b1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP18 b1 SE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP19 dn SI b2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP20 b2 sen VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 ma clkn dn VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 ma clkp dn VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* MASTER INVERTER
MN4 mb ma VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 mb ma VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* MASTER NAND2
MN5 mf mb m1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 m1 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 mf mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 mf RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* MASTER FEEDBACK GATE
MN7 ma clkp mf VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 ma clkn mf VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* SLAVE INPUT GATE
MN8 sa clkp mf VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 sa clkn mf VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* SLAVE INVERTER
MN9 sb sa VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 sb sa VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* SLAVE NAND2
MN10 sf sb s1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN11 s1 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 sf sb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP11 sf RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* SLAVE FEEDBACK GATE
MN12 sa clkn sf VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP12 sa clkp sf VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* Q BUFFER
MN13 qn sb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP13 qn sb VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN14 Q qn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14 Q qn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* QN OUTPUT
MN15 QN Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP15 QN Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
