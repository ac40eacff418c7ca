* pfd and charge_pump: net charge per reference cycle against FB skew, and ICP per code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ref_buffer.spice
.include spice/pfd.spice
.include spice/charge_pump.spice
.include spice/loop_filter.spice
.include spice/bias_vtmon.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param skew=0
* FB path delay, so that skew = 0 lines up the replica outputs
.param fb_lag=301
.param period=10n

vdd vdd 0 {vdd}
vss vss 0 0

* reference, rising at 5 ns + k * 10 ns, through the IP's input buffer
vref ref_in 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n {period})
xdref ref_in refclk vdd vss bench_clock_driver
xrefbuf vdd vss refclk ref ref_buffer

* FB, inverted and then slowed by a weak inverter into a MIM load like the line's second stage
vfb fb_in 0 pulse({vdd} 0 {4.975n + skew*1e-12 - fb_lag*1e-12} 50p 50p 4.95n {period})
xdfb fb_in fb_fast vdd vss bench_clock_driver
xsfp fb fb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.3 ad=0.319 as=0.319 pd=2.78 ps=2.78
xsfn fb fb_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfc fb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* injection window, 0.7 ns before to 0.9 ns after the reference edge
vsel sel_in 0 pulse(0 {vdd} 4.3n 50p 50p 1.55n {period})
xdsel sel_in sel vdd vss bench_clock_driver
vselb selb_in 0 pulse({vdd} 0 4.3n 50p 50p 1.55n {period})
xdselb selb_in selb vdd vss bench_clock_driver

* static controls
xen vss pd_en vdd vss bench_level
xc4 vdd icp4 vdd vss bench_level
xc3 vss icp3 vdd vss bench_level
xc2 vss icp2 vdd vss bench_level
xc1 vss icp1 vdd vss bench_level
xc0 vss icp0 vdd vss bench_level
xp4 vdd vpre4 vdd vss bench_level
xp3 vss vpre3 vdd vss bench_level
xp2 vss vpre2 vdd vss bench_level
xp1 vss vpre1 vdd vss bench_level
xp0 vss vpre0 vdd vss bench_level
xpe vdd vpre_en vdd vss bench_level

* pump current from the project reference, the other outputs into diodes
xbias vdd vss vss iref_servo iref_pump iref_line iref_vbp iref_th bias_vtmon
xsload iref_servo iref_servo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlload iref_line iref_line vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvload iref_vbp iref_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtload iref_th iref_th vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpfd vdd vss ref fb sel selb pd_en up upb dn dnb lead lag pfd
xpump vdd vss iref_pump icp4 icp3 icp2 icp1 icp0 up upb dn dnb vctrl_pump charge_pump
vsense vctrl_pump vctrl 0
xfilter vdd vss vctrl vpre4 vpre3 vpre2 vpre1 vpre0 vpre_en loop_filter

* a second pump with static UP and DN and a held output, for the current of each code
xsbias vdd vss vss siref_servo siref_pump siref_line siref_vbp siref_th bias_vtmon
xssload siref_servo siref_servo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslload siref_line siref_line vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvload siref_vbp siref_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstload siref_th siref_th vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsk4 sk4_in 0 0
vsk3 sk3_in 0 0
vsk2 sk2_in 0 0
vsk1 sk1_in 0 0
vsk0 sk0_in 0 0
vsup sup_in 0 0
vsdn sdn_in 0 0
xsk4 sk4_in sk4 vdd vss bench_level
xsk3 sk3_in sk3 vdd vss bench_level
xsk2 sk2_in sk2 vdd vss bench_level
xsk1 sk1_in sk1 vdd vss bench_level
xsk0 sk0_in sk0 vdd vss bench_level
xsup sup_in sup vdd vss bench_level
xsupb sup supb vdd vss bench_level
xsdn sdn_in sdn vdd vss bench_level
xsdnb sdn sdnb vdd vss bench_level
xstatic vdd vss siref_pump sk4 sk3 sk2 sk1 sk0 sup supb sdn sdnb sout charge_pump
vsout sout shold 0
vshold shold 0 0.9

.ic v(vctrl)=0.9

.control
set num_threads=1
option method=trap
tran 1p 55n 0 10p

