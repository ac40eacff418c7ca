* bias_vtmon and well_servo from a 10 us supply ramp and from a power-down release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include benches/common/drivers.spice

.param vdd=1.8

* supply ramps from 0 over 10 us, behind the package and grid resistance
vdd vdd_ramp 0 pwl(0 0 10u {vdd})
rsupply vdd_ramp vdd 10

* power-down is low through the ramp, high from 14 to 16 us
vpd_n pd_n 0 pwl(0 {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
xpd pd_n pd vdd 0 bench_level

xbias vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
vsense iref_servo iref_servo_in 0
xservo vdd 0 pd iref_servo_in vbp vnw well_servo
xline_bias vdd 0 vbp vbn_fix iref_line iref_th line_bias

* charge pump's reference input
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* line gates, wells and wire, estimated
cw_vbp vbp 0 80f
cw_vbn vbn_fix 0 60f
cwell vnw 0 60f

.control
set num_threads=1
* Gear, because trap rang from step to step by 1 % on IREF after the power-down release at ss, -40 C
option method=gear
tran 5n 22u 0 10n
let iref = -i(vsense)
let drop = v(vdd) - v(vnw)
meas tran iref_final avg iref from=21.5u to=22u
meas tran drop_final avg drop from=21.5u to=22u
meas tran iref_ramp avg iref from=13.5u to=14u
meas tran drop_ramp avg drop from=13.5u to=14u
meas tran iref_pd avg iref from=15.5u to=16u
meas tran drop_pd avg drop from=15.5u to=16u

* from the start of the ramp: IREF within 1 % and the well within 5 mV of their settled values,
* taken as the last time at which either lies outside
let ramp_off = (abs(iref/iref_ramp - 1) gt 0.01) + (abs(drop - drop_ramp) gt 0.005)
let ramp_late = time*(ramp_off gt 0)*(time lt 14u)
meas tran ramp_at max ramp_late from=0 to=14u
let supply_settle_us = ramp_at*1e6

* the same from the power-down release at 16 us
meas tran pd_release when v(pd)={vdd/2} fall=1 from=15u
let pd_off = (abs(iref/iref_final - 1) gt 0.01) + (abs(drop - drop_final) gt 0.005)
let pd_late = time*(pd_off gt 0)*(time gt pd_release)
meas tran pd_at max pd_late from=15u to=22u
let pd_settle_us = (pd_at - pd_release)*1e6

let iref_final_ua = iref_final*1e6
let iref_pd_ua = iref_pd*1e6
let vdd_minus_vnw_v = drop_final
let vdd_minus_vnw_pd_v = drop_pd
print iref_final_ua vdd_minus_vnw_v iref_pd_ua vdd_minus_vnw_pd_v supply_settle_us pd_settle_us
.endc
.end
