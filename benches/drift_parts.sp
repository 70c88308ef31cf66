TEXLO drift parts bench: the oscillator's native drift apportioned, one temperature a deck
* Review D2. One deck a temperature: signoff's point (.temp; -40, 0, 27, 85 and 105 C give the
* five points of the table). vctrl, vg and va are held by ideal sources at the values that the
* vctrl block gives at 27 C at this corner: a reference bias + vctrl pair (mid slope code; it
* drives nothing) is solved at 27 C first (option temp=27), then the circuit goes back to the
* run's own temperature ($temp as the deck was read) before anything is measured. ngspice-45
* re-evaluates the kit's expressions of temper (the varactor's series resistance) on option
* temp, and a deck read at -40 C gives the same waveforms bit for bit as one read at 27 C and
* set to -40 C; the point's own deck is kept all the same, so nothing rests on that.
*
* Two oscillators side by side on the ideal rail {vdd18}, at the die's frequency code:
*  (a) as built: the level lco (core, tank, coil) with its real bias block, and the squarer on
*      the tank nodes with the divider's input load, as benches/osc800.inc has them;
*  (b) the same tank, coil and squarer with the core replaced by an ideal limiting
*      transconductor of no capacitance: i = Imax*tanh(v/V0) from tbn into tbp, Imax the
*      supply current of (a)'s lco at its operating point at this temperature (the tail: the
*      current a complementary core switches across the tank), V0 =
*      Imax/G, G the core's own small-signal negative conductance at the same operating point
*      (so (b) starts and limits as (a)'s core does, and tracks the tail's temperature shaping).
*      The tank's common mode is held by an ideal source at (a)'s operating-point common mode
*      through 1 Mohm a node (0.03 % of the tank's loss). (b) has no core, so neither the core's
*      schematic wire load (ideal capacitors, no temperature term).
*  So (a) - (b) is the pairs' share (their capacitance swept across threshold, the tank common
*  mode they set, their softer limiting); (b) carries the rest of the tank.
* Each is read as every frequency bench reads the tank (freq.py): kicked at 1 ns by 200 uA,
* 163 ns at the maxstep of benches/tstep.inc (trapezoidal), two 16-period windows from 120 ns,
* corrected for the step.
*
* The parts of (b), by AC at the operating point (small signal), each against itself at 27 C
* (same held biases, option temp=27): 1 A AC between (b)'s tank nodes; 0 V meters carry the
* current into (b)'s tank cell (array + varactor branches + fixed MIM), its coil and its
* squarer; a separate varactor branch (tank_var, on the held vctrl and vg) under 1 V AC gives
* the branch alone. The kit's MIM and the varactor's C carry no temperature term, so the tank
* cell's change is the array's (switches, junctions, pulls, fine bits) plus the branch's loss
* (its gate resistor and the varactor's series R); the array is the tank cell less two
* branches. freq.py converts each part's susceptance change dB (at (b)'s measured frequency)
* into a frequency share -dB/S, S = w*dB/dw of (b)'s whole passive tank. The AC also gives
* the core's admittance in (a): (1 A AC into (a)'s tank nodes) less its tank cell (lco's
* meters), coil and squarer (those of (b): same cells, same biases).
*
* Writes tank_a.txt, tank_b.txt (the two tanks from 120 ns), ac_ref.txt (27 C) and
* ac_run.txt (this temperature): frequency, then real and imaginary parts of the differential
* admittances of (b)'s tank cell, coil, squarer, of one branch, and of (a)'s core. Prints the
* held vctrl, vg and va, (a)'s operating-point tail current, the core's G and the limiter's
* V0; freq.py drift_parts prints the frequencies, swings and the parts' shares, and
* freq.py drift_table combines the five points of each corner (chord, bow, curvature).
.include $ROOT/trim/codes.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tank.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/squarer.spice
.include $ROOT/spice/lco.spice
.param fc = {fcode}
.param sc = 16
Vdd18 vdd18 0 {vdd18}
* held control voltages (set to the reference pair's 27 C values before any measurement)
Vvc vctrl 0 0.9
Vvg vg 0 1.15
Vva va 0 0.9
* --- (a) as built: bias, lco and squarer as in benches/osc800.inc; the bias block's ib_vctrl
* --- into a diode standing for the vctrl block's input (as benches/drift.sp)
Xbias vdd18 0 ib_core ib_vctrl bias
Xdv ib_vctrl ib_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmlco vdd18 vdd18_lco 0
Xlco vdd18_lco 0 ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
Xsq vdd18 0 tankp tankn ck800 squarer
Cdivin ck800 0 10.5f
Ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 1n 1)
Iaca tankn tankp dc 0 ac 1
* --- (b) the core replaced by the limiter; meters on its tank cell, coil and squarer
Vmtbp tbp btp 0
Vmtbn tbn btn 0
Xtankb vdd18 0 btp btn vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tank
Vmcb tbp bcp 0
Xcoilb bcp tbn coil
Vmsbp tbp bsp 0
Vmsbn tbn bsn 0
Xsqb vdd18 0 bsp bsn ck800b squarer
Cdivb ck800b 0 10.5f
* limiter: Imax on node nim, V0 on node nv0 (altered before the transient; Imax 0 for the AC),
* scaled by 1 + x, x from the swing loop below (clamped to 0.5..2 of Imax while it starts)
Vim nim 0 0
Vv0 nv0 0 1
Bgm tbn tbp I = v(nim)*min(max(1 + v(nx), 0.5), 2)*tanh(v(tbp,tbn)/v(nv0))
* swing loop: (b)'s swing held equal to (a)'s. Each tank's |v| averaged over 5 ns (ripple at
* 1.6 GHz 1/50 of the mean); x integrates their difference (1 per V and 8 ns: loop time
* constant about 13 ns at 0.6 V of mean |v|, both detector poles under 5 ns, so the swings
* agree within 1e-4 by 100 ns); 1 Gohm gives x its DC path.
Bea nea0 0 V = abs(v(tankp,tankn))
Rea nea0 nea 1k
Cea nea 0 5p
Beb neb0 0 V = abs(v(tbp,tbn))
Reb neb0 neb 1k
Ceb neb 0 5p
Bx 0 nx I = (v(nea) - v(neb))*1p/8n
Cx nx 0 1p
Rx nx 0 1g
Rcmp tbp ncm 1meg
Rcmn tbn ncm 1meg
Vcm ncm 0 0.9
Ikickb 0 tbp pulse(0 200u 1n 0.1n 0.1n 1n 1)
Iacb tbn tbp dc 0 ac 1
* --- one varactor branch alone, on the held vctrl and vg, under 1 V AC
Vq bq 0 dc 0 ac 1
Xvq bq vctrl vg 0 tank_var
* --- the reference pair: bias + vctrl at mid slope code, read at 27 C only
Xbias2 vdd18 0 ibc2 ibv2 bias
Xdc2 ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* named Xvctrl, as in the macro, so that the start values of benches/opstart.inc (its slope bits
* are expressions of sc, which ngspice refuses on a node that does not exist) find its nodes
Xvctrl vdd18 0 ibv2 sc4 sc3 sc2 sc1 sc0 vctrl2 vg2 va2 vctrl
.include $ROOT/benches/codes.inc
.include $ROOT/benches/tstep.inc
* operating-point start values of the frequency benches (benches/opstart.py): they name (a)'s
* nodes; (b)'s tank finds its operating point from the ideal sources alone
.include $ROOT/benches/opstart.inc
.control
set trun = $temp
let res = vector(2)*0
option method=trap
set wr_singlescale
echo "$&tstep" > tstep.txt
* --- the held values: the reference pair at 27 C
option temp=27
op
let v1 = v(vctrl2)
let v2 = v(vg2)
let v3 = v(va2)
echo "vctrl_27_v = $&v1"
echo "vg_27_v = $&v2"
echo "va_27_v = $&v3"
alter vvc dc = $&v1
alter vvg dc = $&v2
alter vva dc = $&v3
destroy all
* --- the parts' admittances at 27 C, then at the run's temperature (differential, A/V)
let k = 0
while k < 2
  if k = 1
    option temp=$trun
  end
  ac lin 31 700meg 1000meg
  let vdb = v(tbp) - v(tbn)
  let ytk = (i(vmtbp) - i(vmtbn))/2/vdb
  let ycl = i(vmcb)/vdb
  let ysq = (i(vmsbp) - i(vmsbn))/2/vdb
  let ybr = -i(vq)/v(bq)/2
  let vda = v(tankp) - v(tankn)
  let yta = (i(v.xlco.vmtp) - i(v.xlco.vmtn))/2/vda
  let ycore = 1/vda - yta - ycl - ysq
  let ytk_re = real(ytk)
  let ytk_im = imag(ytk)
  let ycl_re = real(ycl)
  let ycl_im = imag(ycl)
  let ysq_re = real(ysq)
  let ysq_im = imag(ysq)
  let ybr_re = real(ybr)
  let ybr_im = imag(ybr)
  let ycore_re = real(ycore)
  let ycore_im = imag(ycore)
  let fhz = real(frequency)
  if k = 0
    wrdata ac_ref.txt fhz ytk_re ytk_im ycl_re ycl_im ysq_re ysq_im ybr_re ybr_im ycore_re ycore_im
  else
    wrdata ac_run.txt fhz ytk_re ytk_im ycl_re ycl_im ysq_re ysq_im ybr_re ybr_im ycore_re ycore_im
