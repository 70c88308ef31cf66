TEXLO branch Q bench: the varactor branch's loss at its bias, with the compensation acting
* Review D1/D2: the residual's parts. One side's varactor branch (tank_var of spice/tank.spice:
* MIM, cap_var_lvt, gate resistor) alone, at the point's temperature (signoff's .temp; one deck
* a temperature), under 1 V AC at 800 MHz on its tank node; well at 0.9 V, the gate resistor's
* end at 0.9 V + Vgw. Seen from the tank node, Y = G + jB: C = B/w and Q = B/G.
* Vgw from -0.2 to +0.6 V in 10 mV steps (one op + one AC point each), written to q_vgw.txt
* (Vgw in V, C in fF, Q): freq.py drift_table reads Q there at the accuracy bench's measured
* vg - vctrl of the same corner and temperature. The deck also solves the vctrl block (bias +
* vctrl on the ideal rail {vdd18}, the die's slope code from trim/codes.spice) at this
* temperature and prints its own operating-point bias, vgw_op_mv (vg - vctrl with the
* compensation acting, no tank swing), with the branch's c_op_ff and q_op there.
.include $ROOT/trim/codes.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/tank.spice
.param sc = {scode}
.param fc = 0
Vdd18 vdd18 0 {vdd18}
* the vctrl block at the die's slope code (its own bias pair; ib_core into a diode)
xb vdd18 0 ibc ibv bias
xdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv vdd18 0 ibv sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
* the branch
vw bw 0 0.9
vgb bg 0 0.9
vt bt 0 0.9 ac 1
xbr bt bw bg 0 tank_var
.include $ROOT/benches/codes.inc
.nodeset v(vdd18)=1.8 v(vctrl)=0.9 v(vg)=1.15 v(va)=0.9
.control
set num_threads=1
op
let vgwo = v(vg) - v(vctrl)
set p1 = "$curplot"
setplot const
let vgwo = {$p1}.vgwo
let np = 81
let vv = vector(81)
let cc = vector(81)
let qq = vector(81)
let n = 0
while n < np
  let x = -0.2 + n*0.01
  let vgx = 0.9 + x
  alter vgb dc = $&vgx
  ac lin 1 800e6 800e6
  let yb = -i(vt)
  let const.cc[const.n] = imag(yb)/(2*pi*800e6)*1e15
  let const.qq[const.n] = imag(yb)/real(yb)
  let const.vv[const.n] = const.x
  destroy
  let n = n + 1
end
setplot const
echo "vgw_v c_ff q" > q_vgw.txt
let n = 0
while n < np
  let a = vv[n]
  let b = cc[n]
  let c = qq[n]
  echo "$&a $&b $&c" >> q_vgw.txt
  let n = n + 1
end
* at the vctrl block's own bias point (linear interpolation)
let kb = floor((vgwo + 0.2)/0.01)
if kb < 0 or kb > 79
  echo "branch_q: ERROR the vctrl block's bias $&vgwo V lies outside the sweep"
  quit 1
end
let fr = (vgwo + 0.2)/0.01 - kb
let c_op_ff = cc[kb] + fr*(cc[kb+1] - cc[kb])
let q_op = qq[kb] + fr*(qq[kb+1] - qq[kb])
let vgw_op_mv = vgwo*1e3
echo "vgw_op_mv = $&vgw_op_mv"
echo "c_op_ff = $&c_op_ff"
echo "q_op = $&q_op"
.endc
.end
