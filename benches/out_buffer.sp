* out_buffer: edges, delay, duty distortion and power into 200 fF at 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/out_buffer.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param period=1.25n

* supplies, the buffer on its own source for power
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* 800 MHz clock standing in for FB
vclk clk 0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
xdrv clk in vdrv 0 bench_clock_driver

xdut vdd 0 in out out_buffer

* PHY clock receiver and wire, 200 fF in all
xrx out rx vdrv 0 bench_receiver
xwire out 0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7

.subckt bench_receiver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_receiver

.control
set num_threads=1
tran 1p 11.5n 0 1p

* edges in cycle 5, power over cycles 6 to 9
let t0 = 5*1.25e-9
let t1 = 9*1.25e-9
let vmid = 0.5*v(vdd)[0]
let vlow = 0.2*v(vdd)[0]
let vhigh = 0.8*v(vdd)[0]
meas tran tr20 when v(out)=vlow rise=5
meas tran tr80 when v(out)=vhigh rise=5
meas tran tf80 when v(out)=vhigh fall=5
meas tran tf20 when v(out)=vlow fall=5
meas tran tin_rise when v(in)=vmid rise=5
meas tran tin_fall when v(in)=vmid fall=5
meas tran tout_rise when v(out)=vmid rise=5
meas tran tout_fall when v(out)=vmid fall=5
meas tran isupply avg i(vdd) from=t0 to=t1

let out_rise_ps = (tr80 - tr20)*1e12
let out_fall_ps = (tf20 - tf80)*1e12
let delay_rise = tout_rise - tin_rise
let delay_fall = tout_fall - tin_fall
let out_delay_ps = 0.5*(delay_rise + delay_fall)*1e12

* change of the high time from IN to OUT, signed
let out_duty_error_ps = (delay_fall - delay_rise)*1e12
let out_power_uw = -isupply*v(vdd)[0]*1e6

echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "out_delay_ps = $&out_delay_ps"
echo "out_duty_error_ps = $&out_duty_error_ps"
echo "out_power_uw = $&out_power_uw"
.endc
.end
