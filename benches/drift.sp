TEXLO drift bench: the oscillator's native frequency drift, v_ctrl held at its 27 C value
* Review C2: the oscillator (lco) with its real bias block on an ideal rail at the corner's vdd18,
* the die's frequency code, and vctrl, vg and va held by ideal sources at the values that the
* vctrl block gives at 27 C at this corner (a second bias + vctrl pair, unconnected to the
* oscillator, is solved at 27 C first). The tank frequency is then read at -40, 27 and 105 C,
* each from its own operating point and a kick, over two 16-period windows from 120 ns at the
* frequency benches' maxstep, corrected for the step (freq.py's measure, as the frequency benches). Prints f_m40_mhz, f_27_mhz, f_105_mhz, the chord
* drift_ppm_k = (f(105) - f(-40))/f(27)/145 K and bow_ppm, f(27) less the chord at 27 C, in ppm.
* Temperature by option temp: ngspice-45 re-evaluates the kit's expressions of temper (the
* varactor's series resistance) on option temp; this deck read at -40 C and at 27 C gave the
* same three frequencies to 1 Hz (tt). The apportioned drift, one deck a temperature and five
* points, with the squarer's load: benches/drift_parts.sp.
.include $ROOT/trim/codes.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tank.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/lco.spice
.param fc = {fcode}
.param sc = 16
Vdd18 vdd18 0 {vdd18}
* the oscillator with its bias
Xbias vdd18 0 ib_core ib_vctrl bias
Xdv ib_vctrl ib_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc vctrl 0 0.9
Vvg vg 0 1.15
Vva va 0 0.9
Xlco vdd18 0 ib_core vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 tankp tankn lco
* the reference pair: bias + vctrl at mid slope code, read at 27 C only
Xbias2 vdd18 0 ibc2 ibv2 bias
Xdc2 ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* named Xvctrl, as in the macro, so that the start values of benches/opstart.inc (its slope bits
* are expressions of sc, which ngspice refuses on a node that does not exist) find its nodes
Xvctrl vdd18 0 ibv2 sc4 sc3 sc2 sc1 sc0 vctrl2 vg2 va2 vctrl
.include $ROOT/benches/codes.inc
.include $ROOT/benches/tstep.inc
Ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 1n 1)
* operating-point start values of the frequency benches (benches/opstart.py)
.include $ROOT/benches/opstart.inc
.control
option method=trap
set wr_singlescale
option temp=27
op
let v1 = v(vctrl2)
let v2 = v(vg2)
let v3 = v(va2)
echo "vctrl_27_v = $&v1"
echo "vg_27_v = $&v2"
echo "va_27_v = $&v3"
alter vvc dc = $&v1
alter vvg dc = $&v2
alter vva dc = $&v3
echo "$&tstep" > tstep.txt
foreach t -40 27 105
  option temp=$t
  save tankp tankn
  tran $&tstep 163n 120n $&tstep
  wrdata tank_t{$t}.txt v(tankp)-v(tankn) v(tankp)+v(tankn)
  destroy
end
.endc
.end
