TEXLO startup bench: the whole macro from the VDD33 ramp to a settled 25 MHz output
* Specification, "How each row is judged": VDD33 ramps linearly from 0 to the corner's vdd in
* 1 us; VREF is ideal and rises with VDD33 until 1.2 V, then holds; CLK25 drives 100 fF.
* A seeded Gaussian current (trrandom, 1 uA rms in 1 ns steps) into tankp stands in for the
* noise that starts a real oscillator; a symmetric circuit in a noiseless simulator never starts.
* maxstep 5 ps, trapezoidal: the rule reads the tank (w h)^2/12 = 53 ppm low at 800 MHz, and
* startup.py corrects every output period for it (as freq.py corrects the frequency benches).
* A longer step does not hold against the step halved (docs/failures.md, item 60): 7 ps against
* 3.5 ps and 10 ps against 5 ps keep settle_us within 0.005-0.025 us at every corner, but the
* last 20 periods' frequency at tt moves 58 and 30 ppm (the output still climbs about 1500 ppm a
* microsecond at the run's end, review D3, and the start from the seeded noise shifts by a few
* ns with the step), against the 20 ppm that the step check allows.
* Start (uic): every node at 0 V, as at power-up with VDD33 and VREF at 0 V; the transient then
* follows the ramp. No operating point is solved at t = 0: at zero supply the macro's nodes are
* held only by off transistors, and the direct Newton iterate there ran away far enough that the
* kit's varactor charge overflowed ("out of range for cosh"), which voided the run (review C6).
* Run length 3.2 us: the ramp's 1 us, the row's 2 us, and five output periods past the row's
* limit, so a settle time within the row is followed by periods that show it (startup.py checks
* that the run is that long).
* ngspice prints vdd18_peak_v (review R1: <= 1.95 V) and idd_ma (mean VDD33 current over the last
* 0.6 us, 15 output periods); startup.py prints settle_us from the written output and bias_us from
* the core's reference current averaged over each 1.25 ns (one tank period: the meter also
* carried the 2f0 charging current of the first core's tail-cascode gate, review C7), from its integral
* written on a 1.25 ns grid.
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tank.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/squarer.spice
.include $ROOT/spice/div32.spice
.include $ROOT/spice/lco.spice
.include $ROOT/spice/texlo.spice
.include $ROOT/trim/codes.spice
.param fc = {fcode}
.param sc = {scode}
.param tramp = 1u
Vdd33 vdd33 0 pwl(0 0 {tramp} {vdd})
Vref vref 0 pwl(0 0 {tramp*vref/vdd} {vref})
Xtexlo vdd33 0 vref fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 sc4 sc3 sc2 sc1 sc0 vdd18 clk25 texlo
Cload clk25 0 100f
Ikick 0 xtexlo.tankp dc 0 trrandom(2 1n 0 1u)
.include $ROOT/benches/codes.inc
.control
option method=trap
set wr_singlescale
save clk25 vdd18 i(vdd33) i(v.xtexlo.vib)
let hstep = 5e-12
echo "$&hstep" > tstep.txt
tran 1.25n 3.2u 0 $&hstep uic
meas tran vdd18_peak_v max v(vdd18)
meas tran idd avg i(vdd33) from=2.6u to=3.2u
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
wrdata clk25.txt v(clk25)
let qib = integ(i(v.xtexlo.vib))
linearize qib
wrdata qib.txt qib
.endc
.end
