* loop_filter: preset voltage, restore settling and hold droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/loop_filter.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param code=15
.param vstart={0.25 + code*0.0226}

vdd vdd 0 {vdd}
vsense vdd_value 0 {vdd}
vss vss 0 0

* code bits as register levels
vb0 b0_in 0 {vdd*(1 - (code - 2*floor(code/2)))}
vb1 b1_in 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vb2 b2_in 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vb3 b3_in 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vb4 b4_in 0 {vdd*(1 - floor(code/16))}
xl0 b0_in vpre0 vdd vss bench_level
xl1 b1_in vpre1 vdd vss bench_level
xl2 b2_in vpre2 vdd vss bench_level
xl3 b3_in vpre3 vdd vss bench_level
xl4 b4_in vpre4 vdd vss bench_level

* enable for 100 ns from 10 ns
ven en_in 0 pulse(0 {vdd} 10n 50p 50p 100n 10u)
xden en_in vpre_en vdd vss bench_clock_driver

xdut vdd vss vctrl vpre4 vpre3 vpre2 vpre1 vpre0 vpre_en loop_filter

* start 0.3 V below the preset
.ic v(vctrl)={vstart}

.control
set num_threads=1
option method=trap

* preset and settling at three codes
foreach c 0 31 15
  alterparam code=$c
  reset
  if $c = 15
    tran 50p 1.3u 0 0.5n
  else
    tran 50p 150n 0 0.5n
  end
  meas tran vpre_v find v(vctrl) at=105n
  let vtarget = vpre_v - 1m
  meas tran t_enable when v(vpre_en)=0.9 rise=1
  meas tran t_settle when v(vctrl)=vtarget rise=1
  let settle_ns = (t_settle - t_enable)*1e9
  meas tran i_on avg i(vdd) from=80n to=100n
  echo "vpre_v_$c = $&vpre_v"
  echo "settle_ns_$c = $&settle_ns"
end

* hold at code 15, after the enable has fallen
meas tran v_hold1 find v(vctrl) at=300n
meas tran v_hold2 find v(vctrl) at=1.29u
meas tran i_off avg i(vdd) from=300n to=1.29u
let droop_uv_per_us = (v_hold1 - v_hold2)*1e6/0.99
let power_on_mw = -i_on*v(vdd_value)[0]*1e3
let power_off_uw = -i_off*v(vdd_value)[0]*1e6
echo "droop_uv_per_us = $&droop_uv_per_us"
echo "power_on_mw = $&power_on_mw"
echo "power_off_uw = $&power_off_uw"
.endc
.end
