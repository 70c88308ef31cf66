TEXLO accuracy bench: tank frequency at the die's trimmed codes
* The macro without div32 (benches/macro800.inc) at the corner's process, at the temperature
* and VDD33 that signoff sets for each point of the accuracy row (-40..105 C x 2.7, 3.6 V).
* Prints ferr_ppm = (f - 800 MHz)/800 MHz, with the tank amplitude and common mode, the tail
* current (the oscillator's supply current: tail) and headroom, vctrl and vg (review R4, R5).
* freq.py measures the frequency. The device probes need the schematic core: once the core is
* drawn, headroom is read from its labelled nets.
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.control
optran 0 0 0 5n 1.5u 0.3u
option method=trap
set wr_singlescale
save tankp tankn vctrl vg vdd18 i(vmlco) i(vmib) xlco.xcore.ntx xlco.xcore.ns @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xlco.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
tran 3p 220n 40n 3p
wrdata tank_acc.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
meas tran ilco avg i(vmlco) from=120n to=220n
meas tran vct avg v(vctrl) from=120n to=220n
meas tran vgg avg v(vg) from=120n to=220n
meas tran v18 avg v(vdd18) from=120n to=220n
meas tran ibc avg i(vmib) from=120n to=220n
* tail headroom (review R4): time-averaged Vds - Vdsat of the tail MT and of its cascode MCT
let dmt = v(xlco.xcore.ntx) - @m.xlco.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let dmc = v(xlco.xcore.ns) - v(xlco.xcore.ntx) - @m.xlco.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
meas tran hmt avg dmt from=120n to=220n
meas tran hmc avg dmc from=120n to=220n
let headroom_mv = hmt*1e3
if hmc lt hmt
  let headroom_mv = hmc*1e3
end
echo "headroom_mv = $&headroom_mv"
let ilco_ma = ilco*1e3
let ib_core_ua = ibc*1e6
echo "ilco_ma = $&ilco_ma"
echo "ib_core_ua = $&ib_core_ua"
echo "vctrl_v = $&vct"
echo "vg_v = $&vgg"
echo "vdd18_v = $&v18"
.endc
.end
