Safvane line tuning: free-running line and its bias over bands and control
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=0.9
.param band=11
.param servo=1
.param vnw_drop=0.2
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}

* supplies, with ammeters for line, bias and servo power
vdd vdd 0 {vdd}
vi_line vdd vdd_line 0
vi_bias vdd vdd_bias 0
vi_servo vdd vdd_servo 0

* Well from the servo, or held at its typical output for the open-loop comparison.
* With servo=0 the servo is powered down and both paths are switched by 1 Tohm resistors,
* so one netlist serves both cases.
vpd_in pd_in 0 {vdd*servo}
xpd pd_in pd vdd 0 bench_level
xref_gen vdd_servo 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd_servo 0 pd iref_servo vbp vnw_servo well_servo
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
r_servo vnw_servo vnw {1m + (1 - servo)*1e12}
vnw_fixed vnw_held 0 {vdd - vnw_drop}
r_held vnw_held vnw {1m + servo*1e12}

* line wells, n-well capacitance estimated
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
xbias vdd_bias 0 vbp vbn_fix iref_line iref_th line_bias
xline vdd_line 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line

* Loads from the rest of the loop. FB sees select_counter (6 fF), the PFD
* replica leg (3 fF), line_counter (2 fF) and out_buffer (3 fF), and A sees
* the clear detect of select_counter (2 fF).
cl_fb fb 0 14f
cl_a a 0 2f

* bias wires along the line, on top of the starving gates (about 43 fF on
* VBP and 20 fF on VBN_FIX, cgg from sizing/tables)
cw_vbp vbp 0 40f
cw_vbn vbn_fix 0 40f
cw_vctrl vctrl 0 4f

* kick the ring off its metastable point
.ic v(a)=0

.control
set num_threads=1
option method=trap

* A run lasts 16 periods of a line at 0.55 of its typical rate, scaled
* from the bottom band, so a slow corner or an extracted line still gives
* 15 rising edges of FB. The period is the mean over rising edges 5 to 15
* at VDD/2, after the start-up from the kick.
let t_bottom = 16/(0.55*385e6)
set t_bottom = $&t_bottom
let t_design = t_bottom*(1 + 0.1*(15 - 11))/2.5
set t_design = $&t_design

* design point: band 11, VCTRL 0.9 V
tran 10p $t_design 0 10p
let half = v(vdd)[0]/2
set half = $&half
meas tran t_first when v(fb)=$half rise=5
meas tran t_last when v(fb)=$half rise=15
let line_freq_mhz = 10/(t_last - t_first)/1e6
meas tran i_line avg i(vi_line) from=$&t_first to=$&t_last
meas tran i_bias avg i(vi_bias) from=$&t_first to=$&t_last
meas tran i_servo avg i(vi_servo) from=$&t_first to=$&t_last
meas tran vnw_avg avg v(vnw) from=$&t_first to=$&t_last
let vdd_minus_vnw_v = v(vdd)[0] - vnw_avg
let servo_power_mw = i_servo*v(vdd)[0]*1e3
let line_power_mw = i_line*v(vdd)[0]*1e3
let bias_power_mw = i_bias*v(vdd)[0]*1e3
echo "line_freq_mhz = $&line_freq_mhz"
echo "line_power_mw = $&line_power_mw"
echo "bias_power_mw = $&bias_power_mw"
echo "servo_power_mw = $&servo_power_mw"
echo "vdd_minus_vnw_v = $&vdd_minus_vnw_v"

* gain at the design point
alterparam vctrl=0.85
reset
tran 10p $t_design 0 10p
meas tran t_first when v(fb)=$half rise=5
meas tran t_last when v(fb)=$half rise=15
let f_low = 10/(t_last - t_first)/1e6
set f_low = $&f_low
alterparam vctrl=0.95
reset
tran 10p $t_design 0 10p
meas tran t_first when v(fb)=$half rise=5
meas tran t_last when v(fb)=$half rise=15
let f_high = 10/(t_last - t_first)/1e6
let kvco_mhz_per_v = (f_high - $f_low)/0.1
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"

* every band at the ends and middle of the control range
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_run = $t_bottom*(1 + 0.1*(15 - $code))/2.5
  set t_run = $&t_run
  foreach tag 045 090 135
    let v_run = $tag/100
    alterparam band=$code
    alterparam vctrl=$&v_run
    reset
    tran 10p $t_run 0 10p
    meas tran t_first when v(fb)=$half rise=5
    meas tran t_last when v(fb)=$half rise=15
    let f_run = 10/(t_last - t_first)/1e6
    echo "f_b{$code}_v{$tag} = $&f_run"
    destroy all
  end
end
.endc

.end
