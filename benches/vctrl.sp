* TEXLO vctrl bench: bias + vctrl, all 32 slope codes at -40, 27 and 105 C
* The bias block feeds ib_vctrl (and ib_core into a stand-in of the core's diode). Code bits
* are CMOS levels of vdd18 (E-sources), from the parameter scode. Per code: slope = chord
* (vctrl(105) - vctrl(-40))/145 K, pivot = |vctrl(27) - vg(27)|. The rail is made as in the
* macro: the ldo from VDD33 = the corner's {vdd} and VREF {vref}; it carries only these blocks.
.include ../spice/ldo.spice
.include ../spice/bias.spice
.include ../spice/vctrl.spice
.param scode=0

vdd33 vdd33 0 {vdd}
vref vref 0 {vref}
xldo vdd33 0 vref vdd18 ldo
xb vdd18 0 ibc ibv bias
xdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv vdd18 0 ibv sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
e4 sc4 0 vdd18 0 {floor(scode/16) - 2*floor(scode/32)}
e3 sc3 0 vdd18 0 {floor(scode/8) - 2*floor(scode/16)}
e2 sc2 0 vdd18 0 {floor(scode/4) - 2*floor(scode/8)}
e1 sc1 0 vdd18 0 {floor(scode/2) - 2*floor(scode/4)}
e0 sc0 0 vdd18 0 {scode - 2*floor(scode/2)}

.control
set noaskquit
let sl = vector(32)
let pv = vector(32)
let ix = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam scode = $c
  reset
  dc temp -40 105 145
  let const.sl[const.ix] = (v(vctrl)[1] - v(vctrl)[0])/145*1e3
  dc temp 27 27 1
  let const.pv[const.ix] = abs(v(vctrl) - v(vg))*1e3
  let const.ix = const.ix + 1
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
let pmax = vecmax(pv)
echo "steps_not_rising = $&nr"
echo "pivot_mv = $&pmax"
echo "slope_min_mvk = $&slmin"
echo "slope_max_mvk = $&slmax"
echo "step_max_mvk = $&smax"
.endc
.end
