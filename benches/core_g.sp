* TEXLO core bench: the core's small-signal differential conductance at 800 MHz, the core alone
* (the drawn cell, extracted). The core on an ideal {vdd} rail (1.8 V) with 20 uA into ib_core
* (the bias block's figure at tt, 27 C); an ideal 10 nH between tankp and tankn holds both tank
* nodes at the core's own common mode at DC and carries no real part at AC. A differential AC
* current of 1 A (0.5 into tankp, 0.5 out of tankn) gives Y = I / (v(tankp) - v(tankn)); the
* core's negative conductance is -Re(Y). Prints gneg_ms and cm_v (the tanks' DC level).
* The oscillator starts when gneg exceeds the coil's and tank's loss: the coil's 1/Rp =
* 1/(Q w L) = 1.99 mS at 800 MHz (Q 10, 10 nH) plus the tank's own (Q about 80: 0.25 mS).
.include $ROOT/spice/core.spice

vdd vdd18 0 {vdd}
iib vdd18 ib_core 20u
xc vdd18 0 ib_core tankp tankn core
lt tankp tankn 10n
ip 0 tankp dc 0 ac 0.5
in tankn 0 dc 0 ac 0.5

.control
set noaskquit
set num_threads=1
op
let cm = (v(tankp) + v(tankn))/2
ac lin 1 800e6 800e6
let y = 1/(v(tankp) - v(tankn))
let gneg = -real(y)*1e3
echo "gneg_ms = $&gneg"
echo "cm_v = $&op1.cm"
.endc
.end
