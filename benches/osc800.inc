* TEXLO oscillator fixture: bias, v_ctrl(T), the oscillator (lco) and the squarer on the node
* vdd18, the die's codes from trim/codes.spice (the deck includes it first). The including deck
* supplies vdd18: the ldo from VDD33 (benches/macro800.inc, accuracy and supply benches) or an
* ideal rail (trim bench: "the oscillator with its real bias and v_ctrl, ideal 1.8 V rail
* allowed"). Meters: Vmib on the core's reference current, Vmlco on the oscillator's supply.
* The squarer's output carries the divider's input load in place of div32. The deck drives the
* code inputs (benches/codes.inc, or the trim bench's sequence) and takes its maxstep from
* benches/tstep.inc, included here.
.include $ROOT/benches/tstep.inc
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tank.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/squarer.spice
.include $ROOT/spice/lco.spice
.param fc = {fcode}
.param sc = {scode}
Xbias vdd18 0 ib_core_b ib_vctrl bias
Vmib ib_core_b ib_core 0
Xvctrl vdd18 0 ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
Vmlco vdd18 vdd18_lco 0
Xlco vdd18_lco 0 ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
Xsq vdd18 0 tankp tankn ck800 squarer
* div32 as a load on ck800: its 5 fF wire and about 5.5 fF of first-stage gates (measured as
* 10.3-11.1 fF of charge per edge on the clock bench)
Cdivin ck800 0 10.5f
* Start: the operating point is found directly (no transient op): the balanced, non-oscillating
* state, from the start values of benches/opstart.inc (see benches/opstart.py: without them the
* Newton iterations run away and the kit's varactor overflows, an error that voids the run). A 1 ns, 200 uA pulse into tankp at 1 ns starts the tank (it stands in for the noise that
* starts a real oscillator); the tank reaches its amplitude within about 15 ns and the
* macro settles within 20 ppm by about 100 ns (the frequency benches read it from 120 ns).
Ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 1n 1)
.include $ROOT/benches/opstart.inc
