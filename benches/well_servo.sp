* well_servo with bias_vtmon and line_bias: settling after power-down release, supply step, range and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vstep=0.05

* supply, stepped up by vstep at 6 us
vdd vdd 0 pwl(0 {vdd} 6u {vdd} 6.001u {vdd+vstep})
vi_servo vdd vdd_servo 0
vi_bias vdd vdd_bias 0
vi_ref vdd vdd_ref 0
vi_pump vdd vdd_pump 0

* power-down falls at 1 us, through a register-like driver
vpd_n pd_n 0 pwl(0 0 1u 0 1.001u {vdd})
xpd pd_n pd vdd 0 bench_level

xbias vdd_ref 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd_servo 0 pd iref_servo vbp vnw well_servo
xline_bias vdd_bias 0 vbp vbn_fix iref_line iref_th line_bias

* charge pump's reference input
xpump_diode iref_pump iref_pump vdd_pump vdd_pump sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* line gates on the bias nets
cw_vbp vbp 0 80f
cw_vbn vbn_fix 0 60f

* line wells and the wire to them, estimated
cwell vnw 0 60f
* line source junctions, about 60 um of source edge, which forward-bias with the well
xwell1 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell2 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell3 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
* Gear, because trap rang from step to step by 1 % on IREF after the power-down release at ss, -40 C
option method=gear
tran 2n 9u 0 5n
let drop = v(vdd) - v(vnw)

* settled state before the step
meas tran vnw_v avg v(vnw) from=5.5u to=6u
meas tran drop_final avg drop from=5.5u to=6u
meas tran drop_pd avg drop from=0.5u to=0.9u
* vbp_mid_v keeps its name and now reads VBP, where the servo's replica takes its gates
meas tran vbp_mid_v avg v(vbp) from=5.5u to=6u
let vdd_minus_vnw_v = drop_final
let vdd_minus_vnw_pd_v = drop_pd

* settling from the power-down release, within 5 mV
meas tran pd_fall when v(pd)={vdd/2} fall=1
let late = time*(abs(drop - drop_final) gt 0.005)*(time gt pd_fall)
meas tran settle_at max late from=1u to=6u
let servo_settle_us = (settle_at - pd_fall)*1e6
meas tran drop_max max drop from=1.2u to=6u
let overshoot_mv = (drop_max - drop_final)*1e3

* answer to the supply step: the change of the well drop, its overshoot past the new value,
* and its settling within 1 mV
meas tran drop_after avg drop from=8.5u to=9u
meas tran drop_step_max max drop from=6u to=9u
meas tran drop_step_min min drop from=6u to=9u
let step_change_mv = (drop_after - drop_final)*1e3
let falling = step_change_mv lt 0
let step_overshoot_mv = (falling*(drop_after - drop_step_min) + (1 - falling)*(drop_step_max - drop_after))*1e3
let step_late = time*(abs(drop - drop_after) gt 0.001)*(time gt 6u)
meas tran step_settle_at max step_late from=6u to=9u
let step_settle_us = (step_settle_at - 6u)*1e6

meas tran i_servo avg i(vi_servo) from=5.5u to=6u
meas tran i_ref avg i(vi_ref) from=5.5u to=6u
meas tran supply avg v(vdd) from=5.5u to=6u
let servo_power_uw = i_servo*supply*1e6
let bias_servo_power_uw = (i_servo + i_ref)*supply*1e6
print vnw_v vdd_minus_vnw_v vdd_minus_vnw_pd_v vbp_mid_v servo_settle_us overshoot_mv step_change_mv step_overshoot_mv step_settle_us servo_power_uw bias_servo_power_uw
.endc
.end
