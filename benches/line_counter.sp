* line_counter counting one window of FB at 1 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/line_counter.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param tfb=1n
.csparam tfb={tfb}
vdd vdd 0 {vdd}
vss vss 0 0

* FB from a clock driver, first rising edge at 1 ns
vfb_src fb_src 0 pulse(0 {vdd} 1n 50p 50p {tfb/2-50p} {tfb})
xfb fb_src fb vdd vss bench_clock_driver

* clear from 2 to 4 ns, then a 300 ns window whose edges fall a quarter period after FB rises
vclr_src clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd})
xclr clr_src cnt_clr vdd vss bench_level
ven_src en_src 0 pwl(0 {vdd} 10.25n {vdd} 10.3n 0 310.25n 0 310.3n {vdd})
xen en_src cnt_en vdd vss bench_level

xcount vdd vss fb cnt_en cnt_clr cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 line_counter

* outputs go to the logic through register inputs, about 2 fF each with wire
c8 cnt8 vss 2f
c7 cnt7 vss 2f
c6 cnt6 vss 2f
c5 cnt5 vss 2f
c4 cnt4 vss 2f
c3 cnt3 vss 2f
c2 cnt2 vss 2f
c1 cnt1 vss 2f
c0 cnt0 vss 2f

.control
set num_threads=1
tran 5p 330n
let vh = v(vdd)[0]/2
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level find v(cnt$bit) at=328n
  if level gt vh
    let count = count + weight
  end
  let weight = weight*2
end
let expected = 300n/tfb
echo "count = $&count"
echo "expected = $&expected"
.endc
.end
