FO4 delays of osc_pg_1; the kit cells that it is compared with run in fo4_kit.sp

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

* OSC_PG_1, P ARC WITH B LOW
xdrive_pa source pa vdd vss driver
xdrive_pb vss pb vdd vss driver
xpg_p pa pb pg pp vdd vss osc_pg_1
xload_pg pg vdd vss fanout4
xload_pp pp vdd vss fanout4

* OSC_PG_1, G ARC WITH B HIGH
xdrive_ga source ga vdd vss driver
xdrive_gb vdd gb vdd vss driver
xpg_g ga gb gg gp vdd vss osc_pg_1
xload_gg gg vdd vss fanout4
xload_gp gp vdd vss fanout4

* Braces are not evaluated inside .control, so the threshold goes in as a vector.
.csparam half = {vdd/2}

.control
tran 1p 5.5n 0 1p

* DELAYS AT HALF SUPPLY
* Each meas prints its result in seconds, which would be read as a figure, so it goes to /dev/null.
meas tran p_rise trig v(pa) val=$&half rise=1 targ v(pp) val=$&half rise=1 > /dev/null
meas tran p_fall trig v(pa) val=$&half fall=1 targ v(pp) val=$&half fall=1 > /dev/null
meas tran g_rise trig v(ga) val=$&half rise=1 targ v(gg) val=$&half rise=1 > /dev/null
meas tran g_fall trig v(ga) val=$&half fall=1 targ v(gg) val=$&half fall=1 > /dev/null

* FIGURES IN PS
let osc_pg_1_p_rise_ps = p_rise * 1e12
let osc_pg_1_p_fall_ps = p_fall * 1e12
let osc_pg_1_g_rise_ps = g_rise * 1e12
let osc_pg_1_g_fall_ps = g_fall * 1e12
print osc_pg_1_p_rise_ps osc_pg_1_p_fall_ps osc_pg_1_g_rise_ps osc_pg_1_g_fall_ps
.endc

.end
