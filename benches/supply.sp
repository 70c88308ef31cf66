TEXLO supply bench: tank frequency over VDD33 = 2.7, 3.0, 3.3, 3.6 V at the die's codes
* The macro without div32 (benches/macro800.inc); signoff sets the temperature (-40 and 105 C,
* the supply row's points). Each supply is its own operating point and transient, as the
* accuracy bench runs one (direct op, kick, 163 ns at the frequency benches' maxstep, saved from
* 120 ns; two 16-period windows, corrected for the step); freq.py
* prints fshift_ppm, the largest-magnitude signed shift from the 3.3 V frequency. The deck prints
* the change over 2.7..3.6 V of ib_core (%), of vctrl and of vg - vctrl, the varactor's bias (mV)
* (review R3: <= 0.1 % and <= 0.5 mV; C9: the varactor sees vg - vctrl), and of VDD18 (mV).
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.include $ROOT/benches/codes.inc
.control
option method=trap
set wr_singlescale
let tw0 = 120e-9
let tw1 = 163e-9
echo "$&tstep" > tstep.txt
compose vlist values 2.7 3.0 3.3 3.6
let ibv = vector(4)
let vcv = vector(4)
let vwv = vector(4)
let v18v = vector(4)
let i = 0
while i < 4
  let vs = const.vlist[const.i]
  alterparam vsup = $&vs
  reset
  save tankp tankn vctrl vg vdd18 i(vmib)
  tran $&tstep $&tw1 $&tw0 $&tstep
  let mv = floor(vs*1000 + 0.5)
  set mvs = $&mv
  wrdata tank_v{$mvs}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  let vgw = v(vg) - v(vctrl)
  meas tran ibm avg i(vmib) from=$&tw0 to=$&tw1
  meas tran vcm avg v(vctrl) from=$&tw0 to=$&tw1
  meas tran vwm avg vgw from=$&tw0 to=$&tw1
  meas tran v18m avg v(vdd18) from=$&tw0 to=$&tw1
  let const.ibv[const.i] = ibm
  let const.vcv[const.i] = vcm
  let const.vwv[const.i] = vwm
  let const.v18v[const.i] = v18m
  destroy
  let i = i + 1
end
let dib_core_pct = (ibv[3] - ibv[0])/ibv[2]*100
let dvctrl_mv = (vcv[3] - vcv[0])*1000
let dvgw_mv = (vwv[3] - vwv[0])*1000
let dvdd18_mv = (v18v[3] - v18v[0])*1000
echo "dib_core_pct = $&dib_core_pct"
echo "dvctrl_mv = $&dvctrl_mv"
echo "dvgw_mv = $&dvgw_mv"
echo "dvdd18_mv = $&dvdd18_mv"
.endc
.end
