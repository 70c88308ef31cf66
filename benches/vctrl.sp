* TEXLO vctrl bench: bias + vctrl into their real load, all 32 slope codes at -40, 27 and 105 C,
* settling of vctrl, vg and va after a step, and each amplifier's loop phase margin.
* The rail of the code sweeps is made as in the macro: the ldo from VDD33 = the corner's {vdd} and VREF {vref}. The
* load is the tank itself (its tank nodes held at a DC level, frequency code 0 so that every
* coarse off-pull hangs on va): vg sees the two varactor gates through their resistors, vctrl the
* varactor wells, va the array's pulls and bridges. Slope-code bits are bit*V(vdd18) (B-sources
* on 0/1 V sources altered per code: no reset, so a mismatch sample keeps one draw throughout).
* Each code's temperature sweeps start at 27 C and step 13.4 K down to -40, 15.6 K up to 105 C
* (continuation: a jump of 145 K lets the ldo's Newton iterates run away; at half these steps,
* the sweeps of earlier runs, every figure came out the same at the three corners and in the 20
* samples at tt, to 0.0005 mV/K (one slope of one sample), in twice the time). Per code: slope = chord (vctrl(105) - vctrl(-40))/145 K; pivot = vctrl(27 C) - Vmid, Vmid =
* V(vdd18)/2. Prints steps_not_rising (k in 0..30 with slope(k+1) <= slope(k)), pivot_mv (largest
* |pivot|), pivot_lin_mv (largest departure of the pivot from its least-squares line in the code),
* slope_min_mvk, slope_max_mvk, step_max_mvk, vgw_mv (vg - vctrl at 27 C, code 16).
* Settling, at the corner's temperature, code 31: a 10 mV step (100 ps edges) of each output
* follower's loop-probe source (its input, seen from the output) in one transient, 200 ns apart:
* the time from the step until the output last leaves its final value +-0.1 mV (settle_*_ns);
* maxstep 100 ps (at 50 ps each settling time came out within 0.01 ns of it).
* vctrl's step is in its follower's loop (xov): the wells hang on the follower, and the
* transimpedance amplifier behind it (xoc with its string) sees only the follower's gate.
* Phase margin: each loop broken at its probe by Middlebrook's double injection (voltage, then
* current, two AC runs on the same operating point): T = (Tv*Ti - 1)/(Tv + Ti + 2); vctrl's
* transimpedance loop at codes 0 and 31 (pm_vctrl_tia_deg, the smaller) and its follower
* (pm_vctrl_fol_deg), pm_vctrl_deg the smaller of the two; vg's and va's at 31 (pm_*_deg).
.include ../spice/ldo.spice
.include ../spice/bias.spice
.include ../spice/vctrl.spice
.include ../spice/tank.spice

