TEXLO clock path: squarer + div32 from an ideal 800 MHz differential sine
* The tank nodes are driven by ideal sines, tankp = cm + amp/2 sin, tankn = cm - amp/2 sin
* (amp is the peak differential amplitude); the squarer's output ck800 clocks div32, whose
* clk25 drives 100 fF. Separate zero-volt meters split the VDD18 current of the two blocks.
* Runs (each a transient at maxstep 3 ps, trapezoidal):
*   1. amp 0.9, cm 0.9 from the operating point: fout_mhz, duty_pct, idd_ua, idd_sq_ua,
*      idd_div_ua, rise_ps, fall_ps, tank_load_ff
*   2. amp 0.5: a. at cm 0.6: fout_lo_mhz, duty_lo_pct; b. with cm ramping 0.6 -> 1.2 V
*      over 20..70 ns (12 mV/ns, far faster than the tank's start-up): fout_lo_cmr_mhz,
*      duty_lo_cmr_pct, measured from 100 ns at cm 1.2 V
*   3. amp 1.6: the same pair, fout_hi_mhz, duty_hi_pct, fout_hi_cmr_mhz, duty_hi_cmr_pct
*   (the squarer is AC-coupled: a constant cm changes nothing once the op has charged the
*   coupling capacitors; the ramp shows that a moving cm does not upset slicer or divider)
*   4. amp 0.9, cm 0.9 with uic (every node starts at 0 V: a power-up state, and the state a
*      failed operating point leaves): fout_uic_mhz
* A figure is printed only when every measure it is built on succeeded (each is preset to -1
* and checked); otherwise the run says why and prints no figure for it.
.include ../spice/squarer.spice
.include ../spice/div32.spice

.param amp = 0.9
.param cm = 0.9
.param dcm = 0
.param fck = 800e6

Vdd vdd18 0 {vdd18}
Vmsq vdd18 vdd_sq 0
Vmdiv vdd18 vdd_div 0
* tank common mode: cm, ramping by dcm from 20 to 70 ns (runs 2b, 3b)
Vcm tcm 0 pwl(0 {cm} 20n {cm} 70n {cm+dcm})
Vtp tankp tcm sin(0 {amp/2} {fck} 0 0 0)
Vtn tankn tcm sin(0 {-amp/2} {fck} 0 0 0)
Xsq vdd_sq 0 tankp tankn ck800 squarer
Xdiv vdd_div 0 ck800 clk25 div32
Cload clk25 0 100f

.options method=trap
.control
set num_threads=1
save v(ck800) v(clk25) v(tankp) i(vmsq) i(vmdiv) i(vtp)
* thresholds: 0.9 V (half of vdd18 = 1.8 V at every corner), 10 % 0.18 V, 90 % 1.62 V
* ---------- run 1: nominal drive, from the operating point ----------
tran 1p 300n 0 3p
* measures start at 100 ns: the AC-coupled slicers start biased (op) and the divider's
* ripple chain has had 80 ck800 periods to settle
let t1 = -1
let t5 = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
let ok1 = (t1 gt 0) and (t5 gt t1)
if ok1
  let fout_mhz = 4/(t5 - t1)/1e6
  print fout_mhz
  let isq = -1
  let idv = -1
  meas tran isq avg i(vmsq) from=$&t1 to=$&t5
  meas tran idv avg i(vmdiv) from=$&t1 to=$&t5
  let idd_sq_ua = isq*1e6
  let idd_div_ua = idv*1e6
  let idd_ua = (isq + idv)*1e6
  print idd_ua idd_sq_ua idd_div_ua
  * clk25 edges, 10-90 %, of the first output period measured
  let tr10 = -1
  let tr90 = -1
  let tf90 = -1
  let tf10 = -1
  let tb = t1 - 2e-9
  meas tran tr10 when v(clk25)=0.18 rise=1 td=$&tb
  meas tran tr90 when v(clk25)=1.62 rise=1 td=$&tb
  meas tran tf90 when v(clk25)=1.62 fall=1 td=$&t1
  meas tran tf10 when v(clk25)=0.18 fall=1 td=$&t1
  if (tr10 gt 0) and (tr90 gt tr10) and (tf90 gt 0) and (tf10 gt tf90)
    let rise_ps = (tr90 - tr10)*1e12
    let fall_ps = (tf10 - tf90)*1e12
    print rise_ps fall_ps
  else
    echo "clock: ERROR clk25 edge measures failed: no rise_ps/fall_ps"
  end
  * ck800 duty cycle: high time of the 1st and the 65th period after t1 over the mean period
  let ca = -1
  let cb = -1
  let cf = -1
  let cg = -1
  meas tran ca when v(ck800)=0.9 rise=1 td=$&t1
  meas tran cb when v(ck800)=0.9 rise=65 td=$&t1
  meas tran cf when v(ck800)=0.9 fall=1 td=$&ca
  meas tran cg when v(ck800)=0.9 fall=65 td=$&ca
  if (ca gt 0) and (cb gt ca) and (cf gt ca) and (cg gt cf)
    let duty_pct = 100*0.5*((cf - ca) + (cg - cb))/((cb - ca)/64)
    print duty_pct
  else
    echo "clock: ERROR ck800 duty measures failed: no duty_pct"
  end
  * first-order tank-node load: drive current at 800 MHz over dV/dt, as a capacitance
  let itp = -1
  meas tran itp rms i(vtp) from=$&t1 to=$&t5
  if itp gt 0
    let tank_load_ff = itp/(sqrt(0.5)*(0.9/2)*2*pi*800e6)*1e15
    print tank_load_ff
  end
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns at amp 0.9 V: no nominal figures"
end
* ---------- run 2a: amp 0.5 V, cm 0.6 V ----------
alterparam amp=0.5
alterparam cm=0.6
reset
tran 1p 300n 0 3p
let t1 = -1
let t5 = -1
let ca = -1
let cb = -1
let cf = -1
let cg = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
meas tran ca when v(ck800)=0.9 rise=1 td=100n
meas tran cb when v(ck800)=0.9 rise=65 td=100n
meas tran cf when v(ck800)=0.9 fall=1 td=$&ca
meas tran cg when v(ck800)=0.9 fall=65 td=$&ca
if (t1 gt 0) and (t5 gt t1)
  let fout_lo_mhz = 4/(t5 - t1)/1e6
  print fout_lo_mhz
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns at amp 0.5 V, cm 0.6 V: no fout_lo_mhz"
end
if (ca gt 0) and (cb gt ca) and (cf gt ca) and (cg gt cf)
  let duty_lo_pct = 100*0.5*((cf - ca) + (cg - cb))/((cb - ca)/64)
  print duty_lo_pct
else
  echo "clock: ERROR ck800 duty measures failed at amp 0.5 V, cm 0.6 V: no duty_lo_pct"
end
* ---------- run 2b: amp 0.5 V, cm ramping 0.6 -> 1.2 V ----------
alterparam amp=0.5
alterparam cm=0.6
alterparam dcm=0.6
reset
tran 1p 300n 0 3p
let t1 = -1
let t5 = -1
let ca = -1
let cb = -1
let cf = -1
let cg = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
meas tran ca when v(ck800)=0.9 rise=1 td=100n
meas tran cb when v(ck800)=0.9 rise=65 td=100n
meas tran cf when v(ck800)=0.9 fall=1 td=$&ca
meas tran cg when v(ck800)=0.9 fall=65 td=$&ca
if (t1 gt 0) and (t5 gt t1)
  let fout_lo_cmr_mhz = 4/(t5 - t1)/1e6
  print fout_lo_cmr_mhz
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns at amp 0.5 V, cm ramped to 1.2 V: no fout_lo_cmr_mhz"
end
if (ca gt 0) and (cb gt ca) and (cf gt ca) and (cg gt cf)
  let duty_lo_cmr_pct = 100*0.5*((cf - ca) + (cg - cb))/((cb - ca)/64)
  print duty_lo_cmr_pct
else
  echo "clock: ERROR ck800 duty measures failed at amp 0.5 V, cm ramped to 1.2 V: no duty_lo_cmr_pct"
end
* ---------- run 3a: amp 1.6 V, cm 0.6 V ----------
alterparam amp=1.6
alterparam cm=0.6
alterparam dcm=0
reset
tran 1p 300n 0 3p
let t1 = -1
let t5 = -1
let ca = -1
let cb = -1
let cf = -1
let cg = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
meas tran ca when v(ck800)=0.9 rise=1 td=100n
meas tran cb when v(ck800)=0.9 rise=65 td=100n
meas tran cf when v(ck800)=0.9 fall=1 td=$&ca
meas tran cg when v(ck800)=0.9 fall=65 td=$&ca
if (t1 gt 0) and (t5 gt t1)
  let fout_hi_mhz = 4/(t5 - t1)/1e6
  print fout_hi_mhz
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns at amp 1.6 V, cm 0.6 V: no fout_hi_mhz"
end
if (ca gt 0) and (cb gt ca) and (cf gt ca) and (cg gt cf)
  let duty_hi_pct = 100*0.5*((cf - ca) + (cg - cb))/((cb - ca)/64)
  print duty_hi_pct
else
  echo "clock: ERROR ck800 duty measures failed at amp 1.6 V, cm 0.6 V: no duty_hi_pct"
end
* ---------- run 3b: amp 1.6 V, cm ramping 0.6 -> 1.2 V ----------
alterparam amp=1.6
alterparam cm=0.6
alterparam dcm=0.6
reset
tran 1p 300n 0 3p
let t1 = -1
let t5 = -1
let ca = -1
let cb = -1
let cf = -1
let cg = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
meas tran ca when v(ck800)=0.9 rise=1 td=100n
meas tran cb when v(ck800)=0.9 rise=65 td=100n
meas tran cf when v(ck800)=0.9 fall=1 td=$&ca
meas tran cg when v(ck800)=0.9 fall=65 td=$&ca
if (t1 gt 0) and (t5 gt t1)
  let fout_hi_cmr_mhz = 4/(t5 - t1)/1e6
  print fout_hi_cmr_mhz
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns at amp 1.6 V, cm ramped to 1.2 V: no fout_hi_cmr_mhz"
end
if (ca gt 0) and (cb gt ca) and (cf gt ca) and (cg gt cf)
  let duty_hi_cmr_pct = 100*0.5*((cf - ca) + (cg - cb))/((cb - ca)/64)
  print duty_hi_cmr_pct
else
  echo "clock: ERROR ck800 duty measures failed at amp 1.6 V, cm ramped to 1.2 V: no duty_hi_cmr_pct"
end
* ---------- run 4: amp 0.9 V, cm 0.9 V, uic: every capacitor starts at 0 V ----------
alterparam amp=0.9
alterparam cm=0.9
alterparam dcm=0
reset
tran 1p 300n 0 3p uic
let t1 = -1
let t5 = -1
meas tran t1 when v(clk25)=0.9 rise=1 td=100n
meas tran t5 when v(clk25)=0.9 rise=5 td=100n
if (t1 gt 0) and (t5 gt t1)
  let fout_uic_mhz = 4/(t5 - t1)/1e6
  print fout_uic_mhz
else
  echo "clock: ERROR fewer than 5 clk25 edges after 100 ns from the uic start: no fout_uic_mhz"
end
.endc
.end
