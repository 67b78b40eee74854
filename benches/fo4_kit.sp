FO4 delays of sg13g2_xor2_1, sg13g2_and2_1 and sg13g2_inv_1, the kit cells that fo4.sp compares with

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vss vss 0 0
vsource source 0 pwl(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.05n 0)

* TWO-INVERTER DRIVER
.subckt driver in out vdd vss
xfirst mid in vdd vss sg13g2_inv_1
xsecond out mid vdd vss sg13g2_inv_1
.ends driver

* FOUR INVERTER LOADS
.subckt fanout4 in vdd vss
xload1 out1 in vdd vss sg13g2_inv_1
xload2 out2 in vdd vss sg13g2_inv_1
xload3 out3 in vdd vss sg13g2_inv_1
xload4 out4 in vdd vss sg13g2_inv_1
.ends fanout4

* SG13G2_XOR2_1 WITH B LOW
xdrive_xa source xa vdd vss driver
xdrive_xb vss xb vdd vss driver
xxor xx xa xb vdd vss sg13g2_xor2_1
xload_xx xx vdd vss fanout4

* SG13G2_AND2_1 WITH B HIGH
xdrive_aa source aa vdd vss driver
xdrive_ab vdd ab vdd vss driver
xand ax aa ab vdd vss sg13g2_and2_1
xload_ax ax vdd vss fanout4

* SG13G2_INV_1
xdrive_ia source ia vdd vss driver
xinv iy ia vdd vss sg13g2_inv_1
xload_iy iy vdd vss fanout4

* Braces are not evaluated inside .control, so the threshold goes in as a vector.
.csparam half = {vdd/2}

.control
tran 1p 5.5n 0 1p

* DELAYS AT HALF SUPPLY
* Each meas prints its result in seconds, which would be read as a figure, so it goes to /dev/null.
meas tran xor_rise trig v(xa) val=$&half rise=1 targ v(xx) val=$&half rise=1 > /dev/null
meas tran xor_fall trig v(xa) val=$&half fall=1 targ v(xx) val=$&half fall=1 > /dev/null
meas tran and_rise trig v(aa) val=$&half rise=1 targ v(ax) val=$&half rise=1 > /dev/null
meas tran and_fall trig v(aa) val=$&half fall=1 targ v(ax) val=$&half fall=1 > /dev/null
meas tran inv_rise trig v(ia) val=$&half fall=1 targ v(iy) val=$&half rise=1 > /dev/null
meas tran inv_fall trig v(ia) val=$&half rise=1 targ v(iy) val=$&half fall=1 > /dev/null

* FIGURES IN PS
let osc_pg_1_p_kit_rise_ps = xor_rise * 1e12
let osc_pg_1_p_kit_fall_ps = xor_fall * 1e12
let osc_pg_1_g_kit_rise_ps = and_rise * 1e12
let osc_pg_1_g_kit_fall_ps = and_fall * 1e12
let fo4_inv_rise_ps = inv_rise * 1e12
let fo4_inv_fall_ps = inv_fall * 1e12
print osc_pg_1_p_kit_rise_ps osc_pg_1_p_kit_fall_ps osc_pg_1_g_kit_rise_ps osc_pg_1_g_kit_fall_ps
print fo4_inv_rise_ps fo4_inv_fall_ps
.endc

.end
