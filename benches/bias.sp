* TEXLO bias bench: ib_core and ib_vctrl into the receiving diodes, over temperature, over the
* 1.8 V rail, and from a 1 us rail ramp
* The diodes stand for the core's and the vctrl block's input devices (one VGS to vss); a 0 V
* source in series with each reads its current. xdc is the core's reference diode M1 (w 6.4,
* l 0.5: ib_core lands on its gate, ~0.72 V). vdd18 is the
* corner's {vdd18}. Ccl stands for the gate of the core's tail MT (84 fingers of 6.4 x 0.5 um,
* ~2.3 pF), which the bias charges.
* start_us is counted from the rail's end (1 us): the last time ib_core lies outside 5 % of its
* final value, less 1 us (review C7: within 0.4 us of VDD18 regulating).
.include ../spice/bias.spice

vdd vdd18 0 dc {vdd18} pwl(0 0 1u {vdd18} 10u {vdd18})
xb vdd18 0 ibc ibv bias
vmc ibc ibcd 0
vmv ibv ibvd 0
xdc ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
Ccl ibcd 0 2.3p
xdv ibvd ibvd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set noaskquit
let ic27 = 0
* --- start-up: transient from all-zero, rail ramp 0 -> vdd18 in 1 us ---------------------------
tran 2n 4u
let ic = i(vmc)
meas tran icfin avg ic from=3.5u to=4u
let err = abs(ic/icfin - 1)
* last sample outside 5 %, by index (bounded by the vector length)
let nlen = length(err)
let k = nlen - 1
let tlast = -1
while k > 0
  if err[k] > 0.05
    let tlast = time[k]
    break
  end
  let k = k - 1
end
if tlast < 0
  echo "bias: ERROR ib_core never outside 5 % (no start-up seen)"
  quit 1
end
let st = tlast*1e6 - 1
if st < 0
  let st = 0
end
echo "start_us = $&st"
* --- 27 C values, DC at the rail's {vdd18} ---------------------------------------------------
dc temp 27 27 1
let i0 = i(vmc)*1e6
let iv0 = i(vmv)*1e6
echo "ib_core_ua = $&i0"
echo "ib_vctrl_ua = $&iv0"
let const.ic27 = i0
dc temp -40 105 145
let tcc = (i(vmc)[1] - i(vmc)[0])*1e6/145/const.ic27*100
echo "tc_core_pct = $&tcc"
* --- rail: ib_core change from 1.7 to 1.9 V, at the corner's temperature ------------------------
dc vdd 1.7 1.9 0.2
let dib = (i(vmc)[1] - i(vmc)[0])/i(vmc)[0]*100
echo "dib_core_pct = $&dib"
.endc
.end
