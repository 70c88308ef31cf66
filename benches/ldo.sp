* TEXLO ldo bench: loop gain at 0.1x, 1x and 1.3x of the 2.3 mA running load, DC regulation, Iq
* The loop is broken inside the ldo at its feedback wire (its loop probe vlb/ilb) and measured by
* Middlebrook's double injection in one AC run on two equal copies: xa with the series voltage
* injected, Tv = -v(fbs)/v(fb); xb with the current injected, Ti = i_y/i_x (i_y through vlb to
* the divider, i_x into the OTA input); T = (Tv*Ti - 1)/(Tv + Ti + 2). VDD33 is the corner's
* {vdd}, VREF {vref}; each load is an ideal current sink (no help from a load resistance).
* A third copy, xc, meets the specification's power-up: VDD33 ramps 0 -> {vdd} in 1 us and VREF
* rises with it to 1.2 V; with 1x and 0.1x resistive loads it prints ramp_peak_v, the highest
* VDD18 (review R1: <= 1.95 V), and ramp_t175_us, when VDD18 first reaches 1.75 V.
.include ../spice/ldo.spice
.param kload=1

vdd33 vdd33 0 {vdd}
vref vref 0 {vref}
xa vdd33 0 vref va ldo vac=1 iac=0
xb vdd33 0 vref vb ldo vac=0 iac=1
xc vdd33r 0 vrefr vc ldo
vdd33r vdd33r 0 pwl(0 0 1u {vdd})
vrefr vrefr 0 pwl(0 0 {1u*vref/vdd} {vref})
.param rlr=783
rlc vc 0 {rlr}
ila va 0 {kload*2.3m}
ilb vb 0 {kload*2.3m}

.control
set noaskquit
let pmv = vector(3)
let ugv = vector(3)
let vdc = vector(3)
let n = 0
let vlo = 0
let vhi = 0
foreach k 0.1 1 1.3
  alterparam kload = $k
  reset
  op
  let const.vdc[const.n] = v(va)
  ac dec 50 10 1g
  let tv = -v(xa.fbs)/v(xa.fb)
  let iy = v.xb.vlb#branch
  let ti = iy/(1 - iy)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)
  let fu = -1
  let phu = 0
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  if fu <= 0
    echo "ldo: ERROR no unity-gain crossing at load $k"
    quit 1
  end
  let const.pmv[const.n] = 180 + phu
  let const.ugv[const.n] = fu
  let const.n = const.n + 1
end
setplot const
let pm_l = pmv[0]
let pm_1 = pmv[1]
let pm_h = pmv[2]
let ugf = ugv[1]/1e6
let vd1 = vdc[1]
let dload = (vdc[0] - vdc[2])*1e3
echo "pm_deg = $&pm_1"
echo "pm_light_deg = $&pm_l"
echo "pm_heavy_deg = $&pm_h"
echo "ugf_mhz = $&ugf"
echo "vdd18_v = $&vd1"
echo "load_mv = $&dload"
* --- quiescent current and line regulation at 1x (one copy's share of VDD33) -----------------
alterparam kload = 1
reset
op
let iq = (-i(vdd33)/2 - 2.3e-3)*1e6
echo "iq_ua = $&iq"
alter vdd33 dc = 2.7
op
let const.vlo = v(va)
alter vdd33 dc = 3.6
op
let const.vhi = v(va)
let dline = (const.vhi - const.vlo)*1e3
echo "line_mv = $&dline"
* --- power-up ramp at 1x and 0.1x resistive load --------------------------------------------
setplot const
let pkv = vector(2)
let t175 = vector(2)
let n = 0
foreach r 783 7830
  alterparam rlr = $r
  reset
  save vc
  tran 2n 3u
  meas tran pkr max v(vc)
  meas tran tr when v(vc)=1.75 rise=1
  let const.pkv[const.n] = pkr
  let const.t175[const.n] = tr
  destroy
  let const.n = const.n + 1
end
setplot const
let pk = vecmax(pkv)
let t175us = vecmax(t175)*1e6
echo "ramp_peak_v = $&pk"
echo "ramp_t175_us = $&t175us"
.endc
.end
