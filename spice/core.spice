* core: complementary cross-coupled LC oscillator core on the 1.8 V rail (TEXLO).
* NMOS and PMOS cross-coupled pairs (lvt: VGSn + VSGp + tail stack must fit in 1.8 V at
* ss_cold, R4) on a cascoded NMOS tail mirrored 1:75 from ib_core (20 uA sourced into ib_core
* by bias) = 1.5 mA. Current-limited: the tank's differential peak is about
* (4/pi)*Itail*Rp, Rp = L/(R*C) ~ 500 ohm -> ~0.9 V, below the rail-set limit at every corner.
* Reference: ib_core -> Rb -> nd; M1 (gate nd) under cascode MC1 (gate ib_core). Rb lifts the
* cascode gate by I*Rb above VGS(M1), which sets Vds(M1) = Vds(MT) ~ 0.25 V (wide-swing
* cascode, resistor-biased: one input current, and M1 and MT see the same Vds, so the 1:75
* ratio holds without CLM error). ib_core sits at VGS + I*Rb: 1.09 V tt, 1.18 V ss_cold,
* 1.01 V ff_hot (op), not one VGS: the bias block's PMOS output keeps >= 0.6 V of Vsd.
* Second cut (review C4): wider pairs (NMOS 60, PMOS 160) lift the tank common mode by 60 mV
* and give the tail stack about 0.57-0.61 V at the lowest point of ns over a cycle; a 1 pF MIM
* on the cascode gate (ib_core) holds it against MCT's 2f0 gate-drain kick (with the bias
* block's 10 kohm series resistor a 16 MHz low-pass). ib_core now rises +0.45 %/K (bias), so
* the tail is 1.0-2.0 mA over -40..105 C at tt.
* Measured (scratch transients, real bias, ideal 1.8 V rail, code 512): least Vds - Vdsat over
* a cycle of MT / MCT at -40, 27, 105 C: tt 80/355, 146/223, 224/70 mV; ss 73/207, 139/116,
* 212/-8 mV; ff 89/412, 152/222, 223/41 mV. Short of the 80 mV target at 105 C (MCT) and at
* ss, -40 C (MT): I*Rb follows ib_core's +0.45 %/K, so Vds(MT) grows 0.22 V over the range
* while ns stays flat (0.58-0.59 V at its lowest). Open: Rb from a current without that TC,
* or the cascode gate from a replica of the tail node.
* Device junctions (ad as pd ps) as drawn: finger width Wf = W/nf, 0.29 um diffusions,
* drains on the inner strips (ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29, pd/ps
* the matching perimeters).
* Ports: vdd18 vss ib_core tankp tankn
.subckt core vdd18 vss ib_core tankp tankn
* --- tail reference
* Rb: 20 uA x 18.6 kohm = 0.37 V: Vds(M1) = Vds(MT) = VGS(M1) + I*Rb - VGS(MC1) ~ 0.27 V at tt,
* shared so that both MT and its cascode MCT keep Vds - Vdsat >= 50 mV from ss_cold (MCT
* tightest: low tank common mode) to ff_hot (MT tightest: low VGS(M1)); res_high_po 325 ohm/sq,
* w 1, l 56 (56 squares + head).
XRb ib_core nd vss sky130_fd_pr__res_high_po w=1 l=56
* M1: gm/ID 15 at L 0.5 (nfet_01v8 table): 3.13 uA/um -> 20 uA in W 6.4 (one finger, the
* tail's finger width); Vdsat ~0.1 V.
XM1 nx1 nd vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* MC1: gm/ID 15 at L 0.25 (nfet_01v8 table): 6.96 uA/um -> 20 uA in W 3 (6.7 uA/um).
XMC1 nd ib_core nx1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- tail: 75 fingers of each reference device = 1.5 mA
* MT: 75 x (6.4/0.5) fingers, same density as M1: gm/ID 15 at L 0.5, 3.13 uA/um.
XMT ntx nd vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=75 ad=70.53 as=70.53 pd=508.4 ps=508.4
* MCT: 75 x (3/0.25) fingers, same density as MC1 (gm/ID 15 at L 0.25).
XMCT ns ib_core ntx vss sky130_fd_pr__nfet_01v8 w=225 l=0.25 nf=75 ad=33.06 as=33.06 pd=250 ps=250
* --- NMOS cross-coupled pair, halves as separate instances (they draw apart)
* gm/ID 12 at L 0.15 (nfet_01v8_lvt table): 25.2 uA/um -> 0.75 mA (DC, each) in W 30;
* W 60 (12.5 uA/um, gm/ID ~15) for a lower VGS, so ns sits higher and the tail stack keeps
* its headroom at ss and 105 C (C4); 12 fingers of 5 um.
XMN1 tankp tankn ns vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.5 ps=74.1
XMN2 tankn tankp ns vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.5 ps=74.1
* --- PMOS cross-coupled pair (lvt: standard pfet_01v8 needs VSG ~1.1 V at L >= 0.25)
* gm/ID 6.5 at L 0.35 (pfet_01v8_lvt table): ~7 uA/um -> 0.75 mA in W ~100 (VSG ~0.6 V);
* W 160 (4.7 uA/um, gm/ID ~7.5, VSG ~0.53 V) lifts the tank common mode, and so ns, by
* ~60 mV (op: 1.24 V against 1.18 V), gm ~5.6 mS. Start-up: (gmn + gmp)/2 against ~2.5 mS of
* tank loss (Rp ~400 ohm with the array): margin about 3. 32 fingers of 5 um.
XMP1 tankp tankn vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XMP2 tankn tankp vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* --- cascode-gate decoupling: 1 pF (22 x 22 um MIM, 2 fF/um2) against MCT's Cgd (~70 fF):
* the 2f0 ripple of ns reaches ib_core attenuated ~15x, so it no longer rectifies into a
* shift of the cascode bias.
XCcg ib_core vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- schematic wire load: tank routes from the pairs to the coil and the array, about
* 150 um of wide top metal each at ~0.13 fF/um -> 20 fF a node (goes once drawn).
Cwp tankp vss 20f
Cwn tankn vss 20f
.ends core
