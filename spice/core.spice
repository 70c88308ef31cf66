* core: complementary cross-coupled LC oscillator core on the 1.8 V rail (TEXLO).
* NMOS and PMOS cross-coupled pairs (lvt: VGSn + VSGp + tail stack must fit in 1.8 V at
* ss_cold, R4) on a cascoded NMOS tail mirrored 1:84 from ib_core (20 uA sourced into ib_core
* by bias, +0.46 %/K) = 1.68 mA at tt, 27 C (1.2-2.3 mA over -40..105 C). Current-limited:
* the tank's differential peak is about (4/pi)*Itail*Rp; d ln(swing)/d ln(Itail) is 0.88 at
* ff_hot, 105 C (0.87 tt, 1.05 ss_cold; 1 = set by the current, 0 = by the rail).
* Tail reference (review C4, third cut): ib_core goes straight into the mirror's diode (the
* gate of M1 and MT; M1 under its cascode MC1); the cascode gate vcg is a separate node, the
* VGS of a small strongly inverted diode MB fed from the rail through R2. So:
*  - Vds(MT) = VGS(MB) - VGS(MCT) is about 0.25-0.29 V (op) at every corner and
*    temperature: it rises 30-40 mV from -40 to 105 C, with MT's Vdsat (0.07 -> 0.16 V),
*    instead of the 0.22 V that I*Rb added when Rb carried ib_core (+0.51 %/K with the
*    poly's TC); the corners move VGS(MB) and VGS(MCT) alike (within +-10 mV).
*  - vcg's charge no longer flows through the mirror: the first cut's 1 pF cascode-gate MIM
*    discharged through Rb into M1 after start-up (tail current off by ~1.5 % for ~30 ns),
*    which kept the frequency moving for 100 ns. Now a kick on vcg (MCT's Cgd as ns jumps
*    at start-up) reaches the tail only through MT's output conductance, and vcg settles with
*    1/gm(MB) x C(vcg) ~ 5 ns. No decoupling capacitor.
* Measured (benches/lco.sp: code 512, real bias, ideal 1.8 V rail, vctrl = va = 0.9 V,
* vg = 1.147 V; least Vds - Vdsat of MT / MCT over the second 32-period window from 36 ns,
* in mV; start-up margin -Re(Y_core)/Re(Y_tank) by AC at the operating point):
*            -40 C      0 C       27 C      55 C      85 C      105 C   swing  margin
*   tt      158/292   150/258   143/236   134/216   123/197   116/185   +-2.4 %  2.96..4.06
*   ss_cold 165/149   156/145   149/138   140/129   129/118   122/111   +-3.7 %  2.16..2.95
*   ff_hot  166/291   156/244   144/203   131/167   117/138   108/124   +-2.5 %  4.43..6.24
* Swing 0.83-0.87 V tt, 0.56-0.60 V ss_cold, 1.14-1.20 V ff_hot (differential peak).
* Device junctions (ad as pd ps) as drawn: finger width Wf = W/nf, 0.29 um diffusions,
* drains on the inner strips (ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29, pd/ps
* the matching perimeters 2*(Wf + 0.29) a strip).
* Ports: vdd18 vss ib_core tankp tankn
.subckt core vdd18 vss ib_core tankp tankn
* --- tail reference: ib_core into the diode (M1 under MC1), same densities as MT / MCT,
* so Vds(M1) = Vds(MT) and the 1:84 ratio holds without CLM error.
* M1: gm/ID 15 at L 0.5 (nfet_01v8 table): 3.13 uA/um -> 20 uA in W 6.4 (one finger, the
* tail's finger width); Vdsat ~0.07-0.16 V over -40..105 C.
XM1 nx1 ib_core vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* MC1: gm/ID 15 at L 0.25 (nfet_01v8 table): 6.96 uA/um -> 20 uA in W 3 (6.7 uA/um).
XMC1 ib_core vcg nx1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- cascode gate: MB diode at ~16 uA from R2 (res_high_po 1 x 138: ~45 kohm, 0.74 V).
* MB w 0.7 l 1.4: ~23 uA/um, gm/ID ~5 (strong inversion, near its zero-TC point), VGS
* ~1.1 V, so vcg moves ~30 mV over -40..105 C while VGS(MCT) falls further with the
* temperature: Vds(MT) rises 30-40 mV with MT's Vdsat (0.07 -> 0.16 V). Each 0.1 um of l
* moves Vds(MT) by ~12 mV, the same at every corner (l 1.2 left 83 mV of MT headroom at
* ff_hot, 105 C; l 1.4 takes ~25 mV from MCT, whose least is at ss_cold, 105 C).
XR2 vdd18 vcg vss sky130_fd_pr__res_high_po w=1 l=138
XMB vcg vcg vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.4 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* --- tail: 84 fingers of each reference device = 1.68 mA (1:75 left ss_cold's start-up
* margin at 1.83 at 105 C; 1:84 with the wider NMOS pair gives >= 2)
* MT: 84 x (6.4/0.5) fingers, same density as M1: gm/ID 15 at L 0.5, 3.13 uA/um.
XMT ntx ib_core vss vss sky130_fd_pr__nfet_01v8 w=537.6 l=0.5 nf=84 ad=77.95 as=79.81 pd=561.96 ps=575.34
* MCT: 84 x (3/0.25) fingers, same density as MC1 (gm/ID 15 at L 0.25).
XMCT ns vcg ntx vss sky130_fd_pr__nfet_01v8 w=252 l=0.25 nf=84 ad=36.54 as=37.41 pd=276.36 ps=282.94
* --- NMOS cross-coupled pair, halves as separate instances (they draw apart)
* gm/ID 12 at L 0.15 (nfet_01v8_lvt table): 25.2 uA/um -> 0.84 mA (DC, each) in W 33;
* W 100 (8.4 uA/um, gm/ID ~17): the start-up margin at ss_cold, 105 C (coil loss highest,
* tail lowest for its temperature) rose 1.83 -> 2.08 from W 60 to 120 at the same current;
* the lower VGS also lifts ns (MCT headroom). Costs ~60 fF a side against W 60 (the
* frequency falls ~0.5 %). 20 fingers of 5 um.
XMN1 tankp tankn ns vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMN2 tankn tankp ns vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* --- PMOS cross-coupled pair (lvt: standard pfet_01v8 needs VSG ~1.1 V at L >= 0.25)
* gm/ID 6.5 at L 0.35 (pfet_01v8_lvt table): ~7 uA/um -> 0.75 mA in W ~100 (VSG ~0.6 V);
* W 160 (4.7 uA/um, gm/ID ~7.5, VSG ~0.53 V) lifts the tank common mode, and so ns, by
* ~60 mV (op: 1.24 V against 1.18 V), gm ~5.6 mS. Start-up: (gmn + gmp)/2 against the loss
* of tank and coil: margin 2.16 (ss_cold, 105 C) to 6.2 (table above). 32 fingers of 5 um.
XMP1 tankp tankn vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XMP2 tankn tankp vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* --- schematic wire load: tank routes from the pairs to the coil and the array, about
* 150 um of wide top metal each at ~0.13 fF/um -> 20 fF a node (goes once drawn).
Cwp tankp vss 20f
Cwn tankn vss 20f
.ends core
