* TEXLO frequency-bench fixture: the macro without div32 (architecture, Benches: accuracy,
* trim and supply). The deck defines fcode and scode (trim/codes.spice: the die's codes) and
* may alter fc or sc. VDD33 is the parameter vsup (default the corner's vdd), VREF the ideal
* 1.2 V reference. Meters: Vmib on the core's reference current, Vmlco on the oscillator's
* supply. The squarer's output carries the divider's input load in place of div32.
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tank.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/squarer.spice
.include $ROOT/spice/lco.spice
.param vsup = {vdd}
.param fc = {fcode}
.param sc = {scode}
Vdd33 vdd33 0 {vsup}
Vref vref 0 {vref}
Xldo vdd33 0 vref vdd18 ldo
Xbias vdd18 0 ib_core_b ib_vctrl bias
Vmib ib_core_b ib_core 0
Xvctrl vdd18 0 ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
Vmlco vdd18 vdd18_lco 0
Xlco vdd18_lco 0 ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
Xsq vdd18 0 tankp tankn ck800 squarer
* div32 as a load on ck800: its 5 fF wire and about 5.5 fF of first-stage gates (measured as
* 10.3-11.1 fF of charge per edge on the clock bench)
Cdivin ck800 0 10.5f
.include $ROOT/benches/codes.inc
* Start: the decks find the operating point by a transient (ngspice `optran`: supplies ramped
* over 0.3 us, 1.5 us in all), because the direct Newton iterations of the op throw VDD18 far
* enough that the kit's varactor charge expression overflows (an ngspice error that voids a run).
* The op is the balanced, non-oscillating state; a 1 ns, 200 uA pulse into tankp at 1 ns starts
* the tank (it stands in for the noise that starts a real oscillator).
Ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 1n 1)
