Safvane line at mid control over corners, with the well servo and with the well held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=0.9
.param band=8
.param vnw_drop=0.2
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

* Two copies of the line run side by side. The first takes its well from the servo, the
* second from a source held at the typical servo output, so both figures come from one run.

* supplies
vdd vdd 0 {vdd}

* reference and servo, powered up
vpd_in pd_in 0 {vdd}
xpd pd_in pd vdd 0 bench_level
xref_gen vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd 0 pd iref_servo vbp vnw well_servo
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* the held line's own reference, its servo output unused
xref_open vdd 0 pd iref_unused iref_pump_open iref_line_open vbp_open iref_th_open bias_vtmon
xunused_diode iref_unused iref_unused vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpump_diode_open iref_pump_open iref_pump_open vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* held well
vnw_held vnw_open 0 {vdd - vnw_drop}

* line wells, n-well capacitance estimated
cwell vnw 0 60f
cwell_open vnw_open 0 60f

* VCTRL from a held source, in place of the loop filter
* Each line has its own kit resistor, so neither ring's kick on VCTRL reaches the other.
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5
xr_vctrl_open vctrl_in vctrl_open 0 sky130_fd_pr__res_high_po w=1.41 l=5

* free running: SEL low, SELB high, REF low
vsel_in sel_in 0 {vdd}
vref_in ref_in 0 {vdd}
xsel sel_in sel vdd 0 bench_level
xselb sel selb vdd 0 bench_level
xref ref_in ref vdd 0 bench_level

* band code through register-like drivers
vb0_in b0_in 0 {vdd*(1 - b0)}
vb1_in b1_in 0 {vdd*(1 - b1)}
vb2_in b2_in 0 {vdd*(1 - b2)}
vb3_in b3_in 0 {vdd*(1 - b3)}
xb0 b0_in band0 vdd 0 bench_level
xb1 b1_in band1 vdd 0 bench_level
xb2 b2_in band2 vdd 0 bench_level
xb3 b3_in band3 vdd 0 bench_level

* line with the servo
xbias vdd 0 vbp vbn_fix iref_line iref_th line_bias
xline vdd 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line
cl_fb fb 0 14f
cl_a a 0 2f
cw_vbp vbp 0 40f
cw_vbn vbn_fix 0 40f
cw_vctrl vctrl 0 4f

* line with the well held
xbias_open vdd 0 vbp_open vbn_fix_open iref_line_open iref_th_open line_bias
xline_open vdd 0 vnw_open ref sel selb vbp_open vbn_fix_open vctrl_open band3 band2 band1 band0 a_open fb_open delay_line
cl_fb_open fb_open 0 14f
cl_a_open a_open 0 2f
cw_vbp_open vbp_open 0 40f
cw_vbn_open vbn_fix_open 0 40f
cw_vctrl_open vctrl_open 0 4f

* kick both rings off their metastable points
.ic v(a)=0 v(a_open)=0

.control
set num_threads=1
option method=trap

* An 80 ns run gives 15 rising edges of FB down to 190 MHz, far below any corner.
* The period is the mean over rising edges 5 to 15 at VDD/2.
tran 10p 80n 0 10p
let half = v(vdd)[0]/2
set half = $&half
meas tran t_first when v(fb)=$half rise=5
meas tran t_last when v(fb)=$half rise=15
meas tran t_first_open when v(fb_open)=$half rise=5
meas tran t_last_open when v(fb_open)=$half rise=15
let fmid_mhz = 10/(t_last - t_first)/1e6
let fmid_open_mhz = 10/(t_last_open - t_first_open)/1e6
meas tran vnw_avg avg v(vnw) from=t_first to=t_last
* vbp_mid_v keeps its name and now reads VBP of the servo's line, where its replica takes its gates
meas tran vbp_mid_avg avg v(vbp) from=t_first to=t_last
let vdd_minus_vnw_v = v(vdd)[0] - vnw_avg
let vbp_mid_v = vbp_mid_avg
echo "fmid_mhz = $&fmid_mhz"
echo "fmid_open_mhz = $&fmid_open_mhz"
echo "vdd_minus_vnw_v = $&vdd_minus_vnw_v"
echo "vbp_mid_v = $&vbp_mid_v"
.endc

.end
