* tank: TEXLO tank capacitance between tankp and tankn (differential), 10-bit trim array.
* Code 0 = least capacitance (highest frequency). All capacitors are cap_mim_m3_1 or
* accumulation-mode MOS varactors (cap_var_lvt); 01v8 MOS only as switches and drivers.
*   fc9..fc5  coarse, binary: 16/8/4/2/1 unit cells. A unit cell is 12 copies a side of ONE
*             MIM geometry (2.18 x 2.18 um: 2 fF/um2 x 2.33^2 = 10.86 fF), each a separate
*             instance, in series with an NMOS switch between the two sides.
*   fc4..fc0  fine, binary: 16/8/4/2/1 fine cells a side. A fine cell is ONE MIM unit (the same
*             geometry) in series with a cap_var_lvt whose n-well is switched between 1.8 V
*             (depletion, least C) and 0 V (accumulation) by the bit's inverter.
*   varactor branch: tank_var a side, a MIM in series with a cap_var_lvt, gate biased at vg,
*             n-well on vctrl (R5), biased near its C-V centre (vg - vctrl = +0.287 V, C2, D1): C falls
*             as vctrl rises, 156 / 119 / 135 ppm of frequency per mV at tt / ss_cold / ff_hot.
*   fixed MIM: two plates that set the span's centre (below).
* Sizes at tt (AC at 800 MHz, tank alone, tank nodes at 1.15 V): LSB 1.57 fF, coarse unit
* 31.7 LSB (carry 31->32 = 0.6 LSB), span code 0..1023 1.59 pF, tank-alone Q 81 at code 1023
* (116 at code 0). In the oscillator (benches/lco.sp, tt, first circuit): 880.8 MHz at code 0, 723.5 MHz at
* 1023, steps 98..226 ppm.
* Coarse/fine tracking (R6). The coarse unit follows the MIM (Ca +-11.5 %, dw +-0.095 um
* on a 2.33 um plate) and the switch junctions: about +25 %/-20 % at ss_cold/ff_hot.
* The fine cell's bridge node needs a DC path to va (R7): a res_high_po with R >> the
* bridge's reactance, whose poly-to-substrate capacitance (about 4 fF) sits on the bridge and
* moves with the cap corner like the MIM, while the varactor moves the other way (tox +6 %).
* At the geometric mean of the varactor's two states that capacitance cuts the on/off ratio
* at cap high: the LSB moved only +13 %/-16 % against the unit's +25 %/-20 % (carry 31->32 at
* +3.8 LSB at ss_cold, AC: about 900 ppm). The fine varactor is therefore sized 2.6 x above
* the geometric mean (w 6.83 um): the LSB's sensitivity to the MIM is then about 1.35 and to
* the varactor scale about -0.35, and the unit/LSB ratio holds within +3 %/-0 % over tt,
* ss_cold and ff_hot (AC carry 0.62 / 0.55 / 1.65 LSB; in the oscillator the 31->32 step is
* 98 / 183 / 207 ppm). The varactor's C is flat in both states (accumulation at Vgw +0.9 V,
* depletion at -0.9 V), so swing and temperature barely move it. This departs from the letter
* of R6 (MOS sensitivity 1/10 of the MIM's): see the report.
* DC paths (R7): fine bridges through res_high_po to va, varactor gates to vg; coarse off-switch
* nodes through res_high_po + a PMOS switch to va when off (the poly on the node side, so the
* PMOS only carries the poly's current and cannot rectify the swing), and through the NMOS
* pull-downs to 0 V when on. Every off node sits at va (0.9 V) and swings +-0.45 V: no junction
* forward-biases.
* Per-bit devices that are not capacitance-defining (switches, pulls, fine varactors) are one
* instance with m = number of units, so every bit scales exactly; the MIM units are separate
* instances (independent mismatch draws).
* Ports: vdd18 vss tankp tankn vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
*
* --- coarse unit cell: 12 MIM units a side (10 until the drawn tank: docs/failures.md, item 75), tankp -> a, tankn -> b (c0, the top plate: capm,
* --- via3 to met4, on the tank node; the met3 bottom plate, with its extracted substrate
* --- capacitance, on the switch node a / b, as drawn in layout/draw_core.py)
.subckt tank_cu tankp tankn a b
XCp0 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp1 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp2 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp3 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp4 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp5 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp6 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp7 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp8 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp9 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp10 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCp11 tankp a sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn0 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn1 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn2 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn3 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn4 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn5 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn6 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn7 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn8 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn9 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn10 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XCn11 tankn b sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
.ends tank_cu
*
.subckt tank vdd18 vss tankp tankn vctrl vg va fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
* --- fine bits. Cell: MIM unit tank -> f (bridge; top plate on the tank node, met3 bottom plate
* --- on f), cap_var_lvt gate f, n-well w (bit's inverter
* --- output: 1.8 V when the bit is 0 = depletion, least C), substrate vss. The p and n halves share
* --- the well, a differential virtual ground, so the minimum inverter does not load the tank.
* --- cap_var_lvt w 6.83 l 1.0: about 58 fF accumulated / 7.9 fF depleted (model card).
* --- Bridge DC path: res_high_po 0.35 x 352 um (~360 kOhm a cell, 40 x the bridge's 9 kOhm at
* --- 800 MHz; its poly capacitance is part of the sizing above), m = cells of the bit.
* fine bit 0: 1 cell(s) a side
XIn0 w0 fc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp0 w0 fc0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF0p0 tankp f0p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV0p f0p w0 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=1
XRf0p f0p va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=1
XF0n0 tankn f0n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV0n f0n w0 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=1
XRf0n f0n va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=1
* fine bit 1: 2 cell(s) a side
XIn1 w1 fc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp1 w1 fc1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1p0 tankp f1p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF1p1 tankp f1p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV1p f1p w1 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=2
XRf1p f1p va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=2
XF1n0 tankn f1n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF1n1 tankn f1n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV1n f1n w1 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=2
XRf1n f1n va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=2
* fine bit 2: 4 cell(s) a side
XIn2 w2 fc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp2 w2 fc2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2p0 tankp f2p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2p1 tankp f2p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2p2 tankp f2p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2p3 tankp f2p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV2p f2p w2 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=4
XRf2p f2p va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=4
XF2n0 tankn f2n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2n1 tankn f2n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2n2 tankn f2n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF2n3 tankn f2n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV2n f2n w2 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=4
XRf2n f2n va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=4
* fine bit 3: 8 cell(s) a side
XIn3 w3 fc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp3 w3 fc3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3p0 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p1 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p2 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p3 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p4 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p5 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p6 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3p7 tankp f3p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV3p f3p w3 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=8
XRf3p f3p va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=8
XF3n0 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n1 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n2 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n3 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n4 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n5 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n6 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF3n7 tankn f3n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV3n f3n w3 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=8
XRf3n f3n va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=8
* fine bit 4: 16 cell(s) a side
XIn4 w4 fc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp4 w4 fc4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF4p0 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p1 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p2 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p3 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p4 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p5 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p6 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p7 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p8 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p9 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p10 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p11 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p12 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p13 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p14 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4p15 tankp f4p sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV4p f4p w4 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=16
XRf4p f4p va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=16
XF4n0 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n1 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n2 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n3 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n4 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n5 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n6 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n7 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n8 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n9 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n10 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n11 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n12 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n13 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n14 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XF4n15 tankn f4n sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XV4n f4n w4 vss sky130_fd_pr__cap_var_lvt w=6.83 l=1.0 m=16
XRf4n f4n va vss sky130_fd_pr__res_high_po w=0.35 l=352 m=16
* --- coarse bits: n unit cells on the bit's nodes a/b, and per unit (m = n):
* --- switch nfet_01v8 w 8 l 0.15 between a and b (gate = bit; VGS 1.8 V: about 50 ohm, unit Q ~ 60;
* ---   its drain junctions, about 4 fF a side, are most of the off-state residue);
* --- pull-downs nfet_01v8 w 0.5 to vss (DC level 0 V when on, switch VGS = 1.8 V);
* --- off-state pulls: res_high_po 0.35 x 215 um (~200 kOhm; 20 ns with the node's 110 fF, loss
* ---   < 1 % of the tank's) then pfet_01v8_lvt w 1.0 l 0.35 (gate = bit: on when off) to va.
* --- Drawn (layout/draw_core.py, coarse_slices) as 31 identical slices, each one tank_cu with
* --- its own XMs, XMd, XRu and XMu; a bit's slices stand side by side and its nets run in strips
* --- that every slice draws, so each bit's switch-node wiring grows with its unit count (the
* --- extracted a_k / b_k wiring a unit cell is equal across bits 5..9 within 0.05 fF).
* coarse bit 5: 1 unit cell(s)
XU5_0 tankp tankn a5 b5 tank_cu
XMs5 a5 fc5 b5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMd5a a5 fc5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XRu5a a5 u5a vss sky130_fd_pr__res_high_po w=0.35 l=215 m=1
XMu5a u5a fc5 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMd5b b5 fc5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XRu5b b5 u5b vss sky130_fd_pr__res_high_po w=0.35 l=215 m=1
XMu5b u5b fc5 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* coarse bit 6: 2 unit cell(s)
XU6_0 tankp tankn a6 b6 tank_cu
XU6_1 tankp tankn a6 b6 tank_cu
XMs6 a6 fc6 b6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XMd6a a6 fc6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XRu6a a6 u6a vss sky130_fd_pr__res_high_po w=0.35 l=215 m=2
XMu6a u6a fc6 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMd6b b6 fc6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XRu6b b6 u6b vss sky130_fd_pr__res_high_po w=0.35 l=215 m=2
XMu6b u6b fc6 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* coarse bit 7: 4 unit cell(s)
XU7_0 tankp tankn a7 b7 tank_cu
XU7_1 tankp tankn a7 b7 tank_cu
XU7_2 tankp tankn a7 b7 tank_cu
XU7_3 tankp tankn a7 b7 tank_cu
XMs7 a7 fc7 b7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMd7a a7 fc7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XRu7a a7 u7a vss sky130_fd_pr__res_high_po w=0.35 l=215 m=4
XMu7a u7a fc7 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMd7b b7 fc7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XRu7b b7 u7b vss sky130_fd_pr__res_high_po w=0.35 l=215 m=4
XMu7b u7b fc7 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* coarse bit 8: 8 unit cell(s)
XU8_0 tankp tankn a8 b8 tank_cu
XU8_1 tankp tankn a8 b8 tank_cu
XU8_2 tankp tankn a8 b8 tank_cu
XU8_3 tankp tankn a8 b8 tank_cu
XU8_4 tankp tankn a8 b8 tank_cu
XU8_5 tankp tankn a8 b8 tank_cu
XU8_6 tankp tankn a8 b8 tank_cu
XU8_7 tankp tankn a8 b8 tank_cu
XMs8 a8 fc8 b8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
XMd8a a8 fc8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XRu8a a8 u8a vss sky130_fd_pr__res_high_po w=0.35 l=215 m=8
XMu8a u8a fc8 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMd8b b8 fc8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XRu8b b8 u8b vss sky130_fd_pr__res_high_po w=0.35 l=215 m=8
XMu8b u8b fc8 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* coarse bit 9: 16 unit cell(s)
XU9_0 tankp tankn a9 b9 tank_cu
XU9_1 tankp tankn a9 b9 tank_cu
XU9_2 tankp tankn a9 b9 tank_cu
XU9_3 tankp tankn a9 b9 tank_cu
XU9_4 tankp tankn a9 b9 tank_cu
XU9_5 tankp tankn a9 b9 tank_cu
XU9_6 tankp tankn a9 b9 tank_cu
XU9_7 tankp tankn a9 b9 tank_cu
XU9_8 tankp tankn a9 b9 tank_cu
XU9_9 tankp tankn a9 b9 tank_cu
XU9_10 tankp tankn a9 b9 tank_cu
XU9_11 tankp tankn a9 b9 tank_cu
XU9_12 tankp tankn a9 b9 tank_cu
XU9_13 tankp tankn a9 b9 tank_cu
XU9_14 tankp tankn a9 b9 tank_cu
XU9_15 tankp tankn a9 b9 tank_cu
XMs9 a9 fc9 b9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XMd9a a9 fc9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XRu9a a9 u9a vss sky130_fd_pr__res_high_po w=0.35 l=215 m=16
XMu9a u9a fc9 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMd9b b9 fc9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XRu9b b9 u9b vss sky130_fd_pr__res_high_po w=0.35 l=215 m=16
XMu9b u9b fc9 va vdd18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* --- varactor branch (C2): one tank_var (below) a side; wells on vctrl, gates on vg.
Xvbp tankp vctrl vg vss tank_var
Xvbn tankn vctrl vg vss tank_var
* --- fixed MIM: two plates in antiparallel (XCf0's top plate on tankp, XCf1's on tankn, each
* --- bottom plate on the other tank node, for symmetry), 2 x 2 fF/um2 x 17.46^2 = 2 x 0.610 pF
* --- (the model adds dw 0.15 um to the drawn side). It sets the span's centre, the one figure
* --- that the steps and the compensation leave free: code 0 must reach 824 MHz at the die with
* --- the most capacitance (ff transistors with res and cap high: the MIM +12.7 %, the
* --- transistors' capacitance up) and code 1023 776 MHz at the die with the least (ss with res
* --- and cap low), and the side is chosen for about equal margins at those two crossed corners
* --- (signoff/crossed.toml; README, Trim range).
XCf0 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=17.31 l=17.31
XCf1 tankn tankp sky130_fd_pr__cap_mim_m3_1 w=17.31 l=17.31
.ends tank
*
* --- varactor branch, one side (C2): tank node t -> MIM -> gate node v; cap_var_lvt gate v, n-well
* --- on vctrl; v biased at vg through res_high_po. First biased at the centre of its C-V
* --- transition at 27 C (vg - vctrl = +0.25 V at tt), where dC/dV peaks, so the compensation's gain
* --- moves least with corner; now +0.287 V, placed for the residual's curvature once the pairs were
* --- resized (spice/vctrl.spice, reference divider). The slope range comes from the branch's share
* --- of the tank, not from a large swing (vg - vctrl moves about 30..40 mV either way over
* --- -40..105 C at the dies' slope codes).
* --- cap_var_lvt w 5 l 0.5 x 188 (470 um2, 4 x the first circuit's): AC at 800 MHz, tt, Vgw
* --- +0.25 V: branch 1.38 pF, dC/dV 3.8 pF/V a side (benches/varactor.sp).
* --- MIM 42.56 x 42.56 um (2 fF/um2 x 42.71^2 = 3.65 pF): 4 x C_var at Vgw = 0 (R5), 1.6 x at the
* --- bias point; the tank's swing reaches the varactor at about 0.6 of its amplitude.
* --- gate resistor res_high_po 4 x 15 um (~1.3 kOhm): ~30 x the gate node's reactance at 800 MHz
* --- (~5.9 pF), so its loss stays a few % of the tank's; tau = R*C ~ 7.8 ns (the gate node's own
* --- settling after a charge step, whatever drives vg).
.subckt tank_var t vctrl vg vss
XCc t v sky130_fd_pr__cap_mim_m3_1 w=42.56 l=42.56
* 188 drawn fingers; each finger carries the model's fixed gate and well capacitance (about
* 0.15 fF each), so against the one-device vm form C is +0.67 / +1.6 / +0.36 % and dC/dV
* -0.92 / -1.0 / -0.80 % at tt / ss_cold / ff_hot (varactor bench, branch alone, signoff sim runs).
XV v vctrl vss sky130_fd_pr__cap_var_lvt w=5.0 l=0.5 m=188
XR v vg vss sky130_fd_pr__res_high_po w=4 l=15
.ends tank_var
