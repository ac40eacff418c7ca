Safvane drawn line: top of the band set, free-running at the highest control
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include spice/select_counter.spice
.include spice/pfd.spice
.include spice/line_counter.spice
.include spice/out_buffer.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=1.35

vdd vdd 0 {vdd}

* reference, well servo and line bias, connected as in safvane_core
vpd_in pd_in 0 {vdd}
xpd pd_in pd vdd 0 bench_level
xbias vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd 0 pd iref_servo vbp vnw well_servo
xlinebias vdd 0 vbp vbn_fix iref_line iref_th line_bias
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* VCTRL from a held source behind a kit resistor, in place of the loop filter
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5

* Band code 15: every BAND bit high, so every band_on is low and all 30 units are off.
vband_in band_in 0 0
xb0 band_in band0 vdd 0 bench_level
xb1 band_in band1 vdd 0 bench_level
xb2 band_in band2 vdd 0 bench_level
xb3 band_in band3 vdd 0 bench_level

* static controls: injection, PFD and counter off, REF held low
vhigh_in high_in 0 {vdd}
xlow high_in low vdd 0 bench_level
xref high_in ref vdd 0 bench_level

* line under test
xline vdd 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line

* What FB and A drive in the core. With INJ_EN low the select counter itself holds SELB high
* and SEL low, as it does while the logic searches the bands.
xselect vdd 0 fb a low low low sel selb select_counter
xpfd vdd 0 ref fb sel selb low up upb dn dnb lead lag pfd
xcount vdd 0 fb low low cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 line_counter
xout vdd 0 fb clkout out_buffer
* the 200 fF that out_buffer is sized to drive, on a kit MIM
xc_clkout clkout 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wires between the blocks, the estimates of safvane_core
cw_fb fb 0 6f
cw_vctrl vctrl 0 4f
cw_vbp vbp 0 10f
cw_vbn vbn_fix 0 10f
cw_vnw vnw 0 10f
cw_sel sel 0 3f
cw_selb selb 0 3f

* kick the ring off its metastable point
.ic v(a)=0

.control
set num_threads=1
option method=trap

* A first run at 20 ps steps finds the period, and the measured run takes 50 steps a period.
tran 20p 14n 0 20p
let half = v(vdd)[0]/2
set half = $&half
meas tran rough_start when v(fb)=$half rise=3
meas tran rough_end when v(fb)=$half rise=7
let period = (rough_end - rough_start)/4
let step = period/50
let stop = period*22
set step = $&step
set stop = $&stop
tran $step $stop 0 $step

* Edges 8 to 20 of FB, well after the kick
meas tran edge_first when v(fb)=$half rise=8
meas tran edge_last when v(fb)=$half rise=20
let fmax_mhz = 12/(edge_last - edge_first)/1e6
echo "fmax_mhz = $&fmax_mhz"
.endc

.end
