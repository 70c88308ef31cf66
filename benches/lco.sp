TEXLO lco bench: the oscillator (core + tank + coil) with its real bias on an ideal 1.8 V rail
* Design bench of the level lco (spice/lco.spice). Ideal rail {vdd18}; the bias block
* (spice/bias.spice) sources ib_core into the core's reference (the swing is judged with the real
* bias, whose ib_core rises +0.46 %/K), ib_vctrl into a diode standing for vctrl's input;
* vctrl = va = 0.9 V and vg = 1.147 V (ideal: the vctrl block's outputs at 27 C, the varactor at
* vg - vctrl = +0.25 V); frequency code fcode as bit*V(vdd18) E-sources.
* Points: codes 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 (alterparam + reset) at the
* corner's temperature, code 512 at vctrl = 0.85 and 0.95 V, code 512 with ib_core raised 10 %
* (an extra 2 uA into the core's reference), then code 512 at -40, 0, 27, 55, 85 and 105 C
* (option temp): the accuracy row's temperatures.
* Each point as every frequency bench runs one (benches/osc800.inc): the operating point found
* directly (balanced, not oscillating), a 1 ns, 200 uA kick into tankp at 1 ns, a transient at
* maxstep 3.5 ps (trap) saved from 110 ns, as every frequency bench (README, How a frequency is
* measured), 94 ns beyond it (104 ns at codes 1022 and 1023, whose 64 periods
* at ss_cold need 96 ns); the start fm_td and step fm_h are set once at the top of the control
* block, to follow the other frequency benches. The frequency is the second of two successive
* 32-period windows of v(tankp)-v(tankn) from fm_td; a figure stands when the two agree
* within 20 ppm. A point whose windows differ by more is reported ("lco: NOT SETTLED",
* agree_max_ppm) and the run goes on, so the headroom, swing and margin figures still come
* out; a failed measure (no oscillation, run short) stops the run (no stale figure).
* Start-up margin (review C4): before each temperature point's transient, an AC analysis at the
* operating point drives 1 A differentially into the lco (admittance Y = Y_core + Y_tank) and
* into a copy of the core alone (Xcc, same reference current, tank nodes tied by Rd = 50 ohm:
* Re(Y_core) = Re(1/v) - 1/Rd). At the frequency where Y is real (the start-up frequency),
* margin = -Re(Y_core)/Re(Y_tank), Re(Y_tank) = Re(Y) - Re(Y_core): the small-signal negative
* conductance of the pairs against the loss of tank and coil. (A copy of the core, not of the
* tank: ~20 devices idle through every transient instead of the array's hundreds.)
* Prints fmax_mhz (code 0), fmin_mhz (1023), step_min_ppm, step_max_ppm (step k =
* (f(k) - f(k+1))/f(k), the seven pairs), unit_lsb (coarse unit over fine LSB from 1/f^2 at
* codes 0, 1, 32), f_mid_mhz (512), amp_v (differential peak at 512), cm_v, itail_ma (mean
* rail current of the lco at 512: the tail; the bias block is fed through its
* own meter), kvco_ppm_mv (512, vctrl 0.9 -+ 0.05 V), q_array (the array's Q at full swing, from
* the code-1023 oscillation: the tank's differential current i (lco's meters) against
* v = v(tankp)-v(tankn) and its quadrature vq = (dv/dt)/w over the second window:
* Q = mean(i*vq)/mean(i*v)), ilimit (d ln(amp)/d ln(itail) from the +10 % point: 1 when the
* swing is set by the tail current, 0 when the rail limits it), and at code 512 for each
* temperature T in m40 0 27 55 85 105: amp_<T>_v, headroom_<T>_mv (the LEAST over the second
* window of Vds - Vdsat of the tail MT, whose drain is the pairs' source ns: the core has no tail
* cascode; the part of a cycle in triode counts), itail_<T>_ma, margin_<T> (start-up),
* agree_<T>_ppm; then amp_spread_pct (half the range of the six amplitudes over their mean, in
* %), headroom_mv (the least of all; also as headroom_tail_mv), margin_min. Also step_<k>_ppm for each of the seven pairs.
* The headroom reads the tail devices' vdsat by their schematic names (signoff --schematic once
* the core is drawn).
.include ../spice/core.spice
.include ../spice/tank.spice
.include ../spice/coil.spice
.include ../spice/lco.spice
.include ../spice/bias.spice
.param fcode = 512
.param vct = 0.9
.param ixt = 0
Vdd vdd18 0 {vdd18}
* the bias block on its own meter, so -i(vdd) - i(vdb) - i(vdc2) is the lco's current alone
Vdb vdd18 vddb 0
Xbias vddb 0 ib_core_b ibv bias
Vmib ib_core_b ib_core 0
xdv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* +10 % into the core's reference for the current-limit point (0 elsewhere)
Ixt 0 ib_core dc {ixt}
Vvc vctrl 0 {vct}
Vvg vg 0 1.147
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
* start kick, as benches/osc800.inc: it stands in for the noise that starts a real oscillator
Ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 1n 1)
* start-up margin: 1 A AC differentially into the lco, and into a copy of the core alone, fed
* with the same reference current (F-source on the meter Vmib) from its own supply meter, its
* tank nodes tied by Rd (DC: balanced, as the coil ties them; AC: it cannot oscillate)
Iac tankn tankp dc 0 ac 1
Vdc2 vdd18 vddc2 0
Fib 0 ibc2 Vmib 1
Xcc vddc2 0 ibc2 cp2 cn2 core
Rd cp2 cn2 50
Iacc cn2 cp2 dc 0 ac 1
.control
set num_threads=1
option method=trap
* points 0-13: the codes; 14-15: vctrl 0.85, 0.95; 16: ib_core +10 %; 17-22: code 512 at the
* six temperatures
compose clist values 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023 512 512 512 512 512 512 512 512 512
compose vlist values 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.85 0.95 0.9 0.9 0.9 0.9 0.9 0.9 0.9
* window start and step in one place (every frequency bench: one method, one step, one start)
let fm_td = 110e-9
let fm_h = 3.5e-12
* transient length beyond the window start: 94 ns, 104 ns at codes 1022 and 1023
compose slist values 94 94 94 94 94 94 94 94 94 94 94 94 104 104 94 94 94 94 94 94 94 94 94
compose tlist values (-40) 0 27 55 85 105
let np = 23
let fl = vector(23)*0
let fa = vector(23)*0
* code-512 figures at the corner's temperature: amp, cm, itail
let res = vector(6)*0
let ilim = vector(2)*0
* per temperature (points 17-22): amplitude, headroom of MT, tail current, margin, agreement
let tamp = vector(6)*0
let thmt = vector(6)*0
let titl = vector(6)*0
let tmar = vector(6)*0
let tagr = vector(6)*0
let i = 0
while i < np
  let code = clist[i]
  let vc = vlist[i]
  let tsp = fm_td + slist[i]*1e-9
  alterparam fcode = $&code
  alterparam vct = $&vc
  if i = 16
    alterparam ixt = 2e-6
  else
    alterparam ixt = 0
  end
  reset
  if i > 16
    let j = i - 17
    let tk = tlist[j]
    option temp = $&tk
    ac lin 161 600meg 1000meg
    let yl = 1/(v(tankp)-v(tankn))
    let yc = 1/(v(cp2)-v(cn2))
    let iml = imag(yl)
    let rel = real(yl)
    let rec = real(yc) - 1/50
    let f0 = -1
    meas ac f0 when iml=0
    if f0 < 0
      echo "lco: ERROR temp $&tk: no resonance of the lco's admittance in 600-1000 MHz"
      quit 1
    end
    meas ac gl find rel at=f0
    meas ac gc find rec at=f0
    let tmar[j] = -gc/(gl - gc)
    destroy all
  end
  save tankp tankn xlco.xcore.ns i(vdd) i(vdb) i(vdc2) i(v.xlco.vmtp) i(v.xlco.vmtn) @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  tran $&fm_h $&tsp $&fm_td $&fm_h
  let fm_vd = v(tankp)-v(tankn)
  let fm_a = -1
  let fm_b = -1
  let fm_c = -1
  meas tran fm_a when fm_vd=0 rise=1 td=$&fm_td
  meas tran fm_b when fm_vd=0 rise=33 td=$&fm_td
  meas tran fm_c when fm_vd=0 rise=65 td=$&fm_td
  if fm_a < 0 or fm_b <= fm_a or fm_c <= fm_b
    echo "lco: ERROR point $&i code $&code vctrl $&vc: fewer than 64 periods after the window start: no oscillation or run short"
    quit 1
  end
  let fm_f1 = 32/(fm_b - fm_a)
  let fm_f = 32/(fm_c - fm_b)
  let fm_agree = abs(fm_f - fm_f1)/fm_f*1e6
  let fl[i] = fm_f
  echo "lco: point $&i code $&code vctrl $&vc f_hz $&fm_f agree_ppm $&fm_agree"
  if fm_agree > 20
    echo "lco: NOT SETTLED: point $&i code $&code vctrl $&vc: windows disagree by $&fm_agree ppm (limit 20)"
  end
  let fa[i] = fm_agree
  if i = 11 or i = 16 or i > 16
