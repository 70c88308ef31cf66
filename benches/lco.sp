TEXLO lco bench: the oscillator (core + tank + coil) on an ideal 1.8 V rail
* Design bench of the level lco (spice/lco.spice). Ideal rail {vdd18}, an ideal 20 uA sourced
* into ib_core, vctrl = vg = 0.9 V (ideal), frequency code fcode as bit*V(vdd18) E-sources.
* Runs the codes 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 (alterparam + reset),
* then code 512 at vctrl = 0.85 and 0.95 V. Each point: tran with maxstep 3 ps (trap), the
* tank started at amplitude, only the measured nodes saved; the frequency is the second of two
* successive 64-period windows of v(tankp)-v(tankn) after td, accepted when the two agree
* within 20 ppm (architecture, Run time); a failed measure stops the run (no stale figure).
* Start at amplitude without uic: the op is solved with the tank nodes held at CM +- A/(2Q),
* which puts the inductor's peak current A/(w*L) through the coil resistance (a zero crossing of
* a sine of amplitude A). Holding the nodes at +-A/2 instead would force A/R = 0.2 A
* through the coil and stall the transient.
* Prints fmax_mhz (code 0), fmin_mhz (1023), step_min_ppm, step_max_ppm (step k =
* (f(k) - f(k+1))/f(k), the seven pairs), unit_lsb (coarse unit over fine LSB from 1/f^2 at
* codes 0, 31, 32), f_mid_mhz (512), amp_v (differential peak at 512), cm_v, itail_ma (mean
* rail current at 512: the tail, the reference is fed apart), headroom_mv (least of the time-
* averaged Vds - Vdsat of the tail MT and its cascode MCT at 512), kvco_ppm_mv (512, vctrl
* 0.9 -+ 0.05 V) and q_array: the array's Q at full swing, from the code-1023 oscillation
* itself: the tank's differential current i (lco's meters) against v = v(tankp)-v(tankn) and
* its quadrature vq = (dv/dt)/w over the second window: Q = mean(i*vq)/mean(i*v) (reactive over
* active power of the tank subcircuit: pair, tail and coil excluded).
* The headroom reads the tail devices' vdsat by their schematic names (signoff --schematic once
* the core is drawn). Also prints step_<k>_ppm for each of the seven pairs.
* Run time: 16 transients of 240 ns at 3 ps, 77..89 s a point (signoff sim, one thread):
* about 21 min at tt, 22 at ss_cold, 24 at ff_hot.
.include ../spice/core.spice
.include ../spice/tank.spice
.include ../spice/coil.spice
.include ../spice/lco.spice
.param fcode = 512
.param vct = 0.9
Vdd vdd18 0 {vdd18}
Vib vib 0 {vdd18}
Iref vib ib_core 20u
Vvc vctrl 0 {vct}
Vvg vg 0 0.9
Vva va 0 0.9
Efc9 fc9 0 vdd18 0 {floor(fcode/512)-2*floor(fcode/1024)}
Efc8 fc8 0 vdd18 0 {floor(fcode/256)-2*floor(fcode/512)}
Efc7 fc7 0 vdd18 0 {floor(fcode/128)-2*floor(fcode/256)}
Efc6 fc6 0 vdd18 0 {floor(fcode/64)-2*floor(fcode/128)}
Efc5 fc5 0 vdd18 0 {floor(fcode/32)-2*floor(fcode/64)}
Efc4 fc4 0 vdd18 0 {floor(fcode/16)-2*floor(fcode/32)}
Efc3 fc3 0 vdd18 0 {floor(fcode/8)-2*floor(fcode/16)}
Efc2 fc2 0 vdd18 0 {floor(fcode/4)-2*floor(fcode/8)}
Efc1 fc1 0 vdd18 0 {floor(fcode/2)-2*floor(fcode/4)}
Efc0 fc0 0 vdd18 0 {floor(fcode/1)-2*floor(fcode/2)}
Xlco vdd18 0 ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
* start at amplitude: A ~ 1.0 V differential peak, Q 10 -> 0.1 V across the coil's resistance
.ic v(tankp)=1.2 v(tankn)=1.1
.control
option method=trap
let fm_td = 40n
compose clist values 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 512 512
compose vlist values 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.85 0.95
let fl = vector(16)
* code-512 and code-1023 figures: amp, cm, itail, tail and cascode headroom, q_array
let res = vector(6)
let i = 0
while i < 16
  let code = clist[i]
  let vc = vlist[i]
  alterparam fcode = $&code
  alterparam vct = $&vc
  reset
  save tankp tankn xlco.xcore.ntx xlco.xcore.ns i(vdd) i(v.xlco.vmtp) i(v.xlco.vmtn) @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xlco.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
  tran 3p 240n 30n 3p
  let fm_vd = v(tankp)-v(tankn)
  let fm_a = -1
  let fm_b = -1
  let fm_c = -1
  meas tran fm_a when fm_vd=0 rise=1 td=$&fm_td
  meas tran fm_b when fm_vd=0 rise=65 td=$&fm_td
  meas tran fm_c when fm_vd=0 rise=129 td=$&fm_td
  if fm_a < 0 or fm_b <= fm_a or fm_c <= fm_b
    echo "lco: ERROR code $&code vctrl $&vc: fewer than 128 periods after td: no oscillation or run short"
    quit 1
  end
  let fm_f1 = 64/(fm_b - fm_a)
  let fm_f = 64/(fm_c - fm_b)
  let fm_agree = abs(fm_f - fm_f1)/fm_f*1e6
  if fm_agree > 20
    echo "lco: ERROR code $&code vctrl $&vc: windows disagree by $&fm_agree ppm (limit 20): not settled"
    quit 1
  end
  let fl[i] = fm_f
  echo "lco: code $&code vctrl $&vc f_hz $&fm_f agree_ppm $&fm_agree"
  if i = 11
