TEXLO lco bench: the oscillator (core + tank + coil) with its real bias on an ideal 1.8 V rail
* Design bench of the level lco (spice/lco.spice). Ideal rail {vdd18}; the bias block
* (spice/bias.spice) sources ib_core into the core's reference (review C4: the swing is judged
* with the real bias, whose ib_core rises +0.45 %/K), ib_vctrl into a diode standing for vctrl's
* input; vctrl = vg = va = 0.9 V (ideal); frequency code fcode as bit*V(vdd18) E-sources.
* Runs the codes 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 (alterparam + reset),
* code 512 at vctrl = 0.85 and 0.95 V, then code 512 at -40, 27 and 105 C (option temp).
* Each point: tran with maxstep 3 ps (trap), the tank started at amplitude, only the measured
* nodes saved; the frequency is the second of two successive 32-period windows of
* v(tankp)-v(tankn) after td, accepted when the two agree within 20 ppm (architecture, Run
* time); a failed measure stops the run (no stale figure).
* Start at amplitude without uic: the op is solved with the tank nodes held at CM +- A/(2Q),
* which puts the inductor's peak current A/(w*L) through the coil resistance (a zero crossing of
* a sine of amplitude A). Holding the nodes at +-A/2 instead would force A/R = 0.2 A
* through the coil and stall the transient.
* Prints fmax_mhz (code 0), fmin_mhz (1023), step_min_ppm, step_max_ppm (step k =
* (f(k) - f(k+1))/f(k), the seven pairs), unit_lsb (coarse unit over fine LSB from 1/f^2 at
* codes 0, 31, 32), f_mid_mhz (512), amp_v (differential peak at 512), cm_v, itail_ma (mean
* rail current of the lco at 512: the tail; the bias is fed through its own meter),
* headroom_mv (the LEAST over the second window of Vds - Vdsat of the tail MT and of its
* cascode MCT, at code 512 and at each of the three temperatures: review C4, the time average
* hid the part of each cycle in triode), kvco_ppm_mv (512, vctrl 0.9 -+ 0.05 V), q_array (the
* array's Q at full swing, from the code-1023 oscillation itself: the tank's differential
* current i (lco's meters) against v = v(tankp)-v(tankn) and its quadrature vq = (dv/dt)/w over
* the second window: Q = mean(i*vq)/mean(i*v)), and the swing over temperature at code 512:
* amp_m40_v, amp_27_v, amp_105_v, amp_spread_pct (half the range over the mean, in %), with
* headroom_m40_mv, headroom_27_mv, headroom_105_mv and itail_m40_ma, itail_105_ma.
* The headroom reads the tail devices' vdsat by their schematic names (signoff --schematic once
* the core is drawn). Also prints step_<k>_ppm for each of the seven pairs.
* Run time: 19 transients of 205 ns at 3 ps (was 16 of 240 ns), about 65 s a point at tt: the
* windows need td = 100 ns (the cascode gate settles through the bias line's 10 kohm and the
* 1 pF decoupling; at td = 70 ns the windows differed by 55 ppm at tt, -40 C) and 64 periods
* at the lowest frequency (code 1023, ss: ~673 MHz, 95 ns).
.include ../spice/core.spice
.include ../spice/tank.spice
.include ../spice/coil.spice
.include ../spice/lco.spice
.include ../spice/bias.spice
.param fcode = 512
.param vct = 0.9
Vdd vdd18 0 {vdd18}
* the bias block on its own meter, so i(vdd) is the lco's current alone
Vdb vdd18 vddb 0
Xbias vddb 0 ib_core ibv bias
xdv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
let fm_td = 100n
* points 0-15 at the corner's temperature; 16-18: code 512 at -40, 27, 105 C
compose clist values 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 512 512 512 512 512
compose vlist values 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.85 0.95 0.9 0.9 0.9
compose tlist values -40 27 105
let fl = vector(19)
* code-512 and code-1023 figures: amp, cm, itail, tail and cascode headroom, q_array
let res = vector(6)
* per temperature (points 16-18): amplitude, least headroom, tail current
let tamp = vector(3)
let thr = vector(3)
let titl = vector(3)
let i = 0
while i < 19
  let code = clist[i]
  let vc = vlist[i]
  alterparam fcode = $&code
  alterparam vct = $&vc
  reset
  if i > 15
    let tk = tlist[i - 16]
    option temp = $&tk
  end
  save tankp tankn ib_core xlco.xcore.ntx xlco.xcore.ns i(vdd) i(v.xlco.vmtp) i(v.xlco.vmtn) @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xlco.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
  tran 3p 205n 95n 3p
  let fm_vd = v(tankp)-v(tankn)
  let fm_a = -1
  let fm_b = -1
  let fm_c = -1
  meas tran fm_a when fm_vd=0 rise=1 td=$&fm_td
  meas tran fm_b when fm_vd=0 rise=33 td=$&fm_td
  meas tran fm_c when fm_vd=0 rise=65 td=$&fm_td
  if fm_a < 0 or fm_b <= fm_a or fm_c <= fm_b
    echo "lco: ERROR code $&code vctrl $&vc: fewer than 64 periods after td: no oscillation or run short"
    quit 1
  end
  let fm_f1 = 32/(fm_b - fm_a)
  let fm_f = 32/(fm_c - fm_b)
  let fm_agree = abs(fm_f - fm_f1)/fm_f*1e6
  if fm_agree > 20
    echo "lco: ERROR code $&code vctrl $&vc: windows disagree by $&fm_agree ppm (limit 20): not settled"
    quit 1
  end
  let fl[i] = fm_f
  echo "lco: point $&i code $&code vctrl $&vc f_hz $&fm_f agree_ppm $&fm_agree"
  if i = 11 or i > 15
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
* least over the window, not the mean: the part of each cycle in triode counts
    meas tran hmt min dmt from=$&fm_b to=$&fm_c
    meas tran hmc min dmc from=$&fm_b to=$&fm_c
    if itl <= 0 or cmv <= 0 or pk <= 0
      echo "lco: ERROR code 512: a measure of amplitude, common mode or current failed"
      quit 1
    end
    if i = 11
      let res[0] = (pk - vl)/2
      let res[1] = cmv
      let res[2] = itl*1e3
      let res[3] = hmt*1e3
      let res[4] = hmc*1e3
    else
      let j = i - 16
      let tamp[j] = (pk - vl)/2
      let titl[j] = itl*1e3
      let thr[j] = hmt*1e3
      if hmc < hmt
        let thr[j] = hmc*1e3
      end
      let ta_v = tamp[j]
      let ti_ma = titl[j]
      echo "lco: temp $&tk C amp $&ta_v V headroom MT $&hmt MCT $&hmc V itail $&ti_ma mA"
    end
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
echo "lco: headroom of the tail MT $&hmt_mv mV, of its cascode MCT $&hmc_mv mV (Vds - Vdsat, least over a cycle)"
let amp_m40_v = tamp[0]
let amp_27_v = tamp[1]
let amp_105_v = tamp[2]
let amp_spread_pct = (vecmax(tamp) - vecmin(tamp))/2/mean(tamp)*100
let headroom_m40_mv = thr[0]
let headroom_27_mv = thr[1]
let headroom_105_mv = thr[2]
let itail_m40_ma = titl[0]
let itail_105_ma = titl[2]
if vecmin(thr) < headroom_mv
  let headroom_mv = vecmin(thr)
end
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
echo "amp_m40_v = $&amp_m40_v"
echo "amp_27_v = $&amp_27_v"
echo "amp_105_v = $&amp_105_v"
echo "amp_spread_pct = $&amp_spread_pct"
echo "headroom_m40_mv = $&headroom_m40_mv"
echo "headroom_27_mv = $&headroom_27_mv"
echo "headroom_105_mv = $&headroom_105_mv"
echo "itail_m40_ma = $&itail_m40_ma"
echo "itail_105_ma = $&itail_105_ma"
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
