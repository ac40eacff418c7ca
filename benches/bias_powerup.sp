* bias_vtmon and well_servo from a supply ramp: reference start and well settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vbp_mid=0.9

* supply ramps from 0 to vdd over the first microsecond
vdd vdd_ramp 0 pwl(0 0 1u {vdd})
rsupply vdd_ramp vdd 10

* power-down held high through the ramp and released at 1.5 us
vpd_n pd_n 0 pwl(0 0 1.5u 0 1.501u {vdd})
xpd pd_n pd vdd 0 bench_level

vvbp vbp_mid 0 {vbp_mid}

xbias vdd 0 pd iref_servo iref_pump bias_vtmon
vsense iref_servo iref_servo_in 0
xservo vdd 0 pd iref_servo_in vbp_mid vnw well_servo

* charge pump's reference diode
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* line wells: n-well capacitance of every line PMOS, estimated
cwell vnw 0 2p
* line source junctions, about 60 um of source edge, which forward-bias with the well
xwell1 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell2 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwell3 vdd vdd vdd vnw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 2n 10u 0 5n
meas tran pd_release when v(pd)={vdd/2} fall=1
let iref = -i(vsense)
meas tran iref_final avg iref from=9.5u to=10u
meas tran iref_at when iref={0.9*iref_final} rise=1 from=1.5u
meas tran vnw_final avg v(vnw) from=9.5u to=10u
* before release the deviation is forced high, so a well that never moves reads 0
let deviation = abs(v(vnw) - vnw_final)*(time gt pd_release) + (time le pd_release)
meas tran vnw_at when deviation=0.005 cross=last
* times count from the power-down release
let pd_release_us = pd_release*1e6
let iref_start_us = (iref_at - pd_release)*1e6
let vnw_settle_us = (vnw_at - pd_release)*1e6
let iref_final_ua = iref_final*1e6
print pd_release_us iref_start_us vnw_settle_us iref_final_ua vnw_final
.endc
.end
