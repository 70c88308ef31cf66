TEXLO accuracy bench: tank frequency at the die's trimmed codes
* The macro without div32 (benches/macro800.inc) at the corner's process, at the temperature
* and VDD33 that signoff sets for each point of the accuracy row (-40..105 C x 2.7, 3.6 V).
* Operating point found directly, the tank kicked at 1 ns; 163 ns of transient at the frequency
* benches' maxstep (benches/tstep.inc: 7 ps), trapezoidal (every frequency bench: one method, one
* step), saved from tw0 = 120 ns, when the macro has settled (vg and vctrl recover from the
* varactors' kick as the tank starts: README, How a frequency is measured); two 16-period windows
* at the lowest accuracy frequency (797 MHz) end by 162 ns. freq.py measures the frequency over the
* two windows, corrects it for the step (f = tan(pi*f_read*h)/(pi*h)) and prints ferr_ppm =
* (f - 800 MHz)/800 MHz only when they agree within 20 ppm, with the tank amplitude and common
* mode. This deck prints the oscillator's supply current (ilco_ma: tail and pairs), the core's
* reference current, vctrl, vg, va and vg - vctrl (the varactor's bias), VDD18, and the tail
* headroom: the least Vds - Vdsat over the measured cycles of the tail MT (review C4: the least
* over a cycle, not the mean; the core has no tail cascode since the pairs were resized, so MT's
* drain is the pairs' source ns). The core is the drawn cell, extracted, whose devices signoff
* renumbers: MT's Vdsat is read on a replica of one of its fingers (w 6.4 l 0.5, the same device
* and size) held by unit VCVSs at MT's own gate (ib_core) and drain (the core's net ns), source
* and body at 0 V, as MT's are; the replica draws its current from its sources and loads nothing.
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.include $ROOT/benches/codes.inc
Ermg mrg 0 ib_core 0 1
Ermd mrd 0 xlco.xcore.ns 0 1
XMTr mrd mrg 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
.control
option method=trap
set wr_singlescale
let tw0 = 120e-9
let tw1 = 163e-9
echo "$&tstep" > tstep.txt
save tankp tankn vctrl vg va vdd18 i(vmlco) i(vmib) xlco.xcore.ns @m.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
tran $&tstep $&tw1 $&tw0 $&tstep
wrdata tank_acc.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
meas tran ilco avg i(vmlco) from=$&tw0 to=$&tw1
meas tran vct avg v(vctrl) from=$&tw0 to=$&tw1
meas tran vgg avg v(vg) from=$&tw0 to=$&tw1
meas tran vaa avg v(va) from=$&tw0 to=$&tw1
meas tran v18 avg v(vdd18) from=$&tw0 to=$&tw1
meas tran ibc avg i(vmib) from=$&tw0 to=$&tw1
let dmt = v(xlco.xcore.ns) - @m.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hmt min dmt from=$&tw0 to=$&tw1
let headroom_mv = hmt*1e3
let ilco_ma = ilco*1e3
let ib_core_ua = ibc*1e6
let vgw_mv = (vgg - vct)*1e3
echo "headroom_mv = $&headroom_mv"
echo "ilco_ma = $&ilco_ma"
echo "ib_core_ua = $&ib_core_ua"
echo "vctrl_v = $&vct"
echo "vg_v = $&vgg"
echo "va_v = $&vaa"
echo "vgw_mv = $&vgw_mv"
echo "vdd18_v = $&v18"
.endc
.end