vdd33 vdd33 0 {vdd}
vref vref 0 {vref}
xldo vdd33 0 vref vdd18l ldo
* the ldo's rail for the code sweeps; for the AC and transient runs an ideal source at the rail's
* own DC value takes over (rdl, rdi swapped): the followers' loops and steps do not need the ldo's,
* and each AC run's fresh op through the ldo sent Newton iterates into the varactors (cosh)
rdl vdd18l vdd18 1e-3
vdi vdi 0 1.8
rdi vdi vdd18 1e12
xb vdd18 0 ibc ibv bias
xdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv vdd18 0 ibv sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
bs4 sc4 0 v=v(vdd18)*v(k4)
bs3 sc3 0 v=v(vdd18)*v(k3)
bs2 sc2 0 v=v(vdd18)*v(k2)
bs1 sc1 0 v=v(vdd18)*v(k1)
bs0 sc0 0 v=v(vdd18)*v(k0)
* the load: the tank at frequency code 0, tank nodes at 1.1 V (DC only through MIM). It carries no
* DC current, so no operating point sees it: it hangs on vctrl, vg and va through 10 nF (clc, clg,
* cla: open at DC, a short for every AC and transient run), and its DC level comes from fixed
* sources (rfc, rfg, rfa: 1 mOhm for the code sweeps, then 100 kOhm, once those sources hold the
* working point's vctrl, vg and va: 1 ms with the 10 nF, and the wells' and switches' junction
* leakage at 105 C moves the load's level by well under 1 mV). While the ldo's rail or the vctrl amplifiers find their
* operating point (gmin stepping), Newton iterates of hundreds of volts reach vctrl and vg, and a
* varactor on them overflows its cosh (review C6): with the load switched on by resistors, each
* AC run's op at ss_cold did so once vctrl had its follower.
vtp tankp 0 1.1
vtn tankn 0 1.1
* the tank's own rail (its fine-bit inverters' supply) is an ideal 1.8 V: the load, not the ldo's
* load, is what this bench needs from it
vdt vdt 0 1.8
xt vdt 0 tankp tankn lc lg la 0 0 0 0 0 0 0 0 0 0 tank
clc vctrl lc 10n
clg vg lg 10n
cla va la 10n
vfc lcf 0 0.9
vfg lgf 0 1.15
vfa laf 0 0.9
rfc lc lcf 1e-3
rfg lg lgf 1e-3
rfa la laf 1e-3
* a start for Newton near the working point (the varactors' cosh overflows past ~89 V),
.nodeset v(vdd18)=1.8 v(vctrl)=0.9 v(vg)=1.15 v(va)=0.9 v(lc)=0.9 v(lg)=1.15 v(la)=0.9
* and every node of the vctrl block at its tt, 27 C values (each op after the load moves onto the
* outputs starts from these: from zero, the two vctrl amplifiers' iterates ran away at ss_cold)
.nodeset v(xv.ai)=0.8993 v(xv.ca)=0.5048 v(xv.cb)=1.182 v(xv.gi)=1.143 v(xv.ng)=1.152 v(xv.nm)=0.9025
.nodeset v(xv.pct)=1.052 v(xv.pf)=0.5469 v(xv.s0)=0.8996 v(xv.s1)=0.8996 v(xv.s2)=0.8995 v(xv.s3)=0.8995
.nodeset v(xv.s4)=0.8994 v(xv.vci)=0.8999 v(xv.x)=0.8993 v(xv.xoa.d1)=0.5589 v(xv.xoa.t)=0.1387 v(xv.xoc.d1)=0.5577
.nodeset v(xv.xoc.t)=0.1388 v(xv.xog.d1)=0.5404 v(xv.xog.t)=0.3325 v(xv.xov.d1)=0.5434 v(xv.xov.t)=0.2296

.control
set noaskquit
set num_threads=1
let sl = vector(32)
let pv = vector(32)
let gw = vector(32)
let cx = vector(32)
let vlo = 0
let ix = 0
while ix < 32
  let b4 = floor(ix/16) - 2*floor(ix/32)
  let b3 = floor(ix/8) - 2*floor(ix/16)
  let b2 = floor(ix/4) - 2*floor(ix/8)
  let b1 = floor(ix/2) - 2*floor(ix/4)
  let b0 = ix - 2*floor(ix/2)
  alter vk4 dc = $&b4
  alter vk3 dc = $&b3
  alter vk2 dc = $&b2
  alter vk1 dc = $&b1
  alter vk0 dc = $&b0
  dc temp 27 -40 -13.4
  let const.pv[const.ix] = (v(vctrl)[0] - v(vdd18)[0]/2)*1e3
  let const.gw[const.ix] = (v(vg)[0] - v(vctrl)[0])*1e3
  let const.vlo = v(vctrl)[5]
  destroy
  dc temp 27 105 15.6
  let const.sl[const.ix] = (v(vctrl)[5] - const.vlo)/145*1e3
  destroy
  let const.cx[const.ix] = const.ix
  let ix = ix + 1
end
setplot const
let nr = 0
let smax = 0
let k = 0
while k < 31
  let d = sl[k+1] - sl[k]
  if d <= 0
    let nr = nr + 1
  end
  if d > smax
    let smax = d
  end
  let k = k + 1
end
let slmin = vecmin(sl)
let slmax = vecmax(sl)
let pmax = vecmax(abs(pv))
let cm = mean(cx)
let pm = mean(pv)
let lsl = mean((cx - cm)*(pv - pm))/mean((cx - cm)*(cx - cm))
let plin = vecmax(abs(pv - pm - lsl*(cx - cm)))
let vgw16 = gw[16]
let pv0 = pv[0]
let pv31 = pv[31]
echo "vctrl: pivot at code 0 $&pv0 mV, at code 31 $&pv31 mV, line slope $&lsl mV/code"
echo "steps_not_rising = $&nr"
echo "pivot_mv = $&pmax"
echo "pivot_lin_mv = $&plin"
echo "slope_min_mvk = $&slmin"
echo "slope_max_mvk = $&slmax"
echo "step_max_mvk = $&smax"
echo "vgw_mv = $&vgw16"

* --- the load on: the parking sources first take the working point's voltages, so that Newton
* --- starts where it ends ------------------------------------------------------------------------
op
let vpd = v(vdd18)
let vpc = v(vctrl)
let vpg = v(vg)
let vpa = v(va)
alter vfc dc = $&vpc
alter vfg dc = $&vpg
alter vfa dc = $&vpa
alter vdi dc = $&vpd
destroy
alter rdi = 1e-3
alter rdl = 1e12
alter rfc = 1e5
alter rfg = 1e5
alter rfa = 1e5

* --- phase margins ----------------------------------------------------------------------------
* vctrl's loop at code 31, then code 0; vg's and va's at code 0 (their loops see no code)
let pmv = vector(5)
alter @v.xv.vlbc[acmag] = 1
ac dec 40 1k 10g
let tvx = -v(xv.x)/v(xv.xi)
let tvre = real(tvx)
let tvim = imag(tvx)
set p1 = "$curplot"
setplot const
let tvr = {$p1}.tvre
let tvi = {$p1}.tvim
destroy {$p1}
alter @v.xv.vlbc[acmag] = 0
alter @i.xv.ilbc[acmag] = 1
ac dec 40 1k 10g
alter @i.xv.ilbc[acmag] = 0
let iy = i(v.xv.vlbc)
let ti = iy/(1 - iy)
let tvx = const.tvr + j(const.tvi)
let tl = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
if fu <= 0
  echo "vctrl: ERROR loop c: no unity-gain crossing"
  quit 1
end
let const.pmv[0] = 180 + phu
let fum = fu/1e6
echo "vctrl: loop c unity gain at $&fum MHz"
destroy
alter vk4 dc = 0
alter vk3 dc = 0
alter vk2 dc = 0
alter vk1 dc = 0
alter vk0 dc = 0
alter @v.xv.vlbc[acmag] = 1
ac dec 40 1k 10g
let tvx = -v(xv.x)/v(xv.xi)
let tvre = real(tvx)
let tvim = imag(tvx)
set p1 = "$curplot"
setplot const
let tvr = {$p1}.tvre
let tvi = {$p1}.tvim
destroy {$p1}
alter @v.xv.vlbc[acmag] = 0
alter @i.xv.ilbc[acmag] = 1
ac dec 40 1k 10g
alter @i.xv.ilbc[acmag] = 0
let iy = i(v.xv.vlbc)
let ti = iy/(1 - iy)
let tvx = const.tvr + j(const.tvi)
let tl = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
if fu <= 0
  echo "vctrl: ERROR loop c: no unity-gain crossing"
  quit 1
end
let const.pmv[1] = 180 + phu
let fum = fu/1e6
echo "vctrl: loop c unity gain at $&fum MHz"
destroy
alter @v.xv.vlbv[acmag] = 1
ac dec 40 1k 10g
let tvx = -v(vctrl)/v(xv.vi)
let tvre = real(tvx)
let tvim = imag(tvx)
set p1 = "$curplot"
setplot const
let tvr = {$p1}.tvre
let tvi = {$p1}.tvim
destroy {$p1}
alter @v.xv.vlbv[acmag] = 0
alter @i.xv.ilbv[acmag] = 1
ac dec 40 1k 10g
alter @i.xv.ilbv[acmag] = 0
let iy = i(v.xv.vlbv)
let ti = iy/(1 - iy)
let tvx = const.tvr + j(const.tvi)
let tl = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
if fu <= 0
  echo "vctrl: ERROR loop v: no unity-gain crossing"
  quit 1
end
let const.pmv[4] = 180 + phu
let fum = fu/1e6
echo "vctrl: loop v unity gain at $&fum MHz"
destroy
alter @v.xv.vlbg[acmag] = 1
ac dec 40 1k 10g
let tvx = -v(vg)/v(xv.gi)
let tvre = real(tvx)
let tvim = imag(tvx)
set p1 = "$curplot"
setplot const
let tvr = {$p1}.tvre
let tvi = {$p1}.tvim
destroy {$p1}
alter @v.xv.vlbg[acmag] = 0
alter @i.xv.ilbg[acmag] = 1
ac dec 40 1k 10g
alter @i.xv.ilbg[acmag] = 0
let iy = i(v.xv.vlbg)
let ti = iy/(1 - iy)
let tvx = const.tvr + j(const.tvi)
let tl = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
if fu <= 0
  echo "vctrl: ERROR loop g: no unity-gain crossing"
  quit 1
end
let const.pmv[2] = 180 + phu
let fum = fu/1e6
echo "vctrl: loop g unity gain at $&fum MHz"
destroy
alter @v.xv.vlba[acmag] = 1
ac dec 40 1k 10g
let tvx = -v(va)/v(xv.ai)
let tvre = real(tvx)
let tvim = imag(tvx)
set p1 = "$curplot"
setplot const
let tvr = {$p1}.tvre
let tvi = {$p1}.tvim
destroy {$p1}
alter @v.xv.vlba[acmag] = 0
alter @i.xv.ilba[acmag] = 1
ac dec 40 1k 10g
alter @i.xv.ilba[acmag] = 0
let iy = i(v.xv.vlba)
let ti = iy/(1 - iy)
let tvx = const.tvr + j(const.tvi)
let tl = (tvx*ti - 1)/(tvx + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
if fu <= 0
  echo "vctrl: ERROR loop a: no unity-gain crossing"
  quit 1
end
let const.pmv[3] = 180 + phu
let fum = fu/1e6
echo "vctrl: loop a unity gain at $&fum MHz"
destroy
setplot const
let pm_t = pmv[0]
if pmv[1] < pm_t
  let pm_t = pmv[1]
end
let pm_f = pmv[4]
let pm_c = pm_t
if pm_f < pm_c
  let pm_c = pm_f
end
echo "pm_vctrl_tia_deg = $&pm_t"
echo "pm_vctrl_fol_deg = $&pm_f"
let pm_g = pmv[2]
let pm_a = pmv[3]
echo "pm_vctrl_deg = $&pm_c"
echo "pm_vg_deg = $&pm_g"
echo "pm_va_deg = $&pm_a"
* --- settling: code 31, 10 mV steps at 5, 205 and 405 ns ----------------------------------------
alter vk4 dc = 1
alter vk3 dc = 1
alter vk2 dc = 1
alter vk1 dc = 1
alter vk0 dc = 1
alter @v.xv.vlbv[pulse] = [ 0 10m 5n 100p 100p 1 2 ]
alter @v.xv.vlbg[pulse] = [ 0 10m 205n 100p 100p 1 2 ]
alter @v.xv.vlba[pulse] = [ 0 10m 405n 100p 100p 1 2 ]
save vctrl vg va
tran 100p 600n 0 100p
let ts = vector(3)
let n = 0
foreach nd vctrl vg va
  let t0 = 5e-9 + 200e-9*n
  let t1 = t0 + 195e-9
  let vf = 0
  let tl = -1
  meas tran vf find v($nd) at=$&t1
  let er = abs(v($nd) - vf)
  meas tran tl when er=1e-4 cross=last from=$&t0 to=$&t1
  let ts[n] = (tl - t0)*1e9
  let n = n + 1
end
let st_c = ts[0]
let st_g = ts[1]
let st_a = ts[2]
echo "settle_vctrl_ns = $&st_c"
echo "settle_vg_ns = $&st_g"
echo "settle_va_ns = $&st_a"

.endc
.end
