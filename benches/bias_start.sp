TEXLO bias start-up bench: the bias and vctrl blocks on the ldo's own VDD18 ramp
* Review C7 and D3: the beta multiplier must settle within 0.5 us of VDD18 at every corner.
* VDD33 ramps 0 -> {vdd} in 1 us and VREF rises with it to 1.2 V (specification, "How each row is
* judged"), so VDD18 comes up as in the macro. rl stands for the rest of the macro's running load
* on VDD18 (core tail 1.7 mA at tt less what vctrl draws itself: 1.3 mA at 1.8 V); the ldo's
* start-up then matches the startup bench's within the load's share.
* ib_core lands on xdc + Ccl, the core's reference diode M1 and the gate of its tail MT (as in
* benches/bias.sp); ib_vctrl on the vctrl block itself, at the die's slope code.
* Figures (times from the start of the VDD33 ramp, as the startup bench's bias_us):
*   t175_us      VDD18 first reaches 1.75 V
*   bias_us      ib_core within 5 % of its final value (mean over the last 0.2 us) from then on
*   after_us     bias_us - t175_us (goal: <= 0.5 us at every corner)
*   vctrl_us     the same 5 % test on ib_vctrl
*   ib_core_ua, ib_vctrl_ua  final values; isu_na  the start-up device's drain current at the end
* Start (uic): every node at 0 V, as at power-up. Gear integration: the trapezoidal rule rings
* from step to step in the current through vmc into Ccl (+-2.3 uA at 2 ns steps), which the 5 %
* test would read as an unsettled bias (the startup bench averages it out over 1.25 ns).
.include ../spice/ldo.spice
.include ../spice/bias.spice
.include ../spice/vctrl.spice
.include $ROOT/trim/codes.spice
.param sc = {scode}
.param fc = {fcode}
.param tramp = 1u
Vdd33 vdd33 0 pwl(0 0 {tramp} {vdd})
Vref vref 0 pwl(0 0 {tramp*vref/vdd} {vref})
xldo vdd33 0 vref vdd18 ldo
rl vdd18 0 1385
xb vdd18 0 ibc ibv bias
vmc ibc ibcd 0
xdc ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
Ccl ibcd 0 2.3p
vmv ibv ibvd 0
xv vdd18 0 ibvd sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
.include $ROOT/benches/codes.inc
.control
set noaskquit
option method=gear
save vdd18 i(vmc) i(vmv) @m.xb.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 2n 3.2u 0 2n uic
meas tran t175 when v(vdd18)=1.75 rise=1
let tend = 3.2e-6
meas tran icfin avg i(vmc) from=3.0u to=3.2u
meas tran ivfin avg i(vmv) from=3.0u to=3.2u
let ec = abs(i(vmc)/icfin - 1)
let ev = abs(i(vmv)/ivfin - 1)
* last sample outside 5 %, searched back from the end (bounded by the vector length)
let nlen = length(ec)
let k = nlen - 1
let tc = 0
while k > 0
  if ec[k] > 0.05
    let tc = time[k]
    break
  end
  let k = k - 1
end
let k = nlen - 1
let tv = 0
while k > 0
  if ev[k] > 0.05
    let tv = time[k]
    break
  end
  let k = k - 1
end
let t175_us = t175*1e6
let bias_us = tc*1e6
let after_us = bias_us - t175_us
let vctrl_us = tv*1e6
let ib_core_ua = icfin*1e6
let ib_vctrl_ua = ivfin*1e6
let isu_na = @m.xb.xmsu.msky130_fd_pr__nfet_01v8[id][nlen - 1]*1e9
echo "t175_us = $&t175_us"
echo "bias_us = $&bias_us"
echo "after_us = $&after_us"
echo "vctrl_us = $&vctrl_us"
echo "ib_core_ua = $&ib_core_ua"
echo "ib_vctrl_ua = $&ib_vctrl_ua"
echo "isu_na = $&isu_na"
.endc
.end
