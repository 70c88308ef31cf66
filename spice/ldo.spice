* ldo -- TEXLO low-dropout regulator: VDD33 (2.7-3.6 V) -> VDD18 = 1.5*VREF = 1.8 V, 0.23-3 mA.
* g5v0d10v5 devices only (every node may see VDD33). Five-transistor OTA (NMOS pair, PMOS
* mirror) drives a PMOS pass device; Miller capacitor with nulling resistor from the pass gate to
* VDD18 (R2). The OTA tail is mirrored from a resistor fed by VREF, not from a beta multiplier on
* VDD33 (R1). Until that tail conducts, a weak PMOS holds the pass gate at VDD33 (R1) and the pass
* device is off. The hold releases when en, charged through ren, turns xmpu off; the OTA then
* slews the pass gate on its tail. VDD18 rises only after the hold releases, some time after VREF
* (ldo bench, VDD33 and VREF ramped together over 1 us: VDD18 first at 1.75 V at 1.21 / 1.88 /
* 0.79 us at tt / ss_cold / ff_hot, the clean-clone CI run of cf017af).
* A copy of the pass current adds to the OTA tail (8 x 1/91 of it, less an offset), so the loop's
* unity-gain frequency rises with the load as the output pole gm_p/(2 pi 100 pF) does: about
* 18 MHz at the 2.3 mA running load, where VDD18 is within 0.1 mV 45 ns after a 0.1 mA step
* (10 ns edge) begins, while at 0.1x, output pole near 11 MHz, the tail grows by only a third.
* Sizes from build/gmid/nfet_g5v0d10v5.csv and pfet_g5v0d10v5.csv (tt, 27 C).
* Diffusion 0.29 um each side of a finger: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* Loop probe: vlb (0 V) and ilb (0 A) sit in the feedback wire; instance parameters vac and iac
* give them AC magnitudes for the loop-gain bench (Middlebrook's double injection). Both are
* zero in the macro.
.subckt ldo vdd33 vss vref vdd18 vac=0 iac=0

* --- OTA bias from VREF -------------------------------------------------------------------
* rref: (1.2 V - VGS 0.80)/4 uA at tt; res_high_po 0.69 wide, R = 409 + 471*(l + 0.247).
xrref vref nb vss sky130_fd_pr__res_high_po w=0.69 l=210
* gm/ID ~20 at L 2 (weak inversion, nfet_g5v0d10v5 table) so VGS sits low and the drop on rref
* stays large at ss, -40 C: 4 uA over W 64 = 0.06 uA/um.
xmr nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* base tail 7.5 x the reference: 31 uA at tt, 21 uA at ss, -40 C (>= 20 uA, R2); xmr's density.
xmt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=30 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- load-tracking tail ----------------------------------------------------------------------
* xms is one finger of the pass device (same gate, source at VDD33 through xml, bulk on its own
* source): 27.5 uA at 2.5 mA through the pass device (1/91; gm/ID 11.6 as the pass device's 11.1).
* xmc, gate on the divider's 0.6 V tap, holds xms's drain at 1.69 V, near VDD18, so xms's VSD
* follows the pass device's with VDD33 (without it line_mv was 1.7 x larger at ff, 105 C).
xms sd pg sl sl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc sa fbm sd sd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* limit: xmpl (4 uA from xmnl, gm/ID 11.5 at L 2) and xml (40 x) let xms draw at most about
* 160 uA at tt, 100 uA at ss, -40 C when the pass gate falls in dropout (iq 0.57 mA at VDD33
* 1.8 V, tt); at 27.5 uA xml drops 14 mV. Its own diode, not xmpd: 20 fingers of xml on pd
* held the R1 release until 2.3 us at ss, -40 C.
xmnl pl nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpl pl pl vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml sl pl vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
* xmoff takes the first 4 uA (4 x the reference unit), so at 0.1x (5.6 uA sensed) the tail grows
* by only 11 uA and the light-load crossing stays below that load's output pole.
xmoff sa nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* xna (gm/ID 13.4 at L 2, 0.36 uA/um) and xmta (8 x) add 178 uA to the tail at 1x, 227 uA at 1.3x.
* rf 200 kOhm with xmta's gate (2.1 pF) filters the copy at 0.4 us: unfiltered, the copy
* closed a fast positive loop (pg -> xms -> tail -> xm2 -> pg) that rang at 25 MHz after a step.
xna sa sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrf sa sf vss sky130_fd_pr__res_high_po w=0.69 l=423.5
xmta tail sf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=32 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- five-transistor OTA ------------------------------------------------------------------
* pair: 104 uA a side at 1x -> W 240: gm/ID 12.8 at L 2 (nfet table, 0.43 uA/um), gm 1.36 mS,
* gm/gds 1460, Cgg 1.0 pF; gm/ID 17.8 at 0.1x (21 uA). W 320 cost 2-9 deg of margin.
* fb on the diode side: VDD18 high -> pg high -> pass device less on.
xm1 d1 fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 pg vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror W 200 at L 4 (pfet table: 0.52 uA/um, gm/ID 5.7, gm/gds 330 at 1x): VSG 1.35 V keeps
* xm4 at 1.07 V (the pass device's VSG) saturated; W 100 (1.04 uA/um) gave 4-6 x the line shift
* and 2.4 x the load shift; L 8 lost regulation at ff, 105 C (line_mv -880).
xm3 d1 d1 vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 pg d1 vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- pass device ----------------------------------------------------------------------------
* gm/ID 10 at L 0.5 (pfet table, 1.8 uA/um): 3 mA (1.3x load) -> W 1600; 80 fingers of 20.
* Vsd 0.9 V at VDD33 2.7 V leaves it saturated at ss, -40 C.
xmp vdd18 pg vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=80 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Miller compensation (R2) --------------------------------------------------------------
* cc 6 pF: (2/3) gm1/(2 pi cc) = 24 MHz at 1x, 7 MHz at 0.1x; 5 pF split the poles less (4-6
* deg off pm_light). rz 950 Ohm (> 1/gm_p = 36 Ohm at 1x, 140 Ohm at 0.1x) puts the zero near
* 29 MHz. A zero fz slows the closed loop's main pole to fu*fz/(fu + fz): 11 MHz here, 2.2 MHz
* with the former 4.4 kOhm (fz 6 MHz, fu 3.4 MHz), the 45-60 ns tail. 850 Ohm left ff, 105 C
* 0.05 mV under at 50 ns; 1100 Ohm cost 5 deg at 1.3x, ss, -40 C.
xrz pg nz vss sky130_fd_pr__res_high_po w=0.69 l=0.9
xcc nz vdd18 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* --- feedback divider 1:2, res_high_po (VDD18 = 1.5*VREF) ----------------------------------
* three equal 3 kOhm units (200 uA from VDD18): one on top, two below. Thevenin 2 kOhm with the
* pair's gate (1.0 pF) puts fb's pole near 80 MHz (120 kOhm units with a W 320 pair: 12 deg);
* the 200 uA also keeps the output pole above 10 MHz at 0.1x load. W 2 (R = 160 + 162.5*(l +
* 0.247)) for 34 um2 a unit.
xrd1 vdd18 fbs vss sky130_fd_pr__res_high_po w=2 l=17.23
xrd2 fbs fbm vss sky130_fd_pr__res_high_po w=2 l=17.23
xrd3 fbm vss vss sky130_fd_pr__res_high_po w=2 l=17.23
* loop probe (zero in use)
vlb fb fbs dc 0 ac {vac}
ilb vss fb dc 0 ac {iac}

* --- pass-gate hold until the OTA tail conducts (R1) ---------------------------------------
* xmnd copies 1/4 of the reference (1 uA) into the diode xmpd; xm6 (8x xmpd) lifts en through
* ren once bias flows, turning xmpu off. With no bias, ren holds en at vss and xmpu pulls pg
* to VDD33. xmpu is long and narrow, so once off it leaks far less than the OTA's 18 uA.
xmnd pd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpd pd pd vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 en pd vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ren 1 MOhm: 8 uA x 1 MOhm would be 8 V, so xm6 ends in triode with en within 0.1 V of VDD33
* at every corner (a 3 uA copy left en 1.2 V low at ss, -40 C, 3.6 V: xmpu leaked 0.7 uA).
xren en vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
xmpu pg en vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- supply-ramp feed-forward into the pass gate --------------------------------------------
* While VDD33 rises at S (up to 3.6 V/us) the regulating loop must lift pg at S, and cc alone
* then takes cc*S = 29 uA, near all of the OTA tail: VDD18 followed the ramp to 2.09 V.
* xcs (4 pF) takes cs*S through the diode xmfd; xmff (2.5x) returns 10 pF*S into pg, a little
* more than cc*S, so the ramp itself feeds cc and pg rides up with VDD33 (1.5x gave 1.95 V at
* ff, 105 C, light load; 3x left VDD18 slower at ss, -40 C). With VDD33 steady xcs carries no
* current and xmfd, xmff are off: no effect on regulation or on the loop.
xmfd fs fs vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmff pg fs vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcs fs vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* --- VDD18 decoupling ----------------------------------------------------------------------
* 100 pF MIM, 20 units of 50 x 50: the squarer and divider draw about 0.9 pC each 800 MHz
* cycle, which the loop (a few MHz) can't follow; 100 pF keeps that ripple near 9 mV.
xcd vdd18 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=20
.ends ldo
