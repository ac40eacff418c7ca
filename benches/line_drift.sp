* Safvane line at one band, control and supply, with its real bias and well servo
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=0.9
.param band=11
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

* supplies
vdd vdd 0 {vdd}

* reference and servo, powered up
vpd_in pd_in 0 {vdd}
xpd pd_in pd vdd 0 bench_level
xref_gen vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd 0 pd iref_servo vbp vnw well_servo
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* line well, n-well capacitance estimated
cwell vnw 0 2p

* VCTRL from a held source behind a kit resistor, in place of the loop filter
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5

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

* blocks under test
xbias vdd 0 vbp vbn_fix iref_line iref_th line_bias
xline vdd 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line

* loads from the rest of the loop, as in line_tune
cl_fb fb 0 14f
cl_a a 0 2f
cw_vbp vbp 0 40f
cw_vbn vbn_fix 0 40f
cw_vctrl vctrl 0 4f

* kick the ring off its metastable point
.ic v(a)=0

.control
set num_threads=1
option method=trap

* The well servo starts from its operating point, so a short run is enough.
* Edges are counted on the waveform and the period is the mean over the last
* ten rising edges of FB at VDD/2. Below about 400 MHz fewer periods are left,
* and the first edge after the kick is always dropped.
tran 10p 30n 0 10p
let half = v(vdd)[0]/2
let above = v(fb) gt half
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let edges = floor(mean(rising)*length(rising) + 0.5)
let periods = 10
if edges < 12
  let periods = edges - 2
end
let edge_first = edges - periods
set half = $&half
set edge_first = $&edge_first
meas tran t_first when v(fb)=$half rise=$edge_first
meas tran t_last when v(fb)=$half rise=last
let line_freq_mhz = periods/(t_last - t_first)/1e6
meas tran vnw_avg avg v(vnw) from=$&t_first to=$&t_last
let vdd_minus_vnw_v = v(vdd)[0] - vnw_avg
echo "line_freq_mhz = $&line_freq_mhz"
echo "line_periods = $&periods"
echo "vdd_minus_vnw_v = $&vdd_minus_vnw_v"
.endc

.end
