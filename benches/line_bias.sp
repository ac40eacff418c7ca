* line_bias with bias_vtmon, well_servo and the stopped line: supply step on VBN_FIX, VBP sink and noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/well_servo.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include benches/common/drivers.spice

.param vdd=1.8

* supply: the corner's VDD, stepped by 50 mV in 1 ns at 10 ns
vdd_dc vdd_in 0 dc {vdd} ac 1
vdd_step vdd vdd_in pwl(0 0 10n 0 11n 0.05)
vi_bias vdd vdd_bias 0

* power-down held released through a register-like driver
vpd_n pd_n 0 {vdd}
xpd pd_n pd vdd 0 bench_level

xref_gen vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd 0 pd iref_servo vbp vnw well_servo
xbias vdd_bias 0 vbp vbn_fix iref_line iref_th line_bias
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* The line stands with SEL high and REF low, so its bias nets carry their drawn load and no ring ripple.
vsel_in sel_in 0 0
xsel sel_in sel vdd 0 bench_level
xselb sel selb vdd 0 bench_level
vref_in ref_in 0 {vdd}
xref ref_in ref vdd 0 bench_level
vband_in band_in 0 0
vband3_in band3_in 0 {vdd}
xband0 band_in band0 vdd 0 bench_level
xband1 band_in band1 vdd 0 bench_level
xband2 band_in band2 vdd 0 bench_level
xband3 band3_in band3 vdd 0 bench_level
vctrl_in vctrl_in 0 0.9
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5
xline vdd 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line

.control
set num_threads=1
option method=trap

* static points: the corner's supply, the step's end, and both ends of the supply range
op
let vbn_before = v(vbn_fix)
let vsg_corner = v(vdd) - v(vbp)
let bias_power = i(vi_bias)*v(vdd)
let supply = v(vdd_in)
let stepped = supply + 0.05
set vbn_before = "$&vbn_before"
set vsg_corner = "$&vsg_corner"
set bias_power = "$&bias_power"
set supply = "$&supply"
alter vdd_dc dc = $&stepped
op
let vbn_after = v(vbn_fix)
set vbn_after = "$&vbn_after"
alter vdd_dc dc = 1.71
op
let vsg_low = v(vdd) - v(vbp)
let sink_vds = v(vbp)
let sink_vdsat = @m.xref_gen.xov.msky130_fd_pr__nfet_01v8[vdsat]
let sink_gm_id = @m.xref_gen.xov.msky130_fd_pr__nfet_01v8[gm]/@m.xref_gen.xov.msky130_fd_pr__nfet_01v8[id]
set vsg_low = "$&vsg_low"
let sink_margin_mv = (sink_vds - sink_vdsat)*1e3
set sink_margin_mv = "$&sink_margin_mv"
set sink_gm_id = "$&sink_gm_id"
alter vdd_dc dc = 1.89
op
let vsg_high = v(vdd) - v(vbp)
set vsg_high = "$&vsg_high"
alter vdd_dc dc = $supply

* noise of the bias nets as the line sees them, 10 kHz to 50 MHz
noise v(vbn_fix) vdd_dc dec 20 10k 50meg
let vbn_noise_uv = onoise_total*1e6
set vbn_noise_uv = "$&vbn_noise_uv"
noise v(vdd, vbp) vdd_dc dec 20 10k 50meg
let vsg_noise_uv = onoise_total*1e6
set vsg_noise_uv = "$&vsg_noise_uv"

* supply step: the time from the step's start until VBN_FIX has last crossed 90 % of its static move
tran 20p 40n
let vbn_static_mv = ($vbn_after - $vbn_before)*1e3
let vbn_target = $vbn_before + 0.9*($vbn_after - $vbn_before)
meas tran vbn_cross when v(vbn_fix)=$&vbn_target cross=last
let vbn_step_ns = (vbn_cross - 10n)*1e9

let vsg_v = $vsg_corner
let vsg_move_mv = ($vsg_high - $vsg_low)*1e3
let sink_margin_mv = $sink_margin_mv
let sink_gm_id = $sink_gm_id
let line_bias_power_uw = $bias_power*1e6
let vbn_noise_uv = $vbn_noise_uv
let vsg_noise_uv = $vsg_noise_uv
print vbn_static_mv vbn_step_ns vsg_v vsg_move_mv sink_margin_mv sink_gm_id line_bias_power_uw vbn_noise_uv vsg_noise_uv
.endc
.end
