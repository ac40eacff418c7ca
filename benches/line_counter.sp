* line_counter counting one window of FB at 1 GHz, and its stop after CNT_EN falls
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/line_counter.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param tfb=1n
.param t_off=266.25n
.csparam tfb={tfb}
vdd vdd 0 {vdd}
vss vss 0 0

* FB from a clock driver, first rising edge at 1 ns
vfb_src fb_src 0 pulse(0 {vdd} 1n 50p 50p {tfb/2-50p} {tfb})
xfb fb_src fb vdd vss bench_clock_driver

* Clear from 2 to 4 ns, then a window that opens a quarter period after FB rises and closes
* just after the FB rise at 266 ns. The enable flop still takes CNT_EN high there, so the counter
* clocks once more, a period after CNT_EN fell, and that 256th count ripples through every bit.
vclr_src clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd})
xclr clr_src cnt_clr vdd vss bench_level
ven_src en_src 0 pwl(0 {vdd} 10.25n {vdd} 10.3n 0 {t_off} 0 {t_off + 50p} {vdd})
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

* Phase of the window's end, by bisection on short windows: the earliest CNT_EN fall after the
* FB rise at 16 ns that the enable flop still takes as high, seen as a gclk pulse more than
* half a period after the fall. The long run then closes its window at that phase.
set lo = -200e-12
set hi = 450e-12
repeat 6
  let phase = ($lo + $hi)/2
  let t_off = 1n + 15*tfb + phase
  alterparam t_off = $&t_off
  reset
  tran 5p 19n 0 5p
  let vh = v(vdd)[0]/2
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let x0 = v(cnt_en)[0,n-2]
  let x1 = v(cnt_en)[1,n-1]
  let down = (x0 gt vh) and (x1 le vh)
  let t_fall = vecmax(down*(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*down + 1 - down)))
  let x0 = v(xcount.gclk)[0,n-2]
  let x1 = v(xcount.gclk)[1,n-1]
  let late = mean((x0 lt vh) and (x1 ge vh) and (t0 gt t_fall + tfb/2))*length(x0)
  if late gt 0
    set hi = $&phase
  else
    set lo = $&phase
  end
  destroy all
end

let t_off = 1n + 265*tfb + $hi
alterparam t_off = $&t_off
reset
tran 5p 272n 0 5p
let vh = v(vdd)[0]/2
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level find v(cnt$bit) at=271n
  if level gt vh
    let count = count + weight
  end
  let weight = weight*2
end
let expected = 256
echo "count = $&count"
echo "expected = $&expected"

* stop and settle of the count after CNT_EN falls
* stop is the last VDD/2 crossing of any bit, settle the last moment any bit lies between
* 10 and 90 % of VDD, and ripple runs from the FB rise of the late count to the stop.
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let x0 = v(cnt_en)[0,n-2]
let x1 = v(cnt_en)[1,n-1]
let down = (x0 gt vh) and (x1 le vh)
let t_fall = vecmax(down*(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*down + 1 - down)))
let x0 = v(fb)[0,n-2]
let x1 = v(fb)[1,n-1]
let up = (x0 lt vh) and (x1 ge vh)
let t_up = t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up)
let t_before = vecmax(up*t_up*(t_up lt t_fall))
let t_late = vecmin(t_up + (1 - up*(t_up gt t_fall)))
let t_stop = 0
let t_settle = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let x0 = v(cnt$bit)[0,n-2]
  let x1 = v(cnt$bit)[1,n-1]
  let cross = ((x0 lt vh) and (x1 ge vh)) or ((x0 gt vh) and (x1 le vh))
  let t_cross = vecmax(cross*(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*cross + 1 - cross)))
  if t_cross gt t_stop
    let t_stop = t_cross
  end
  let moving = (v(cnt$bit) gt 0.1*v(vdd)) and (v(cnt$bit) lt 0.9*v(vdd))
  let t_moving = vecmax(time*moving)
  if t_moving gt t_settle
    let t_settle = t_moving
  end
end
let cnt_phase_ps = (t_fall - t_before)*1e12
let cnt_stop_ns = (t_stop - t_fall)*1e9
let cnt_settle_ns = (t_settle - t_fall)*1e9
let cnt_ripple_ns = (t_stop - t_late)*1e9

* A window that missed its late count did not run at the worst phase, so its stop is printed as
* 1000 ns, which fails any budget, rather than passing on a short ripple.
if count ne expected
  let cnt_stop_ns = 1000
end
echo "cnt_phase_ps = $&cnt_phase_ps"
echo "cnt_stop_ns = $&cnt_stop_ns"
echo "cnt_settle_ns = $&cnt_settle_ns"
echo "cnt_ripple_ns = $&cnt_ripple_ns"
.endc
.end
