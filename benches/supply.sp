TEXLO supply bench: tank frequency over VDD33 = 2.7, 3.0, 3.3, 3.6 V at the die's codes
* The macro without div32 (benches/macro800.inc); signoff sets the temperature (-40 and 105 C,
* the supply row's points). Each supply is its own transient; freq.py prints fshift_ppm, the
* largest-magnitude signed shift from the 3.3 V frequency. The bench also prints the change of
* ib_core (%) and of vctrl (mV) over 2.7..3.6 V (review R3: <= 0.1 % and <= 0.5 mV).
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.control
option method=trap
set wr_singlescale
compose vlist values 2.7 3.0 3.3 3.6
let ibv = vector(4)
let vcv = vector(4)
let i = 0
while i < 4
  let vs = const.vlist[const.i]
  alterparam vsup = $&vs
  reset
* reset drops the transient-op setting: set it again for every point
  optran 0 0 0 5n 1.5u 0.3u
  save tankp tankn vctrl i(vmib)
  tran 3p 220n 40n 3p
  let mv = floor(vs*1000 + 0.5)
  set mvs = $&mv
  wrdata tank_v{$mvs}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  meas tran ibm avg i(vmib) from=120n to=220n
  meas tran vcm avg v(vctrl) from=120n to=220n
  let const.ibv[const.i] = ibm
  let const.vcv[const.i] = vcm
  destroy
  let i = i + 1
end
let dib_core_pct = (ibv[3] - ibv[0])/ibv[2]*100
let dvctrl_mv = (vcv[3] - vcv[0])*1000
echo "dib_core_pct = $&dib_core_pct"
echo "dvctrl_mv = $&dvctrl_mv"
.endc
.end
