* TEXLO: crystal-less 25 MHz reference clock macro (level, .included by the decks; never listed).
* VDD33 -> ldo -> VDD18 rail for every other block (R3); bias feeds the core's tail and the
* v_ctrl(T) generator; lco is the drawn core (pairs, tail, tank); squarer and div32 make CLK25.
* Ports as the architecture fixes them; code inputs are CMOS levels of VDD18.
.subckt texlo vdd33 vss vref fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 sc4 sc3 sc2 sc1 sc0 vdd18 clk25
Xldo vdd33 vss vref vdd18 ldo
Xbias vdd18 vss ib_core_b ib_vctrl bias
* zero-volt meter on the core's reference current: the startup bench reads bias settling here
Vib ib_core_b ib_core 0
Xvctrl vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va vctrl
Xlco vdd18 vss ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
Xsq vdd18 vss tankp tankn ck800 squarer
Xdiv vdd18 vss ck800 clk25 div32
.ends texlo