* the core's negative conductance at (a)'s small-signal resonance (the start-up frequency)
    let yall = 1/vda
    let iml = imag(yall)
    let f0 = -1
    meas ac f0 when iml=0
    if f0 < 0
      echo "drift_parts: ERROR no resonance of (a)'s admittance in 700-1000 MHz"
      quit 1
    end
    meas ac gcr find ycore_re at=f0
    let res[0] = -gcr
  end
  destroy all
  let k = k + 1
end
* --- (a)'s operating point at the run's temperature: tail current and common mode -> (b)
op
let imax = i(vmlco)
let vcmo = (v(tankp) + v(tankn))/2
let gcore = res[0]
if gcore <= 0 or imax <= 0
  echo "drift_parts: ERROR the core's negative conductance or its current is not positive"
  quit 1
end
let v0 = imax/gcore
let itail_op_ma = imax*1e3
let gcore_ms = gcore*1e3
echo "itail_op_ma = $&itail_op_ma"
echo "gcore_ms = $&gcore_ms"
echo "limiter_v0_v = $&v0"
echo "cm_op_v = $&vcmo"
alter vim dc = $&imax
alter vv0 dc = $&v0
alter vcm dc = $&vcmo
destroy all
* --- both oscillators in one transient
save tankp tankn tbp tbn nx
tran $&tstep 163n 120n $&tstep
wrdata tank_a.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
wrdata tank_b.txt v(tbp)-v(tbn) v(tbp)+v(tbn)
meas tran xloop avg v(nx) from=140n to=163n
let limiter_scale = 1 + xloop
echo "limiter_scale = $&limiter_scale"
.endc
.end
