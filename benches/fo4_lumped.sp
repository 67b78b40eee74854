FO4 delays of osc_pg_1 and the kit cells into a lumped load of four sg13g2_inv_1 inputs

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

* INPUT CAPACITANCE OF SG13G2_INV_1
xdrive_ca source ca_drive vdd vss driver
vsense ca_drive ca 0
xcin cy ca vdd vss sg13g2_inv_1
xload_cy cy vdd vss fanout4

* OSC_PG_1, P ARC WITH B LOW
* Every load holds 10f until the control block sets it from the measured input capacitance.
xdrive_pa source pa vdd vss driver
xdrive_pb vss pb vdd vss driver
xpg_p pa pb pg pp vdd vss osc_pg_1
cload_pg pg vss 10f
cload_pp pp vss 10f

* OSC_PG_1, G ARC WITH B HIGH
xdrive_ga source ga vdd vss driver
xdrive_gb vdd gb vdd vss driver
xpg_g ga gb gg gp vdd vss osc_pg_1
cload_gg gg vss 10f
cload_gp gp vss 10f

* SG13G2_XOR2_1 WITH B LOW
xdrive_xa source xa vdd vss driver
xdrive_xb vss xb vdd vss driver
xxor xx xa xb vdd vss sg13g2_xor2_1
cload_xx xx vss 10f

* SG13G2_AND2_1 WITH B HIGH
xdrive_aa source aa vdd vss driver
xdrive_ab vdd ab vdd vss driver
xand ax aa ab vdd vss sg13g2_and2_1
cload_ax ax vss 10f

* SG13G2_INV_1
xdrive_ia source ia vdd vss driver
xinv iy ia vdd vss sg13g2_inv_1
cload_iy iy vss 10f

* Braces are not evaluated inside .control, so the threshold goes in as a vector.
.csparam half = {vdd/2}

.control
* INPUT CAPACITANCE
* Each meas prints its result in seconds, which would be read as a figure, so it goes to /dev/null.
tran 1p 5.5n 0 1p
meas tran v_low find v(ca) at=0.5n > /dev/null
meas tran v_high find v(ca) at=3n > /dev/null
meas tran v_end find v(ca) at=5.5n > /dev/null
meas tran q_rise integ i(vsense) from=0.5n to=3n > /dev/null
meas tran q_fall integ i(vsense) from=3n to=5.5n > /dev/null
meas tran t_half_rise when v(ca)=$&half rise=1 > /dev/null
meas tran t_half_fall when v(ca)=$&half fall=1 > /dev/null
meas tran q_half_rise integ i(vsense) from=0.5n to=$&t_half_rise > /dev/null
meas tran q_half_fall integ i(vsense) from=3n to=$&t_half_fall > /dev/null

* The load is the charge drawn up to the 50% crossing over half the swing, because the delay ends
* there. Charge over the whole swing also counts the Miller charge that the load inverters draw
* after the crossing, and as a load it makes every lumped delay 8 to 24% slow.
let cin_rise = q_half_rise / (half - v_low)
let cin_fall = q_half_fall / (half - v_high)
let inv_cin_rise_ff = cin_rise * 1e15
let inv_cin_fall_ff = cin_fall * 1e15
let inv_cin_swing_rise_ff = q_rise / (v_high - v_low) * 1e15
let inv_cin_swing_fall_ff = q_fall / (v_end - v_high) * 1e15
print inv_cin_rise_ff inv_cin_fall_ff inv_cin_swing_rise_ff inv_cin_swing_fall_ff

* Vectors stay behind in the plot of their run, so the loads go on as variables.
set load_rise = $&cin_rise
set load_fall = $&cin_fall

* OUTPUTS THAT MOVE WITH THE RISING SOURCE
alter cload_pp = 4 * $load_rise
alter cload_pg = 4 * $load_rise
alter cload_gg = 4 * $load_rise
alter cload_gp = 4 * $load_fall
alter cload_xx = 4 * $load_rise
alter cload_ax = 4 * $load_rise
alter cload_iy = 4 * $load_fall
tran 1p 3n 0 1p
meas tran p_rise trig v(pa) val=$&half rise=1 targ v(pp) val=$&half rise=1 > /dev/null
meas tran g_rise trig v(ga) val=$&half rise=1 targ v(gg) val=$&half rise=1 > /dev/null
meas tran xor_rise trig v(xa) val=$&half rise=1 targ v(xx) val=$&half rise=1 > /dev/null
meas tran and_rise trig v(aa) val=$&half rise=1 targ v(ax) val=$&half rise=1 > /dev/null
meas tran inv_fall trig v(ia) val=$&half rise=1 targ v(iy) val=$&half fall=1 > /dev/null
let lumped_osc_pg_1_p_rise_ps = p_rise * 1e12
let lumped_osc_pg_1_g_rise_ps = g_rise * 1e12
let lumped_osc_pg_1_p_kit_rise_ps = xor_rise * 1e12
let lumped_osc_pg_1_g_kit_rise_ps = and_rise * 1e12
let lumped_fo4_inv_fall_ps = inv_fall * 1e12
print lumped_osc_pg_1_p_rise_ps lumped_osc_pg_1_g_rise_ps
print lumped_osc_pg_1_p_kit_rise_ps lumped_osc_pg_1_g_kit_rise_ps lumped_fo4_inv_fall_ps

* OUTPUTS THAT MOVE WITH THE FALLING SOURCE
alter cload_pp = 4 * $load_fall
alter cload_pg = 4 * $load_fall
alter cload_gg = 4 * $load_fall
alter cload_gp = 4 * $load_rise
alter cload_xx = 4 * $load_fall
alter cload_ax = 4 * $load_fall
alter cload_iy = 4 * $load_rise
tran 1p 5.5n 0 1p
meas tran p_fall trig v(pa) val=$&half fall=1 targ v(pp) val=$&half fall=1 > /dev/null
meas tran g_fall trig v(ga) val=$&half fall=1 targ v(gg) val=$&half fall=1 > /dev/null
meas tran xor_fall trig v(xa) val=$&half fall=1 targ v(xx) val=$&half fall=1 > /dev/null
meas tran and_fall trig v(aa) val=$&half fall=1 targ v(ax) val=$&half fall=1 > /dev/null
meas tran inv_rise trig v(ia) val=$&half fall=1 targ v(iy) val=$&half rise=1 > /dev/null
let lumped_osc_pg_1_p_fall_ps = p_fall * 1e12
let lumped_osc_pg_1_g_fall_ps = g_fall * 1e12
let lumped_osc_pg_1_p_kit_fall_ps = xor_fall * 1e12
let lumped_osc_pg_1_g_kit_fall_ps = and_fall * 1e12
let lumped_fo4_inv_rise_ps = inv_rise * 1e12
print lumped_osc_pg_1_p_fall_ps lumped_osc_pg_1_g_fall_ps
print lumped_osc_pg_1_p_kit_fall_ps lumped_osc_pg_1_g_kit_fall_ps lumped_fo4_inv_rise_ps
.endc

.end
