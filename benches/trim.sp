TEXLO trim bench: tank frequency at 14 frequency codes, the die's slope code
* The macro without div32 (benches/macro800.inc: the ldo from the corner's VDD33, then the
* oscillator with its real bias and v_ctrl), at the corner's process and temperature. (An ideal
* 1.8 V rail, which the architecture allows, leaves the deck without the corner's supply, which
* the sign-off tool refuses for rows that the corner's vdd bears on.) Codes 0,
* 1023 and both sides of the ends and of the five coarse carries, each its own operating point
* and transient as the accuracy bench runs one (direct op, kick, 210 ns at maxstep 3.5 ps, saved
* from 110 ns: 64 periods at ss_cold's code 1023, 680 MHz, need 94 ns); freq.py prints fmax_mhz, fmin_mhz, step_min_ppm, step_max_ppm and unit_lsb
* (coarse unit over fine LSB, review R6).
.include $ROOT/trim/codes.spice
.include $ROOT/benches/macro800.inc
.control
option method=trap
set wr_singlescale
compose clist values 0 1 31 32 63 64 127 128 255 256 511 512 1022 1023
let i = 0
while i < 14
  let code = const.clist[const.i]
  alterparam fc = $&code
  reset
  save tankp tankn
  tran 3.5p 210n 110n 3.5p
  set cs = $&code
  wrdata tank_c{$cs}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  destroy
  let i = i + 1
end
.endc
.end
