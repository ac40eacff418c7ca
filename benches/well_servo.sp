* well_servo with bias_vtmon and line_bias: settled well voltage and settling after power-down release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include benches/common/drivers.spice

.param vdd=1.8
vdd vdd 0 {vdd}
vi_servo vdd vdd_servo 0
vi_bias vdd vdd_bias 0
vi_pump vdd vdd_pump 0

* power-down falls at 1 us, through a register-like driver
vpd_n pd_n 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
xpd pd_n pd vdd 0 bench_level

* loop filter node held at mid control
vctrl vctrl 0 0.9

xbias vdd 0 pd iref_servo iref_pump bias_vtmon
xservo vdd_servo 0 pd iref_servo vbp_mid vnw well_servo
xline_bias vdd_bias 0 vnw vctrl vbp vbn vbp_mid line_bias

* charge pump's reference diode
xpump_diode iref_pump iref_pump vdd_pump vdd_pump sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* line gates on the bias nets, cgg from sizing/tables
cw_vbp vbp 0 80f
cw_vbn vbn 0 60f

* line wells: n-well capacitance of every line PMOS, estimated
cwell vnw 0 2p
* line source junctions, about 60 um of source edge, which forward-bias with the well
xwell1 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell2 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell3 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 2n 8u 0 5n
meas tran vnw_pd_v avg v(vnw) from=0.5u to=0.9u
meas tran vnw_v avg v(vnw) from=7.5u to=8u
meas tran vbp_mid_v avg v(vbp_mid) from=7.5u to=8u
let vdd_minus_vnw_v = v(vdd)[length(v(vdd))-1] - vnw_v
let vdd_minus_vnw_pd_v = v(vdd)[length(v(vdd))-1] - vnw_pd_v
meas tran pd_fall when v(pd)={vdd/2} fall=1

* before release the deviation is forced high, so a well that never moves reads 0
let deviation = abs(v(vnw) - vnw_v)*(time gt pd_fall) + (time le pd_fall)
meas tran settle_at when deviation=0.005 cross=last
let servo_settle_us = (settle_at - pd_fall)*1e6

* the well falls from VDD, so an overshoot shows as a dip below the final value
meas tran vnw_min min v(vnw) from=1u to=8u
let overshoot_mv = (vnw_v - vnw_min)*1e3

meas tran i_servo avg i(vi_servo) from=7.5u to=8u
meas tran i_line_bias avg i(vi_bias) from=7.5u to=8u
meas tran i_total avg i(vdd) from=7.5u to=8u
meas tran i_pump avg i(vi_pump) from=7.5u to=8u
let servo_power_uw = i_servo*v(vdd)[0]*1e6
let line_bias_power_uw = i_line_bias*v(vdd)[0]*1e6
let bias_servo_power_uw = (-i_total - i_line_bias - i_pump)*v(vdd)[0]*1e6
print vnw_v vdd_minus_vnw_v vdd_minus_vnw_pd_v vbp_mid_v servo_settle_us vnw_min overshoot_mv servo_power_uw line_bias_power_uw bias_servo_power_uw
.endc
.end