* skew as the mux would see it, and at the inputs
meas tran t_ref_r when v(xpfd.ref_r)=0.9 fall=2
meas tran t_fb_r when v(xpfd.fb_r)=0.9 fall=2
meas tran t_ref when v(refclk)=0.9 rise=2
meas tran t_fb when v(fb)=0.9 rise=2
meas tran t_fb20 when v(fb)=0.36 rise=2
meas tran t_fb80 when v(fb)=1.44 rise=2
let skew_ps = (t_fb_r - t_ref_r)*1e12
let skew_in_ps = (t_fb - t_ref)*1e12
let fb_rise_ps = (t_fb80 - t_fb20)*1e12

* net charge over four cycles
meas tran q_net integ i(vsense) from=12n to=52n
let charge_fc = q_net*1e15/4

* UP and DN overlap in the second cycle
meas tran t_up_r when v(up)=0.9 rise=2
meas tran t_up_f when v(up)=0.9 fall=2
meas tran t_dn_r when v(dn)=0.9 rise=2
meas tran t_dn_f when v(dn)=0.9 fall=2
let last_rise = (t_up_r + t_dn_r + abs(t_up_r - t_dn_r))/2
let first_fall = (t_up_f + t_dn_f - abs(t_up_f - t_dn_f))/2
let reset_pulse_ps = (first_fall - last_rise)*1e12

meas tran v_lead find v(lead) at=54n
meas tran v_lag find v(lag) at=54n
meas tran v_supply find v(vdd) at=54n
let lead = floor(v_lead/v_supply + 0.5)
let lag = floor(v_lag/v_supply + 0.5)
meas tran i_supply avg i(vdd) from=12n to=52n
let power_uw = -i_supply*v_supply*1e6

echo "skew_ps = $&skew_ps"
echo "skew_in_ps = $&skew_in_ps"
echo "fb_rise_ps = $&fb_rise_ps"
echo "charge_fc = $&charge_fc"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "lead = $&lead"
echo "lag = $&lag"
echo "power_uw = $&power_uw"

* ICP of each bit, the typical code and the full code at VCTRL 0.45, 0.9 and 1.35 V, UP alone and
* then DN alone. The bits are repeated units, so other codes are sums.
* The level drivers invert, so a bit is set by holding its input low.
* The circuit is reset first. A dc sweep run straight after the transient came back with the second
* pump's reference sinking 138 uA instead of 10 uA, with KCL broken by 48 uA at the reference's
* source node, so every code read about twelve times its current.
set high = $&v_supply
reset
foreach code 1 2 4 8 15 16 31
  let value = $code
  let b4 = floor(value/16)
  let b3 = floor(value/8) - 2*floor(value/16)
  let b2 = floor(value/4) - 2*floor(value/8)
  let b1 = floor(value/2) - 2*floor(value/4)
  let b0 = value - 2*floor(value/2)
  let in4 = (1 - b4)*$high
  let in3 = (1 - b3)*$high
  let in2 = (1 - b2)*$high
  let in1 = (1 - b1)*$high
  let in0 = (1 - b0)*$high
  alter vsk4 dc = $&in4
  alter vsk3 dc = $&in3
  alter vsk2 dc = $&in2
  alter vsk1 dc = $&in1
  alter vsk0 dc = $&in0
  alter vsup dc = 0
  alter vsdn dc = $high
  dc vshold 0.45 1.35 0.45
  let at045 = i(vsout)[0]*1e6
  let at090 = i(vsout)[1]*1e6
  let at135 = i(vsout)[2]*1e6
  echo "icp_up_v045_c$code = $&at045"
  echo "icp_up_v090_c$code = $&at090"
  echo "icp_up_v135_c$code = $&at135"
  alter vsup dc = $high
  alter vsdn dc = 0
  dc vshold 0.45 1.35 0.45
  let at045 = -i(vsout)[0]*1e6
  let at090 = -i(vsout)[1]*1e6
  let at135 = -i(vsout)[2]*1e6
  echo "icp_dn_v045_c$code = $&at045"
  echo "icp_dn_v090_c$code = $&at090"
  echo "icp_dn_v135_c$code = $&at135"
end
.endc
.end
