* TEXLO frequency-bench fixture: the macro without div32 (architecture, Benches: accuracy and
* supply): the ldo makes VDD18 from VDD33 = the parameter vsup (default the corner's vdd) and the
* ideal 1.2 V reference VREF; benches/osc800.inc holds the rest (bias, vctrl, lco, squarer, code
* drivers, start kick). The deck defines fcode and scode (trim/codes.spice: the die's codes).
.include $ROOT/spice/ldo.spice
.param vsup = {vdd}
Vdd33 vdd33 0 {vsup}
Vref vref 0 {vref}
Xldo vdd33 0 vref vdd18 ldo
.include $ROOT/benches/opstart_ldo.inc
.include $ROOT/benches/osc800.inc
