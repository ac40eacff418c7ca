* bias_vtmon: output currents into diode loads, and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include benches/common/drivers.spice

.param vdd=1.8
vdd vdd 0 {vdd}
vblock vdd vdd_bias 0

* power-down released through a register-like driver
xpd pd_n pd vdd 0 bench_level
vpd_n pd_n 0 {vdd}

xdut vdd_bias 0 pd servo_load pump_load line_load vbp_load th_load bias_vtmon

* receivers' diode-connected PMOS, sensed through 0 V sources
vservo servo_load servo_diode 0
vpump pump_load pump_diode 0
vline line_load line_diode 0
xservo_diode servo_diode servo_diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpump_diode pump_diode pump_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xline_diode line_diode line_diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* line_bias's own receivers of the threshold-referenced outputs: the VBP resistor and the IREF_TH diode
vvbp vbp_load vbp_end 0
vth th_load th_diode 0
xvbp_res vdd vbp_end 0 sky130_fd_pr__res_generic_nd w=1 l=463
xth_diode th_diode th_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let iref_servo_ua = -i(vservo)*1e6
let iref_pump_ua = -i(vpump)*1e6
let iref_line_ua = -i(vline)*1e6
let iref_vbp_ua = -i(vvbp)*1e6
let iref_th_ua = -i(vth)*1e6
let bias_power_uw = -i(vdd)*v(vdd)*1e6
let block_power_uw = i(vblock)*v(vdd)*1e6
let servo_node_v = v(servo_load)
let pump_node_v = v(pump_load)
print iref_servo_ua iref_pump_ua iref_line_ua iref_vbp_ua iref_th_ua bias_power_uw block_power_uw servo_node_v pump_node_v
.endc
.end
