* select_counter and delay line over ten reference cycles of injection, at a band and VCTRL found first
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias_vtmon.spice
.include spice/line_bias.spice
.include spice/delay_line.spice
.include spice/select_counter.spice
.include benches/common/drivers.spice

.param vdd=1.8
.param vctrl=0.9
.param band=8
.param t_enable=7.5n
.param cycles=8
.param n6_in={vdd*(cycles - 6)/2}
.csparam cycles={cycles}
.param b0={band - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8)}
vdd vdd 0 {vdd}
vss vss 0 0

* well at the servo's typical output
vnw vnw 0 {vdd-0.2}

* VCTRL from a held source behind a kit resistor, in place of the loop filter
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5

xpd vdd pd vdd vss bench_level
xref_bias vdd vss pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xbias vdd vss vbp vbn_fix iref_line iref_th line_bias

* servo and pump inputs
xservo_in iref_servo iref_servo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_in iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* bias wires along the line
cw_vbp vbp vss 40f
cw_vbn vbn_fix vss 40f
cw_vctrl vctrl vss 4f

* band code through register-like drivers
vb0_in b0_in 0 {vdd*(1 - b0)}
vb1_in b1_in 0 {vdd*(1 - b1)}
vb2_in b2_in 0 {vdd*(1 - b2)}
vb3_in b3_in 0 {vdd*(1 - b3)}
xb0 b0_in band0 vdd vss bench_level
xb1 b1_in band1 vdd vss bench_level
xb2 b2_in band2 vdd vss bench_level
xb3 b3_in band3 vdd vss bench_level

* 100 MHz reference, first rising edge at 2 ns
vref_src ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xref ref_src ref vdd vss bench_clock_driver

* INJ_EN rises just after the first falling edge of REF
* If it rises within about 0.2 ns after an FB fall, SEL is set without the count advancing and
* is set again on the first FB fall after that injection. The line recovers within one reference
* cycle, and the figures come from the injections at 72 ns and later.
ven_src en_src 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable + 50p} 0)
xen en_src inj_en vdd vss bench_level

* N6 and BYPASS low, cycles=6 selects N=6
vn6_src n6_src 0 {n6_in}
xn6 n6_src n6 vdd vss bench_level
xbyp vdd bypass vdd vss bench_level

xline vdd vss vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line
xsel vdd vss fb a inj_en n6 bypass sel selb select_counter

* rest of the FB load: pfd replica leg 3.7 fF, line_counter 2 fF, out_buffer 3 fF
* The select_counter is in the deck, so its own 6 fF is not counted again here.
cfb fb vss 9f

* the two pfd replica legs take SEL on 1 um NMOS and 2 um PMOS gates
xsel_n1 vss sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_n2 vss sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_p1 vdd sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_p2 vdd sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire from the counter to the line and the pfd
csel sel vss 3f
cselb selb vss 2f

* kick the ring off its metastable point
.ic v(a)=0

.control
set num_threads=1

* We find the operating point here, so that it suits every corner and the extracted line. Free
* runs of the line pick the band and a first VCTRL, and short injected runs then move VCTRL until
* FB rises 100 ps ahead of the third injected REF edge, as the loop bench starts its loop.
* Values that outlive a run are kept in shell variables, since each tran starts a new plot.
set n_line = $&cycles
set lead_goal = 100e-12
let f_goal = cycles/(10n - $lead_goal)
set f_goal = $&f_goal

* band nearest the goal at 0.9 V, free line with INJ_EN held low
set low = 0
set high = 16
set f_low = 0
set f_high = 1e12
alterparam t_enable=1
alterparam vctrl=0.9
repeat 4
  let mid = $low + floor(($high - $low)/2)
  set mid = $&mid
  alterparam band=$mid
  reset
  tran 10p 24n 0 10p
  let vh = v(vdd)[0]/2
  let n = length(time)
  let x0 = v(fb)[0,n-2]
  let x1 = v(fb)[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let up = (x0 lt vh) and (x1 ge vh) and (t1 gt 6n)
  let tc = t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up)
  let count = mean(up)*length(up)
  let f_free = 0
  if count gt 2
    let f_free = (count - 1)/(vecmax(tc*up) - vecmin(tc + 1 - up))
  end
  echo "free line at band $mid and 0.9 V: $&f_free Hz"
  if f_free le $f_goal
    set low = $mid
    set f_low = $&f_free
  else
    set high = $mid
    set f_high = $&f_free
  end
  destroy all
