* squarer: differential-to-rail 800 MHz clock from the tank nodes (TEXLO clock path).
* Two identical AC-coupled, self-biased inverter chains, one on each tank node, so tankp and
* tankn see the same load. AC coupling rather than a differential pair: the tank common mode
* runs 0.6 ... 1.2 V over corners and amplitude, and at ss_cold neither an NMOS pair
* (VGS + tail Vdsat > 0.6 V) nor a PMOS pair (VSG + tail Vdsat > 1.8 - 1.2 V) keeps its tail
* in saturation at both ends. The coupling capacitor takes no DC from the tank, so the
* squarer cannot set the tank's common mode. Each first inverter is held at its own trip point
* by a res_high_po from its output (no DC current flows in it), so the AC-coupled sine is
* sliced at its mean whatever the amplitude: the duty cycle stays near 50%. A weak
* cross-coupled pair between the two chains' second outputs forces them complementary,
* which pulls the crossing to the middle of the two slopes and trims the duty cycle further.
* ck800 comes from the n-side chain; the p-side has an equal dummy final stage.
* Load on each tank node (tt, first-order): Cc 53 fF in series with about 9 fF of inverter
* input (Cgg + Miller) -> about 8 fF (the clock bench reads 6.3 fF from the drive current),
* plus the MIM bottom plate once extracted; limit 50 fF.
* Current from VDD18 (clock bench, 0.9 V drive): 105 uA at tt, 96 ss_cold, 143 ff_hot, under
* the 0.3 mA budget; it slices 0.15 V peak at ss_cold, so the rest of the budget is left
* unspent (it would buy slicer gm, i.e. jitter, if the model's estimate asks for it).
* Ports: vdd18 vss tankp tankn ck800
.subckt squarer vdd18 vss tankp tankn ck800
* --- coupling capacitors: one MIM unit each, c0 (met3 bottom plate) on the tank so its
* --- substrate parasitic loads the tank (large C) and not the inverter input.
* 5 x 5 um: 2 fF/um2 x 5.15^2 = 53 fF; input divider 53/(53+9) = 0.85 of the tank swing
XCcp tankp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcn tankn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- self-bias resistors, output to input: 0.35 x 200 um res_high_po = about 195 kOhm (317 Ohm/sq).
* With Cc 53 fF + Cin 9 fF the high-pass corner is 13 MHz (Miller-reduced by the first
* stage gain ~6: still below 100 MHz, 0.8 GHz passes with < 2% loss); bias settles in ~12 ns.
XRfp ap bp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRfn an bn vss sky130_fd_pr__res_high_po w=0.35 l=200
* --- first inverters (slicers), L 0.15 for fT. Trip point near 0.85 V where the currents
* --- match: nfet_01v8 table L 0.15, VGS 0.85: about 33 uA/um; pfet_01v8 table L 0.15,
* --- VSG 0.95: about 13 uA/um -> Wp/Wn about 2.5. Wn 0.84 -> about 28 uA per side at tt;
* --- gm/ID about 9 (n) + 7 (p) -> gm about 0.45 mS, gain ~6 at 0.8 GHz into ~12 fF.
XM1np bp ap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM1pp bp ap vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1nn bn an vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM1pn bn an vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* --- second inverters: same Wp/Wn ratio as the slicer so their trip point matches its bias
* --- (the slicer output's mean sits at that point); x1.5 for gain into the latch and stage 3.
XM2np cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM2pp cp bp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.914 as=0.914 pd=6.88 ps=6.88
XM2nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM2pn cn bn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.914 as=0.914 pd=6.88 ps=6.88
* --- weak cross-coupled inverters cp <-> cn: minimum devices, about 1/3 of stage 2's drive
* --- (id_w at |VGS| 1.8, L 0.15: n 452 uA/um, p 151 uA/um), so they align, never hold, edges.
XM3pa cn cp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3na cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3pb cp cn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3nb cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- output stage: rail-to-rail drive for ck800 (div32: 5 fF wire + 5.5 fF gates = 10.5 fF).
* --- Full swing in: Wp/Wn 3 from id_w at |VGS| 1.8 (452/151) for equal edges. ck800 is in
* --- phase with tankp (tankn -> an -> bn -> cn -> ck800: three inversions).
XM4n ck800 cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4p ck800 cn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- dummy output stage on the p-side chain: same load on cp as on cn (balanced latch).
XM4nd dd cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4pd dd cp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends squarer
