* core: complementary cross-coupled LC oscillator core on the 1.8 V rail (TEXLO).
* NMOS and PMOS cross-coupled pairs (lvt: VGSn + VSGp + tail must fit in 1.8 V at ss_cold, R4)
* on an NMOS tail mirrored 1:84 from ib_core (20 uA sourced into ib_core by bias, +0.46 %/K) =
* about 1.6 mA at tt, 27 C (1.1-2.5 mA over -40..105 C and the corners). Current-limited: the
* tank's differential peak is about (4/pi)*Itail*Rp.
* Pairs sized for the tank's temperature drift (review D2, issue "The compensation holds over
* process"): the pairs' gate capacitance, swept across threshold every cycle while the tail
* current doubles over -40..105 C, carried -113 / -92 / -96 ppm/K of the first sizes' -146 /
* -152 / -112 ppm/K native drift at tt / ss_cold / ff_hot and more than its whole bow (README,
* Native drift, apportioned). Most of it is the PMOS pair (l 0.35, the lvt PMOS's least length):
* scratch drift-bench runs with the NMOS at 100 um and the PMOS at 160 / 96 / 80 / 64 / 48 / 32 um
* gave -146 / (-114 with NMOS 200) / -95 / - / -69 / -52 ppm/K at tt, while halving the NMOS alone
* moved it 4 ppm/K. So the PMOS pair is cut to 48 um (the seed paper, section II.A: start-up at
* the least device size, so the transconductor's bias- and temperature-dependent capacitance
* modulates the tank least) and the NMOS pair keeps 100 um (start-up margin; its short gate
* costs little drift).
* No tail cascode. The smaller PMOS needs about 0.2 V more VSG at the tail current, which comes
* off the tank's common mode; with the first cut's cascode (MCT on a VGS-referenced gate) the
* least Vds - Vdsat of the cascode fell to -89 mV at ff_hot and ss_cold, 105 C (accuracy bench,
* scratch runs; -45 mV with the PMOS at 64 um, +55 mV with NMOS 200 / PMOS 96, which kept
* -114 ppm/K). Without it the tail MT sees the pairs' source ns directly and keeps >= 164 mV of
* Vds - Vdsat at every accuracy point (scratch runs of the accuracy bench with the stand-in's
* codes). The mirror's ratio then carries MT's channel-length modulation: Vds(M1) = VGS ~0.72 V
* against Vds(MT) = ns ~0.3-0.6 V, a few % low, and ns moves with the temperature; both are part
* of the tail's measured temperature slope, which the compensation takes with the rest.
* Drawn in layout/draw_core.py (cell core): the tail in three rows of 28 MT fingers (two blocks
* a row, vss dummies at the block ends), M1 the middle row's centre finger; the NMOS pair one row
* aabbbbaa x 5 and the PMOS pair one row abbaabbaab | baabbaabba (both common centroid), with
* dummies as islands at the row ends (vss; vdd18 in the PMOS's ntap ring); a ptap ring round
* the NMOS devices; tankp and tankn as mirrored met3+met4 straps to ports on met4 at the top.
* Device junctions (ad as pd ps) as drawn: finger width Wf = W/nf, 0.29 um strips, 2*(Wf + 0.29)
* of perimeter a strip, a strip shared by two fingers split between them: NMOS pair drains on
* 10 inner strips each, 21 shared source strips; PMOS pair drains on 6 strips each (the row's
* and the blocks' ends), 10 shared source strips; MT drains on 42 strips, sources on 42; M1's
* drain the end strip of its block.
* Ports: vdd18 vss ib_core tankp tankn
.subckt core vdd18 vss ib_core tankp tankn
* --- tail reference: ib_core into the diode M1, the tail's finger at the tail's density.
* M1: gm/ID 15 at L 0.5 (nfet_01v8 table): 3.13 uA/um -> 20 uA in W 6.4 (one finger, the
* tail's finger width); Vdsat ~0.07-0.16 V over -40..105 C.
XM1 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=0.928 pd=13.38 ps=6.69
* --- tail: 84 fingers of M1 = 1.68 mA at equal Vds (1:75 left ss_cold's start-up margin at
* 1.83 at 105 C; 1:84 with the wider NMOS pair gives >= 2).
* MT: 84 x (6.4/0.5) fingers, same density as M1: gm/ID 15 at L 0.5, 3.13 uA/um.
XMT ns ib_core vss vss sky130_fd_pr__nfet_01v8 w=537.6 l=0.5 nf=84 ad=77.95 as=77.95 pd=561.96 ps=561.96
* --- NMOS cross-coupled pair, halves as separate instances (they draw apart)
* gm/ID 12 at L 0.15 (nfet_01v8_lvt table): 25.2 uA/um -> 0.84 mA (DC, each) in W 33;
* W 100 (8.4 uA/um, gm/ID ~17): the start-up margin at ss_cold, 105 C (coil loss highest,
* tail lowest for its temperature) rose 1.83 -> 2.08 from W 60 to 120 at the same current;
* the lower VGS also lifts ns (the tail's headroom). Costs ~60 fF a side against W 60 (the
* frequency falls ~0.5 %), little of the drift (above). 20 fingers of 5 um.
XMN1 tankp tankn ns vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.225 pd=105.8 ps=111.09
XMN2 tankn tankp ns vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.225 pd=105.8 ps=111.09
* --- PMOS cross-coupled pair (lvt: standard pfet_01v8 needs VSG ~1.1 V at L >= 0.25)
* W 48 at L 0.35 (pfet_01v8_lvt table: ~17 uA/um at 0.8 mA, gm/ID ~4.5, strong inversion,
* VSG ~0.75 V): the least gate that keeps the start-up margin >= 2 at ss_cold, 105 C (2.09
* with the real bias, ideal rail, die's codes, scratch drift-bench run; 2.43 at W 160; W 32 gave
* 1.96). The tank's common mode falls to about 0.97-1.15 V (1.13-1.25 V at W 160).
* 10 fingers of 4.8 um.
XMP1 tankp tankn vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=10 ad=8.352 as=6.96 pd=61.08 ps=50.9
XMP2 tankn tankp vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=10 ad=8.352 as=6.96 pd=61.08 ps=50.9
.ends core