end
let pick_high = ($high le 15) and (($f_high - $f_goal) lt ($f_goal - $f_low))
set band = $low
set f_band = $f_low
if pick_high
  set band = $high
  set f_band = $f_high
end

* VCTRL through a second free run 0.15 V towards the goal
let v_probe = 0.9 + 0.15*(($f_goal gt $f_band) - ($f_goal le $f_band))
set v_probe = $&v_probe
alterparam band=$band
alterparam vctrl=$v_probe
reset
tran 10p 24n 0 10p
let vh = v(vdd)[0]/2
let n = length(time)
let x0 = v(fb)[0,n-2]
let x1 = v(fb)[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let up = (x0 lt vh) and (x1 ge vh) and (t1 gt 6n)
let tc = t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up)
let count = mean(up)*length(up)
let f_free = 0
if count gt 2
  let f_free = (count - 1)/(vecmax(tc*up) - vecmin(tc + 1 - up))
end
echo "free line at band $band and $v_probe V: $&f_free Hz"
* a floor on KVCO keeps a flat probe from throwing VCTRL to a rail
let kvco = (f_free - $f_band)/($v_probe - 0.9)
if kvco lt 1e8
  let kvco = 1e8
end
let v_set = 0.9 + ($f_goal - $f_band)/kvco
let v_set = v_set*(v_set ge 0.45)*(v_set le 1.35) + 0.45*(v_set lt 0.45) + 1.35*(v_set gt 1.35)
set kvco = $&kvco
set vctrl = $&v_set
destroy all

* VCTRL from the lead at the third injection, at the time step of the main run
alterparam t_enable=7.5n
let tries = 0
let lead_error = 1
while (tries lt 3) and (abs(lead_error) gt 20p)
  alterparam vctrl=$vctrl
  reset
  tran 2p 34n
  let vh = v(vdd)[0]/2
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let x0 = v(ref)[0,n-2]
  let x1 = v(ref)[1,n-1]
  let up = (x0 lt vh) and (x1 ge vh)
  let t_ref = vecmax(up*(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up)))
  let x0 = v(sel)[0,n-2]
  let x1 = v(sel)[1,n-1]
  let up = (x0 lt vh) and (x1 ge vh) and (t1 lt t_ref)
  let t_sel = vecmax(up*(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up)))
  let x0 = v(fb)[0,n-2]
  let x1 = v(fb)[1,n-1]
  let up = (x0 lt vh) and (x1 ge vh) and (t0 gt t_sel)
  let t_fb = vecmin(t0 + (vh - x0)*(t1 - t0)/((x1 - x0)*up + 1 - up) + 1 - up)
  let lead = t_ref - t_fb
  echo "injected line at band $band and $vctrl V: lead $&lead s"
  let lead_error = $lead_goal - lead
  if abs(lead_error) gt 1n
    let lead_error = 1n*((lead_error gt 0) - (lead_error lt 0))
  end
  let f_line = $f_goal
  let v_set = $vctrl + lead_error*f_line*f_line/($n_line*$kvco)
  let v_set = v_set*(v_set ge 0.45)*(v_set le 1.35) + 0.45*(v_set lt 0.45) + 1.35*(v_set gt 1.35)
  if abs(lead_error) gt 20p
    set vctrl = $&v_set
  end
  let tries = tries + 1
  set tries = $&tries
  set lead_error = $&lead_error
  destroy all
  let tries = $tries
  let lead_error = $lead_error
end
alterparam vctrl=$vctrl
reset

tran 2p 104n
let vh = v(vdd)[0]/2
let vlow = v(vdd)[0]/10
let vtop = v(vdd)[0]*0.75

* FB rising edges per reference cycle
let fbh = v(fb) gt vh
let n = length(time)
let up = (fbh[1,n-1] - fbh[0,n-2]) gt 0.5
let tt = time[1,n-1]

