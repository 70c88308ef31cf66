* ldo -- TEXLO low-dropout regulator: VDD33 (2.7-3.6 V) -> VDD18 = 1.5*VREF = 1.8 V, 0.23-3 mA.
* g5v0d10v5 devices only (every node may see VDD33). Five-transistor OTA (NMOS pair, PMOS
* mirror) drives a PMOS pass device; Miller capacitor with nulling resistor from the pass gate to
* VDD18 (R2). The OTA tail is mirrored from a resistor fed by VREF, so the loop runs as soon as
* VREF does, long before VDD33 could start a beta multiplier (R1). Until that tail conducts, a
* weak PMOS holds the pass gate at VDD33 (R1). VDD18 therefore soft-starts with VREF.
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
* tail 7.5 x the reference: 36 uA at tt, 21 uA at ss, -40 C (>= 20 uA, R2); same density as xmr.
xmt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 m=30 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- five-transistor OTA ------------------------------------------------------------------
* pair: gm/ID 15 at L 2 (nfet table, 0.24 uA/um): 17 uA -> W 80; gm 0.26 mS, gm/gds 1600.
* fb on the diode side: VDD18 high -> pg high -> pass device less on.
xm1 d1 fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 pg vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror: gm/ID 10 at L 4 (pfet table, 0.16 uA/um): 17 uA -> W 100; gm/gds 480 sets the
* OTA gain near 500 with the pair, for load regulation <= 1.5 mV at 105 C.
xm3 d1 d1 vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 pg d1 vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- pass device ----------------------------------------------------------------------------
* gm/ID 10 at L 0.5 (pfet table, 1.8 uA/um): 3 mA (1.3x load) -> W 1600; 80 fingers of 20.
* Vsd 0.9 V at VDD33 2.7 V leaves it saturated at ss, -40 C.
xmp vdd18 pg vdd33 vdd33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=80 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Miller compensation (R2) --------------------------------------------------------------
* cc 6 pF: gm1/(2 pi cc) = 7 MHz unity gain, under the light-load output pole gm_p/(2 pi 100 pF).
* rz 3 kOhm (>> 1/gm_p) turns the right-half-plane zero into a left-half-plane one near 9 MHz.
xrz pg nz vss sky130_fd_pr__res_high_po w=0.69 l=8.2
xcc nz vdd18 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* --- feedback divider 1:2, res_high_po (VDD18 = 1.5*VREF) ----------------------------------
* three equal 120 kOhm units (5 uA from VDD18): one on top, two below.
xrd1 vdd18 fbs vss sky130_fd_pr__res_high_po w=0.69 l=253.7
xrd2 fbs fbm vss sky130_fd_pr__res_high_po w=0.69 l=253.7
xrd3 fbm vss vss sky130_fd_pr__res_high_po w=0.69 l=253.7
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
