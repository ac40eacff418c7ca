Safvane line free-running period with REF held low and held high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=0.85
.param band=11
.param ref_high=0
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}
vdd vdd 0 {vdd}

* well at the servo's typical output
vnw vnw 0 {vdd-0.2}

* VCTRL from a held source behind a kit resistor, in place of the loop filter
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5

* free running: SEL low, SELB high, REF static at either level
vsel_in sel_in 0 {vdd}
vref_in ref_in 0 {vdd*(1 - ref_high)}
xsel sel_in sel vdd 0 bench_level
xselb sel selb vdd 0 bench_level
xref ref_in ref vdd 0 bench_level

* band code
vb0_in b0_in 0 {vdd*(1 - b0)}
vb1_in b1_in 0 {vdd*(1 - b1)}
vb2_in b2_in 0 {vdd*(1 - b2)}
vb3_in b3_in 0 {vdd*(1 - b3)}
xb0 b0_in band0 vdd 0 bench_level
xb1 b1_in band1 vdd 0 bench_level
xb2 b2_in band2 vdd 0 bench_level
xb3 b3_in band3 vdd 0 bench_level

* reference, powered up, its servo and pump outputs into their receivers' diodes
* VBP is set by the ratio of two n-diffusion resistors, one in each block, so the line takes its
* currents from bias_vtmon itself. A fixed current into line_bias's resistor left the line at ff
* and -40 C at less than half its speed.
xpd vdd pd vdd 0 bench_level
xref_gen vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo_in iref_servo iref_servo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_in iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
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

* Each run lasts 16 periods of band 11 at half its typical rate, so the slow
* corner still gives 15 rising edges of FB. The period is the mean over rising
* edges 5 to 15 at VDD/2.
let t_run = 16*2*1.25e-9
set t_run = $&t_run

alterparam ref_high=0
reset
tran 2p $t_run 0 2p
let half = v(vdd)[0]/2
set half = $&half
meas tran t_first when v(fb)=$half rise=5
meas tran t_last when v(fb)=$half rise=15
let period_low = (t_last - t_first)/10
set period_low = $&period_low
destroy all

alterparam ref_high=1
reset
tran 2p $t_run 0 2p
meas tran t_first_high when v(fb)=$half rise=5
meas tran t_last_high when v(fb)=$half rise=15
let period_high = (t_last_high - t_first_high)/10

let period_ref_low_ps = $period_low*1e12
let period_ref_high_ps = period_high*1e12
let period_shift_pct = 100*(period_high - $period_low)/$period_low
echo "period_ref_low_ps = $&period_ref_low_ps"
echo "period_ref_high_ps = $&period_ref_high_ps"
echo "period_shift_pct = $&period_shift_pct"
.endc

.end