* injections at the REF edges of 72, 82 and 92 ns, the worst of the three is printed
* a failed measurement leaves its start value, which shows as a failing figure
let worst_margin = 1
let worst_peak = 0
let worst_set = 0
let worst_clear = 0
let cmin = 100
let worst_lead = 1
let cmax = 0
let worst_dip = 10
let worst_share = 0
foreach k 8 9 10
  let tref = -1
  let tnext = -1
  let tsr = 1
  let tff = -1
  let tfbr = 1
  let taf = -1
  let talow = -1
  let tsf = 1
  let tfbf = -1
  let tfbtop = -1
  let tselbr = -1
  let apk = 10
  let adip = -1
  meas tran tref when v(ref)=$&vh rise=$k
  let tw = tref + 1n
  meas tran tnext when v(ref)=$&vh rise=1 td=$&tw
  let tw = tref - 3n
  meas tran tsr when v(sel)=$&vh rise=1 td=$&tw
  let tw = tsr - 0.6n
  meas tran tff when v(fb)=$&vh fall=1 td=$&tw
  meas tran tfbr when v(fb)=$&vh rise=1 td=$&tsr
  meas tran taf when v(a)=$&vh fall=1 td=$&tref
  meas tran talow when v(a)=$&vlow fall=1 td=$&tref
  meas tran tsf when v(sel)=$&vh fall=1 td=$&tref
  meas tran tfbf when v(fb)=$&vh fall=1 td=$&tref
  meas tran tfbtop when v(fb)=$&vtop fall=1 td=$&tref
  meas tran tselbr when v(selb)=$&vlow rise=1 td=$&tref
  let tw = talow
  if tselbr gt talow
    let tw = tselbr
  end
  meas tran apk max v(a) from=$&tw to=$&tfbtop
  meas tran adip min v(a) from=$&tsr to=$&tref
  let win = (tt gt tref) and (tt le tnext)
  let cyc = mean(up*win)*length(up)
  let margin = tfbf - tsf
  let tset = tsr - tff
  let tclr = tsf - taf
  let share = 10
  if tfbf gt taf
    let share = tclr/(tfbf - taf)
  end
  let lead = tref - tfbr
  echo "injection at REF edge $k: lead $&lead cycles $&cyc margin $&margin t_set $&tset t_clear $&tclr a_peak $&apk a_min_set $&adip"
  if margin lt worst_margin
    let worst_margin = margin
  end
  if apk gt worst_peak
    let worst_peak = apk
  end
  if tset gt worst_set
    let worst_set = tset
  end
  if tclr gt worst_clear
    let worst_clear = tclr
  end
  if lead lt worst_lead
    let worst_lead = lead
  end
  if share gt worst_share
    let worst_share = share
  end
  if adip lt worst_dip
    let worst_dip = adip
  end
  if cyc lt cmin
    let cmin = cyc
  end
  if cyc gt cmax
    let cmax = cyc
  end
end

* sel_clear_margin_ps is t(FB falling) - t(SEL falling) after the injected edge, positive
* when SEL clears first (the opposite sign of t(SEL low) - t(FB low)). a_peak_clear_v is the
* highest A from the start of the clear (A below VDD/10 and SELB rising) until FB falls
* through 3/4 VDD. t_set_ps runs from FB falling to SEL rising, t_clear_ps from A falling
* to SEL falling, both at VDD/2.
let sel_clear_margin_ps = worst_margin*1e12
let a_peak_clear_v = worst_peak
let t_set_ps = worst_set*1e12
let t_clear_ps = worst_clear*1e12
echo "sel_clear_margin_ps = $&sel_clear_margin_ps"
echo "a_peak_clear_v = $&a_peak_clear_v"
echo "t_set_ps = $&t_set_ps"
echo "t_clear_ps = $&t_clear_ps"
* clear_share_pct is t_clear as a share of the two stages' delay, A falling to FB falling.
let clear_share_pct = worst_share*100
echo "clear_share_pct = $&clear_share_pct"
* a_min_set_v is the lowest A from SEL rising to REF rising, which must stay near VDD.
let a_min_set_v = worst_dip
echo "a_min_set_v = $&a_min_set_v"
let cycles_per_ref = cmin
if cmax gt cmin
  let cycles_per_ref = 0
end
let lead_ps = worst_lead*1e12
echo "cycles_per_ref = $&cycles_per_ref"
echo "lead_ps = $&lead_ps"
echo "band = $band"
echo "vctrl_v = $vctrl"
.endc
.end
