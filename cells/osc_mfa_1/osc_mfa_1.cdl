* osc_mfa_1: mirror full adder, S = A ^ B ^ CI and CO = A & B | CI & (A | B).
* The core makes CO_N and S_N with mirrored pull-up and pull-down networks
* (Adders, slides 14 to 16); CI drives the device next to the output node in
* each stack that it is in. Two inverters restore S and CO.

.SUBCKT osc_mfa_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* CARRY PULL-DOWN
MN0 CO_N A c1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 c1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 CO_N CI c2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 c2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 c2 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* CARRY PULL-UP
MP0 CO_N A d1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 d1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 CO_N CI d2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 d2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 d2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* SUM PULL-DOWN
MN5 S_N CO_N s1 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN6 s1 A VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN7 s1 B VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN8 s1 CI VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN9 S_N CI s2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10 s2 B s3 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11 s3 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* SUM PULL-UP
MP5 S_N CO_N t1 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP6 t1 A VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP7 t1 B VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP8 t1 CI VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP9 S_N CI t2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP10 t2 B t3 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP11 t3 A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
* CO OUTPUT INVERTER
MN12 CO CO_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 CO CO_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* S OUTPUT INVERTER
MN13 S S_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 S S_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
