TEXLO trim bench: tank frequency at 14 frequency codes, the die's slope code
* The macro without div32 (benches/macro800.inc) at the corner. Codes 0, 1023 and both sides of
* the ends and of the five coarse carries; freq.py prints fmax_mhz, fmin_mhz, step_min_ppm,
* step_max_ppm and unit_lsb (coarse unit over fine LSB, review R6).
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
* reset drops the transient-op setting: set it again for every point
  optran 0 0 0 5n 1.5u 0.3u
  save tankp tankn
  tran 3p 220n 40n 3p
  set cs = $&code
  wrdata tank_c{$cs}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  destroy
  let i = i + 1
end
.endc
.end