* code 512: amplitude, common mode, tail current and headroom over the second window
    let fm_vs = (v(tankp)+v(tankn))/2
    let pk = -1
    let vl = 1
    let cmv = -1
    let itl = -1
    let hmt = -1
    let hmc = -1
    meas tran pk max fm_vd from=$&fm_b to=$&fm_c
    meas tran vl min fm_vd from=$&fm_b to=$&fm_c
    meas tran cmv avg fm_vs from=$&fm_b to=$&fm_c
    let idd = -i(vdd)
    meas tran itl avg idd from=$&fm_b to=$&fm_c
    let dmt = v(xlco.xcore.ntx) - @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
    let dmc = v(xlco.xcore.ns) - v(xlco.xcore.ntx) - @m.xlco.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran hmt avg dmt from=$&fm_b to=$&fm_c
    meas tran hmc avg dmc from=$&fm_b to=$&fm_c
    if itl <= 0 or cmv <= 0 or pk <= 0
      echo "lco: ERROR code 512: a measure of amplitude, common mode or current failed"
      quit 1
    end
    let res[0] = (pk - vl)/2
    let res[1] = cmv
    let res[2] = itl*1e3
    let res[3] = hmt*1e3
    let res[4] = hmc*1e3
  end
  if i = 13
* code 1023: the array's Q at full swing (reactive over active power into the tank)
    let ia = (i(v.xlco.vmtp) - i(v.xlco.vmtn))/2
    let vq = deriv(fm_vd)/(2*pi*fm_f)
    let pa = ia*fm_vd
    let pr = ia*vq
    let pav = 0
    let prv = 0
    meas tran pav avg pa from=$&fm_b to=$&fm_c
    meas tran prv avg pr from=$&fm_b to=$&fm_c
    if pav <= 0 or prv <= 0
      echo "lco: ERROR code 1023: the array power measure failed"
      quit 1
    end
    let res[5] = prv/pav
  end
  destroy all
  let i = i + 1
end
* figures
let fmax_mhz = fl[0]/1e6
let fmin_mhz = fl[13]/1e6
let f_mid_mhz = fl[11]/1e6
let st = vector(7)
let st[0] = (fl[0] - fl[1])/fl[0]*1e6
let st[1] = (fl[2] - fl[3])/fl[2]*1e6
let st[2] = (fl[4] - fl[5])/fl[4]*1e6
let st[3] = (fl[6] - fl[7])/fl[6]*1e6
let st[4] = (fl[8] - fl[9])/fl[8]*1e6
let st[5] = (fl[10] - fl[11])/fl[10]*1e6
let st[6] = (fl[12] - fl[13])/fl[12]*1e6
let step_min_ppm = vecmin(st)
let step_max_ppm = vecmax(st)
* unit over LSB from C ~ 1/f^2 (codes 0, 1, 31, 32): (C32 - C0)/(C1 - C0)
let c0 = 1/(fl[0]*fl[0])
let c1 = 1/(fl[1]*fl[1])
let c32 = 1/(fl[3]*fl[3])
let unit_lsb = (c32 - c0)/(c1 - c0)
let kvco_ppm_mv = (fl[15] - fl[14])/fl[11]*1e6/100
let amp_v = res[0]
let cm_v = res[1]
let itail_ma = res[2]
let headroom_mv = res[3]
if res[4] < res[3]
  let headroom_mv = res[4]
end
let hmt_mv = res[3]
let hmc_mv = res[4]
let q_array = res[5]
echo "lco: headroom of the tail MT $&hmt_mv mV, of its cascode MCT $&hmc_mv mV (Vds - Vdsat, mean)"
echo "fmax_mhz = $&fmax_mhz"
echo "fmin_mhz = $&fmin_mhz"
echo "step_min_ppm = $&step_min_ppm"
echo "step_max_ppm = $&step_max_ppm"
echo "unit_lsb = $&unit_lsb"
echo "f_mid_mhz = $&f_mid_mhz"
echo "amp_v = $&amp_v"
echo "cm_v = $&cm_v"
echo "itail_ma = $&itail_ma"
echo "headroom_mv = $&headroom_mv"
echo "kvco_ppm_mv = $&kvco_ppm_mv"
echo "q_array = $&q_array"
let s0 = st[0]
let s1 = st[1]
let s2 = st[2]
let s3 = st[3]
let s4 = st[4]
let s5 = st[5]
let s6 = st[6]
echo "step_0_ppm = $&s0"
echo "step_31_ppm = $&s1"
echo "step_63_ppm = $&s2"
echo "step_127_ppm = $&s3"
echo "step_255_ppm = $&s4"
echo "step_511_ppm = $&s5"
echo "step_1022_ppm = $&s6"
.endc
.end
