* div32: divide-by-32 of the 800 MHz clock to the 25 MHz output (TEXLO clock path).
* Five ripple-connected TSPC divide-by-2 stages (Yuan-Svensson positive-edge flip-flop, nine
* devices, its inverting output o fed back to its data input), each followed by a static
* inverter that restores the dynamic output and clocks the next stage; then a tapered buffer
* for 100 fF (the serial-link PLL's reference input and its route).
* Defined start without a reset: every node of a TSPC stage is driven to a rail within one
* clock cycle (x while ck is low, y and o while ck is high), so whatever the power-up state,
* or a mid-rail "operating point" left by a failed op, each stage toggles from its second
* input edge on and each ripple stage divides by two from then on; there is no other stable
* state to get stuck in. The bench checks this from a uic (all nodes 0) start.
* Dynamic nodes hold at most half a period of their own clock (10 ns in stage 5): leakage at
* ff_hot moves them by mV, not enough to flip a gate.
* Wire-load capacitors (schematic only; they go once drawn): 5 fF on ck800 (route from the
* squarer, about 50 um of met1/met2), 2 fF on each inner clock net ck400..ck50 (adjacent stages).
* Load on ck800: 5 fF wire + stage-1 clock gates (MP2 1.5, MP3 1, MN3 1.26, MN5 1.26 um at
* L 0.15, about 0.8 fF/um from the nfet/pfet_01v8 tables' cgg at 10 um) = about 9 fF.
* Ports: vdd18 vss ck800 clk25
.subckt div32 vdd18 vss ck800 clk25
Cw800 ck800 vss 5f
Cw400 ck400 vss 2f
Cw200 ck200 vss 2f
Cw100 ck100 vss 2f
Cw50 ck50 vss 2f
* ===== stage 1: 800 -> 400 MHz, the only fast one: sized for ss_cold, -40 C (half period 625 ps).
* Series NMOS 1.26 um: id_w at VGS 1.8, L 0.15 (nfet_01v8 table) 452 uA/um, about half of it
* through two in series at ss cold -> ~0.2 mA into ~4 fF: y and o move in ~40 ps.
* Pull-ups: pfet_01v8 table at VSG 1.8, L 0.15: 151 uA/um, 1/3 of the nfet -> 1.5 um.
* x: D-gated p stack (MP1, MP2) and MN1; precharge y (MP3); evaluate y (MN2, MN3); o (MP4, MN4, MN5)
XMP1a a1 o1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1b x1 ck800 a1 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1a x1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1c y1 ck800 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1b y1 x1 m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN1c m1 ck800 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMP1d o1 y1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1d o1 y1 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN1e n1 ck800 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* restoring inverter -> ck400: Wp/Wn 2 (a little below the 3 of equal drive, for less load on o1)
XMP1i ck400 o1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMN1i ck400 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ===== stage 2: 400 -> 200 MHz (half period 1.25 ns): half of stage 1's widths.
XMP2a a2 o2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2b x2 ck400 a2 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2a x2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2c y2 ck400 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN2b y2 x2 m2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN2c m2 ck400 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP2d o2 y2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2d o2 y2 n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN2e n2 ck400 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP2i ck200 o2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2i ck200 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ===== stages 3..5: 200, 100, 50 MHz in; minimum widths (n 0.42, p 0.64..0.84) are ample.
XMP3a a3 o3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP3b x3 ck200 a3 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN3a x3 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3c y3 ck200 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3b y3 x3 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3c m3 ck200 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3d o3 y3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN3d o3 y3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3e n3 ck200 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3i ck100 o3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3i ck100 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4a a4 o4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP4b x4 ck100 a4 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN4a x4 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4c y4 ck100 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4b y4 x4 m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4c m4 ck100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4d o4 y4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN4d o4 y4 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4e n4 ck100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4i ck50 o4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4i ck50 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP5a a5 o5 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP5b x5 ck50 a5 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN5a x5 o5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP5c y5 ck50 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5b y5 x5 m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5c m5 ck50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP5d o5 y5 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN5d o5 y5 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5e n5 ck50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ===== output buffer, fanout about 4 a stage into 100 fF: o5 -> b1 -> b2 -> clk25.
* Final Wn 3 / Wp 9 (id_w at |VGS| 1.8, L 0.15: 452 vs 151 uA/um, Wp/Wn 3 for equal edges):
* ~1.3 mA peak into 100 fF -> 10-90% edges near 150 ps; input about 10 fF.
XMPb1 b1 o5 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNb1 b1 o5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPb2 b2 b1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPb3 clk25 b2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNb3 clk25 b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends div32
