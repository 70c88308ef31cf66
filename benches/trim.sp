TEXLO trim bench: tank frequency at 14 frequency codes, the die's slope code
* The macro without div32 (benches/macro800.inc: the ldo from the corner's VDD33, then the
* oscillator with its real bias and v_ctrl), at the corner's process and temperature. (An ideal
* 1.8 V rail, which the architecture allows, leaves the deck without the corner's supply, which
* the sign-off tool refuses for rows that the corner's vdd bears on.) Codes 0,
* 1023 and both sides of the ends and of the five coarse carries, each its own operating point
* and transient as the accuracy bench runs one (direct op, kick, the frequency benches' maxstep,
* benches/tstep.inc, saved from 120 ns), but 180 ns long where the accuracy bench runs 163: the
* two 16-period windows need 33 rising crossings, 51 ns at ff_hot_rchigh's code 1023 (649 MHz);
* freq.py prints fmax_mhz, fmin_mhz, step_min_ppm, step_max_ppm and unit_lsb
* (coarse unit over fine LSB, review R6). The codes are not switched inside one transient: read
* 40..180 ns after a switch, the worst step came out 24..161 ppm off that of an operating
* point a code (the array's bridges and off nodes relax with a tail of about 200 ns; README, How
* a frequency is measured; docs/failures.md).
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.include $ROOT/benches/codes.inc
.control
option method=trap
set wr_singlescale
echo "$&tstep" > tstep.txt
compose clist values 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023
let i = 0
while i < 14
  let code = const.clist[const.i]
  alterparam fc = $&code
  reset
  save tankp tankn
  tran $&tstep 180n 120n $&tstep
  set cs = $&code
  wrdata tank_c{$cs}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  destroy
  let i = i + 1
end
.endc
.end