* code 512: amplitude, common mode, tail current and headroom over the second window
    let fm_vs = (v(tankp)+v(tankn))/2
    let pk = -1
    let vl = 1
    let cmv = -1
    let itl = -1
    let hmt = -1
    meas tran pk max fm_vd from=$&fm_b to=$&fm_c
    meas tran vl min fm_vd from=$&fm_b to=$&fm_c
    meas tran cmv avg fm_vs from=$&fm_b to=$&fm_c
    let idd = -i(vdd) - i(vdb) - i(vdc2)
    meas tran itl avg idd from=$&fm_b to=$&fm_c
    let dmt = v(xlco.xcore.ns) - @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
* least over the window, not the mean: the part of each cycle in triode counts
    meas tran hmt min dmt from=$&fm_b to=$&fm_c
    if itl <= 0 or cmv <= 0 or pk <= 0
      echo "lco: ERROR code 512: a measure of amplitude, common mode or current failed"
      quit 1
    end
    if i = 11
      let res[0] = (pk - vl)/2
      let res[1] = cmv
      let res[2] = itl*1e3
    end
    if i = 16
      let ilim[0] = (pk - vl)/2
      let ilim[1] = itl*1e3
    end
    if i > 16
      let tamp[j] = (pk - vl)/2
      let titl[j] = itl*1e3
      let thmt[j] = hmt*1e3
      let tagr[j] = fm_agree
      let ta_v = tamp[j]
      let ti_ma = titl[j]
      let tm = tmar[j]
      echo "lco: temp $&tk C amp $&ta_v V headroom MT $&hmt V itail $&ti_ma mA margin $&tm agree $&fm_agree ppm"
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
* unit over LSB from C ~ 1/f^2 (codes 0, 1, 32): (C32 - C0)/(C1 - C0)
let c0 = 1/(fl[0]*fl[0])
let c1 = 1/(fl[1]*fl[1])
let c32 = 1/(fl[3]*fl[3])
let unit_lsb = (c32 - c0)/(c1 - c0)
let kvco_ppm_mv = (fl[15] - fl[14])/fl[11]*1e6/100
let amp_v = res[0]
let cm_v = res[1]
let itail_ma = res[2]
let q_array = res[5]
let ilimit = ln(ilim[0]/res[0])/ln(ilim[1]/res[2])
let headroom_tail_mv = vecmin(thmt)
let headroom_mv = headroom_tail_mv
let amp_spread_pct = (vecmax(tamp) - vecmin(tamp))/2/mean(tamp)*100
let margin_min = vecmin(tmar)
let agree_max_ppm = vecmax(fa)
echo "fmax_mhz = $&fmax_mhz"
echo "fmin_mhz = $&fmin_mhz"
echo "step_min_ppm = $&step_min_ppm"
echo "step_max_ppm = $&step_max_ppm"
echo "unit_lsb = $&unit_lsb"
echo "f_mid_mhz = $&f_mid_mhz"
echo "amp_v = $&amp_v"
echo "cm_v = $&cm_v"
echo "itail_ma = $&itail_ma"
echo "kvco_ppm_mv = $&kvco_ppm_mv"
echo "q_array = $&q_array"
echo "ilimit = $&ilimit"
let a = tamp[0]
let h = thmt[0]
let it = titl[0]
let mg = tmar[0]
let ag = tagr[0]
echo "amp_m40_v = $&a"
echo "headroom_m40_mv = $&h"
echo "itail_m40_ma = $&it"
echo "margin_m40 = $&mg"
echo "agree_m40_ppm = $&ag"
let a = tamp[1]
let h = thmt[1]
let it = titl[1]
let mg = tmar[1]
let ag = tagr[1]
echo "amp_0_v = $&a"
echo "headroom_0_mv = $&h"
echo "itail_0_ma = $&it"
echo "margin_0 = $&mg"
echo "agree_0_ppm = $&ag"
let a = tamp[2]
let h = thmt[2]
let it = titl[2]
let mg = tmar[2]
let ag = tagr[2]
echo "amp_27_v = $&a"
echo "headroom_27_mv = $&h"
echo "itail_27_ma = $&it"
echo "margin_27 = $&mg"
echo "agree_27_ppm = $&ag"
let a = tamp[3]
let h = thmt[3]
let it = titl[3]
let mg = tmar[3]
let ag = tagr[3]
echo "amp_55_v = $&a"
echo "headroom_55_mv = $&h"
echo "itail_55_ma = $&it"
echo "margin_55 = $&mg"
echo "agree_55_ppm = $&ag"
let a = tamp[4]
let h = thmt[4]
let it = titl[4]
let mg = tmar[4]
let ag = tagr[4]
echo "amp_85_v = $&a"
echo "headroom_85_mv = $&h"
echo "itail_85_ma = $&it"
echo "margin_85 = $&mg"
echo "agree_85_ppm = $&ag"
let a = tamp[5]
let h = thmt[5]
let it = titl[5]
let mg = tmar[5]
let ag = tagr[5]
echo "amp_105_v = $&a"
echo "headroom_105_mv = $&h"
echo "itail_105_ma = $&it"
echo "margin_105 = $&mg"
echo "agree_105_ppm = $&ag"
echo "amp_spread_pct = $&amp_spread_pct"
echo "headroom_mv = $&headroom_mv"
echo "headroom_tail_mv = $&headroom_tail_mv"
echo "margin_min = $&margin_min"
echo "agree_max_ppm = $&agree_max_ppm"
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
