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
* Measured (benches/lco.sp, code 512): tail 1.50 mA tt / 1.52 ss_cold; mean Vds - Vdsat of MT
* and MCT 147/244 mV tt, 199/102 mV ss_cold; differential peak 0.87 V tt, 0.90 V ss_cold.
* Small-signal at the op (AC, 800 MHz): 0.20 pF differential (wire load included), -6.5 mS tt
* (-5.4 mS ff_hot) against ~2.3 mS of tank loss at code 1023: start-up margin > 2.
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
* W 40 (gm/ID ~13, 10 mS) for VGS headroom at ss_cold; 8 fingers of 5 um.
XMN1 tankp tankn ns vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN2 tankn tankp ns vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* --- PMOS cross-coupled pair (lvt: standard pfet_01v8 needs VSG ~1.1 V at L >= 0.25)
* gm/ID 6.5 at L 0.35 (pfet_01v8_lvt table): ~7 uA/um -> 0.75 mA in W ~100 (VSG ~0.6 V),
* gm ~4.9 mS. Start-up: (gmn + gmp)/2 ~ 7.5 mS against ~2.5 mS of tank loss (Rp ~400 ohm
* with the array): margin 3.
XMP1 tankp tankn vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMP2 tankn tankp vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* --- schematic wire load: tank routes from the pairs to the coil and the array, about
* 150 um of wide top metal each at ~0.13 fF/um -> 20 fF a node (goes once drawn).
Cwp tankp vss 20f
Cwn tankn vss 20f
.ends core
