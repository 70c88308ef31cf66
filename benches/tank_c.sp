* TEXLO tank bench: the tank's differential capacitance and Q at 800 MHz at frequency codes 0 and
* 1023, the tank alone (the drawn cell, extracted), and its span C(1023) / C(0).
* The tank on an ideal {vdd} rail (1.8 V); vctrl, va at 0.9 V and vg at 1.19 V (the vctrl block's
* levels at 27 C); the tank nodes held at 1.05 V (the oscillator's common mode at tt, about) and
* driven +-0.5 V AC at 800 MHz: C = Im(I)/w at tankp for a 1 V differential drive.
* The trim range needs the oscillator's tank to span (824/776)^2 = 1.128 or more; the core's
* fixed capacitance adds to both ends, so the tank alone must span more.
.include $ROOT/spice/tank.spice

vdd vdd18 0 {vdd}
vvc vctrl 0 0.9
vvg vg 0 1.19
vva va 0 0.9
vtp tankp 0 1.05 ac 0.5
vtn tankn 0 1.05 ac 0.5 180
vb b 0 0
xt vdd18 0 tankp tankn vctrl vg va b b b b b b b b b b tank
.nodeset v(vdd18)=1.8

.control
set noaskquit
set num_threads=1
op
let vrail = v(vdd18)
ac lin 1 800e6 800e6
let c0 = -imag(i(vtp))/(2*pi*800e6)*1e12
let q0 = -imag(i(vtp))/(-real(i(vtp)))
alter vb dc = $&op1.vrail
ac lin 1 800e6 800e6
let c1 = -imag(i(vtp))/(2*pi*800e6)*1e12
let q1 = -imag(i(vtp))/(-real(i(vtp)))
let span = c1/ac1.c0
echo "c0_pf = $&ac1.c0"
echo "c1023_pf = $&c1"
echo "q0 = $&ac1.q0"
echo "q1023 = $&q1"
echo "span = $&span"
.endc
.end
