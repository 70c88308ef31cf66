* TEXLO varactor bench: the varactor branch's C-V against Vgw = vg - vctrl at the corner, read on the
* whole tank (spice/tank.spice, the drawn cell extracted: its branch is no cell of its own), and the
* bias point that the vctrl block sets.
* The tank at frequency code 0 with tankp under a 1 V AC source at 800 MHz and tankn held (AC
* ground), both at 0.9 V DC; the wells (vctrl) and va at 0.9 V and the gate resistors' end (vg) at
* 0.9 V + Vgw, Vgw from -0.4 to +1.0 V in 10 mV steps (one op + one AC point each).
* C = -Im(I)/(w*V) seen from tankp (fF): the p side's varactor branch and the rest of the tank from
* tankp to its AC ground (array, fixed MIM, wiring), which Vgw does not move; so dC/dV (central
* differences) is the branch's own. The bias point is the vctrl block's vg - Vmid, with the bias
* block on the ldo's rail from the corner's {vdd}: vctrl crosses Vmid at 27 C (pivot), so vg - Vmid
* is the bias at 27 C; Vmid is read on va, the block's Vmid follower, at the corner's own
* temperature (vg and va do not move with the slope code).
* Prints c_tankp_ff (C seen from tankp, branch and rest) and dcdv_ff_per_v at the bias point,
* vgw_centre_v (where dC/dV peaks, parabola through the three highest points), vgw_bias_v and
* bias_off_centre_v (bias less centre).
.include ../spice/ldo.spice
.include ../spice/bias.spice
.include ../spice/vctrl.spice
.include ../spice/tank.spice

* the rail as in the macro: the ldo from VDD33 = the corner's {vdd} and VREF {vref}
vdd33 vdd33 0 {vdd}
vref vref 0 {vref}
xldo vdd33 0 vref vdd18 ldo
xb vdd18 0 ibc ibv bias
xdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv vdd18 0 ibv sc4 0 0 0 0 vctrl vg va vctrl
vs4 sc4 0 {vdd18}
cvl vctrl 0 3p
cvg vg 0 3p
* the tank: code 0, tankp driven, tankn held
vw bw 0 0.9
vgb bg 0 0.9
vaa ba 0 0.9
vt bt 0 0.9 ac 1
vtn btn 0 0.9
vk0 bk 0 0
xt vdd18 0 bt btn bw bg ba bk bk bk bk bk bk bk bk bk bk tank
.nodeset v(vdd18)=1.8 v(vctrl)=0.9 v(vg)=1.15 v(va)=0.9

.control
set noaskquit
set num_threads=1
op
let vgwb = v(vg) - v(va)
set p1 = "$curplot"
setplot const
let vgwb = {$p1}.vgwb
let np = 141
let vv = vector(141)
let cc = vector(141)
let n = 0
while n < np
  let x = -0.4 + n*0.01
  let vgx = 0.9 + x
  alter vgb dc = $&vgx
  ac lin 1 800e6 800e6
  let cf = -imag(i(vt))/(2*pi*800e6)*1e15
  let const.cc[const.n] = cf
  let const.vv[const.n] = const.x
  destroy
  let n = n + 1
end
setplot const
let dd = vector(141)
let k = 1
while k < 140
  let dd[k] = (cc[k+1] - cc[k-1])/0.02
  let k = k + 1
end
let dd[0] = dd[1]
let dd[140] = dd[139]
let km = 0
let k = 0
while k < 141
  if dd[k] > dd[km]
    let km = k
  end
  let k = k + 1
end
* parabola through km-1, km, km+1
let y0 = dd[km-1]
let y1 = dd[km]
let y2 = dd[km+1]
let vgw_centre_v = vv[km] + 0.01*0.5*(y0 - y2)/(y0 - 2*y1 + y2)
let vgw_bias_v = vgwb
* linear interpolation at the bias point
let kb = floor((vgw_bias_v + 0.4)/0.01)
let fr = (vgw_bias_v + 0.4)/0.01 - kb
let c_tankp_ff = cc[kb] + fr*(cc[kb+1] - cc[kb])
let dcdv_ff_per_v = dd[kb] + fr*(dd[kb+1] - dd[kb])
let bias_off_centre_v = vgw_bias_v - vgw_centre_v
echo "c_tankp_ff = $&c_tankp_ff"
echo "dcdv_ff_per_v = $&dcdv_ff_per_v"
echo "vgw_centre_v = $&vgw_centre_v"
echo "vgw_bias_v = $&vgw_bias_v"
echo "bias_off_centre_v = $&bias_off_centre_v"
.endc
.end
