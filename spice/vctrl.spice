* vctrl -- TEXLO temperature-compensation voltages (review C1, C3, D3, D4):
*   vctrl = Vmid + S(scode)*(T - 27 C),  vg = vctrl(27 C) + 0.287 V,  va = Vmid,  Vmid = VDD18/2.
* Ports: vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va. 01v8 devices on the 1.8 V rail.
*
* One difference, formed once. ib_vctrl (the bias block's 10 uA PTAT, n*Vt*ln 8 over res_high_po)
* lands in the diode xnd; xnp sinks I_P = 2*ib_vctrl = 20 uA from the summing node x. The CTAT
* current I_C = VGS(xm1)/rc, res_high_po as well (R8), is sourced into x by xpcs. At 27 C the two
* are equal (rc sets it); their difference moves G = d(I_P - I_C)/dT = 87.9 nA/K (0.44 %/K of
* 20 uA, tt). x is the virtual ground of the vctrl amplifier (xoc, + input at Vmid), so the
* mirrors' drains sit at one voltage whatever the code and temperature, and its output vci and
* the follower xov give
*   vctrl = Vmid + Vos_c + Vos_v + (I_P - I_C)*R(scode)
* with R(scode) the feedback string from vci to x: R0 plus binary segments 1, 2, 4, 8, 16 Ru, each
* shorted by a switch when its bit is 0. Both currents are V/R on res_high_po and R is
* res_high_po too, so S does not move with the resistor corner or its TC. S is linear in the
* code, monotonic by construction (every segment is Ru*2^k, built of units of 32 Ru in parallel,
* and its switch's on-resistance is the same fraction of it: one switch finger per unit), and the
* pivot is one offset x code + a constant: (I_P - I_C)(27 C)*R(scode) + Vos_c + Vos_v, which two
* 27 C readings at two codes trim.
* Review D3: I_P and I_C are 20 uA (10x the first cut's 2 uA) and the string about 1/20 of the
* first cut's, so R(scode)*cf <= 25 ns at code 31 (were 0.29 / 0.35 / 0.41 / 0.47 us at codes
* 7 / 15 / 23 / 31): after a step of I_P - I_C, vci follows within 1 mV in ~5 R*cf.
* Review D4: 1 % of I_P or I_C is 2.2 mV of pivot at code 31 (1.1 mV at code 0). Sigma of the
* parts (kit matching constants, below): xnd/xnp 0.27 %, xpc/xpcs 0.38 %, xm1 0.1 %, rc 0.11 %,
* together 0.5 % = 1.1 mV at code 31; nm 0.35 mV (divider 4 wide); xoc 1.1 mV, xov 1.0 mV (their
* pairs and mirrors are held near the first cut's sizes: 4x the pair area of xoc cost 4..12 deg of
* its loop's margin and 1..2 ns of vctrl's settling, design failures). Estimate 1.9 mV at code
* 31; 30 fixed-seed samples of this block on an ideal ib_vctrl: 1.7 mV at code 0, 2.1 mV at 31
* (first cut: 5.4 and 9.7 mV).
* The bias block's ib_vctrl spreads 3.7 % (20..30 fixed-seed samples of the bias alone), which
* lands on the pivot as I_P's spread: ~8 mV at code 31. That part is the bias block's.
* Followers: xov (vctrl from vci), xog (vg from the divider tap ng = Vmid + 0.287 V) and xoa (va
* from nm = Vmid), 5T OTAs in unity feedback; each output carries an RF bypass MIM. Their offsets
* are constants. vctrl's follower keeps the wells' kick off the string (design failures).
* Tails (failures item 57): the four amplifiers' tails and the CTAT core's 2 uA feed mirror a
* reference of their own, nt: a short diode fed from vdd18 through a resistor. ib_vctrl's line
* carries only xnd and xnp (~1 pF of gate instead of ~30 pF), and the amplifiers and the CTAT loop
* bias up with VDD18 itself, before the bias block has started.
* Current from vdd18 at tt, 27 C (op of bias + vctrl, less the bias block's own 54 uA): 1.14 mA:
* amplifiers ~1.01 mA (tails 216 / 341 / 344 / ~110 uA for xoc / xov / xog / xoa), reference
* 59 uA, divider 30 uA, I_C and its copy 40 uA, CTAT feed 2 x 2.4 uA (first cut: ~1.01 mA by the
* same op, 936 uA nominal); ib_vctrl's 10 uA comes from the bias block.
* Loop probes (0 V / 0 A, as in the ldo): vlb*/ilb* sit in each amplifier's feedback wire at its
* - input; benches alter their ac values and the step source for phase margin and settling.
* Sizes from build/gmid/nfet_01v8.csv, pfet_01v8.csv, pfet_01v8_lvt.csv (tt, 27 C); mismatch from
* the kit's matching constants (threshold only: 3.36 / 5.86 / 5.46 / 10.9 mV*um for nfet, pfet,
* nfet lvt, pfet lvt; res_high_po 2.06 %*um), sigma = A/sqrt(W*L) of one instance (m= copies
* share one draw, so matched devices are single wide instances).
* Diffusion 0.29 um each side of a finger: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* res_high_po: R = 345.83/(w + 0.155) + 325*(l + 0.247)/(w - 0.001) ohm (head + body, tt):
* w 0.69: 409.4 + 471.7*(l + 0.247); w 2: 160.5 + 162.6*(l + 0.247); w 4: 83.2 + 81.27*(l + 0.247).
.subckt vctrl vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va

* --- slope string: its two knobs, s0 and ds ------------------------------------------------------
* S(k) = G*(R0 + 31*f/(1+f)*Ru + k*Ru/(1+f)) + Soff, G = d(I_P - I_C)/dT (A/K), f = R_on/segment,
* Soff = the drift of the two amplifiers' systematic offsets (tt, -40..105 C chord: G 87.9 nA/K,
* Soff -0.045 mV/K, fitted to the vctrl bench's S(0) and step). For S(0) = s0, a step ds a code:
*   Ru = ds*(1+f)/G,   R0 = (s0 - Soff - 31*f*ds)/G.
* s0 moves S(0) alone (R0), ds the step (Ru, the units and the switches follow). Now: Ru 175.8 ohm,
* R0 2.86 kOhm, R(31) 8.3 kOhm; the switch of segment 0 is 578 um wide.
* s0 = 0.22 mV/K, ds = 0.015 mV/K a code (S(31) 0.685 mV/K): the pairs' resize (spice/core.spice)
* halved the native drift (-70 / -85 / -52 ppm/K at tt / ss_cold / ff_hot, drift bench, scratch
* runs), and scratch stand-in trims with S(0) 0.30, the same step, chose slope codes 8..17; s0 sits
* 0.08 mV/K lower so that the three dies' codes fall near the middle of 0..31 (the step is the
* first cut's 0.021 mV/K x 0.7: about 2.3 ppm/K a code at tt's varactor gain).
.param gsl = 87.9n
.param soff = -0.045m
.param s0 = 0.22m
.param ds = 0.0150m
.param fon = 0.03
.param ru = {ds*(1+fon)/gsl}
.param r0 = {(s0 - soff - 31*fon*ds)/gsl}
* kon = R_on*W of the switch (nfet_01v8_lvt l 0.15, VGS 0.9 V, VSB 0.9 V, VDS ~0: 3.05 kOhm*um at
* tt 27 C, 2.6..4.2 k over tt/ss and -40..27 C): W_k = kon/(fon*Ru*2^k)
.param kon = 3.05k
.param wsw = {kon/(fon*ru)}

* --- PTAT: ib_vctrl's line carries xnd, xnp and xnf only ------------------------------------------
* xnd: ib_vctrl's diode, w 6 l 12 (1.7 uA/um at l 12, as 10 uA/um at l 2: gm/ID ~5.5, VGS
* ~0.93 V, near x's 0.9 V): 72 um2. xnp: I_P = 20 uA, one instance of twice the width. Ratio
* error sigma ~ 5.5/V * 3.36 mV*um * sqrt(1/72 + 1/144) = 0.27 %, 0.6 mV of pivot at code 31.
* About 1.2 pF of gate on gm 55 uS: the line settles with ~22 ns (was 30 pF with the tails).
xnd ib_vctrl ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnp x ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* xnf (2.4 uA, a copy of the tails' reference nt below, w 2 l 1 against xntd's 50/1 at 59 uA) feeds
* the CTAT core through xpd/xpf: the CTAT loop then runs while VDD18 ramps, before the bias block
* has started (fed from ib_vctrl, the CTAT loop waited for the bias and xpc's 800 um2 gate line
* then slewed 0.76 V on I_C's 20 uA: 0.2..0.3 us, design failures).
* The feed's error or TC moves VGS(xm1) by n*Vt*ln(1 + error) only (0.07 of it on I_C).
xnf pf nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xpd/xpf: 2.4 uA at w 4 l 4 (0.6 uA/um, gm/ID ~8).
xpd pf pf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf cb pf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- CTAT: I_C = VGS(xm1)/rc = 20 uA at 27 C ------------------------------------------------------
* xm1 at 2.4 uA, w 40 l 1 (0.06 uA/um, gm/ID ~23): weak inversion for the steepest VGS(T); one
* instance (sigma(VT) 0.53 mV: 0.1 % of I_C). xm2 holds VGS(xm1) across rc and carries I_C into
* the diode xpc (w 100: 0.2 uA/um as before). ccb makes cb the loop's dominant pole.
xm1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 pct cb ca vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* rc: res_high_po 2 wide (head 0.6 % of it; 330 um2: sigma 0.11 %), I_C = I_P at 27 C (tt).
xrc ca vss vss sky130_fd_pr__res_high_po w=2 l=158.22
xccb cb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* xpc: I_C's diode; xpcs sources the copy into x. Low-Vt: the loop's headroom is
* VDD18 - VSG(xpc) - VGS(xm1) for xm2, and a standard pfet_01v8 diode (|Vt| 1.14 V at -40 C, VSG
* 1.33 V) left xm2 no VDS below about 10 C (design failures). w 80 l 10 (0.25 uA/um, as
* 2.5 uA/um at l 1: gm/ID ~7, VSG ~0.75 V: xm2 keeps its VDS at ss_cold): 800 um2, sigma(VT)
* 0.39 mV; ratio error sigma ~ 7/V * 10.9 mV*um * sqrt(2/800) = 0.38 %, 0.8 mV at code 31.
* Its gate line (~9 pF) slews on I_C when the CTAT loop starts late in VDD18's ramp: the block
* alone (ideal ib_vctrl) is within 1 mV 0.46 us after the ramp with 80/10, 0.23 us with 60/6
* (0.61 %), 0.17 us with 40/3; with the bias block, its own start sets ~0.57 us for all three.
xpc pct pct vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpcs x pct vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

* --- reference divider: nm = VDD18/2, ng = nm + 0.287 V (x VDD18/1.8) ----------------------------
* The varactor's bias vg - vctrl = 0.287 V at 27 C (0.25 V, the C-V centre at tt, until the pairs'
* resize): placed for the residual's curvature (issue "The compensation holds over process", item 2;
* docs/failures.md). With the stand-in trim, scratch accuracy runs at 0.21 / 0.25 / 0.29 V gave a
* cold-side (-40 C) error of +1062 / +816 / +802 ppm at tt, -352 / -368 / -160 at ss_cold and
* - / +1048 / +1085 at ff_hot: above the centre the corners' cold sides draw together.
* res_high_po 4 wide, 30 uA: rt + rm = rb (20.40 k + 9.60 k = 30 k), rb lengthened 0.56 % to lift
* nm 4.2 mV: it cancels the systematic offsets of xoc and xov at tt (pivot). 4 wide, not 0.69: nm's mismatch lands on the
* pivot 1:1 (0.69 wide: sigma 2 mV; 4 wide, 2900 um2: 0.35 mV). 30 uA, not 3: nm and ng carry the
* amplifiers' input capacitance and the resistors' own, and at 150 kOhm they took about 60 ns to
* recover from the tank's start.
xrt vdd18 ng vss sky130_fd_pr__res_high_po w=4 l=250.4
xrm ng nm vss sky130_fd_pr__res_high_po w=4 l=116.2
xrb nm vss vss sky130_fd_pr__res_high_po w=4 l=375.02

* --- vctrl amplifier and its feedback string R(scode) --------------------------------------------
* The string from vci: R0, then the segments 16, 8, 4, 2, 1 Ru down to x, so that the widest
* switches (the short segments) hang on x, a virtual ground, through the least resistance.
* Unit: res_high_po 0.69 x lu, R = 32 Ru (head 7 % of it, as R0's); segment k = 2^k Ru is 2^(5-k)
* units in parallel (m= units share one mismatch draw: the segments' spread is overstated).
*   lu = (32*Ru - 409.4)/471.7 - 0.247,   l0 = (R0 - 409.4)/471.7 - 0.247.
.param lu = {(32*ru - 409.4)/471.7 - 0.247}
.param l0 = {(r0 - 409.4)/471.7 - 0.247}
xr0 vci s0 vss sky130_fd_pr__res_high_po w=0.69 l={l0}
xrs4 s0 s1 vss sky130_fd_pr__res_high_po w=0.69 l={lu} m=2
xrs3 s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l={lu} m=4
xrs2 s2 s3 vss sky130_fd_pr__res_high_po w=0.69 l={lu} m=8
xrs1 s3 s4 vss sky130_fd_pr__res_high_po w=0.69 l={lu} m=16
xrs0 s4 xs vss sky130_fd_pr__res_high_po w=0.69 l={lu} m=32
* Switches nfet_01v8_lvt l 0.15, on when their bit is 0 (gate = the bit's complement from the
* inverters below, VGS ~0.9 V with the body at vss): R_on = kon/W = fon x its segment, W =
* wsw/2^k, as 2^(5-k) fingers of wsw/32 (one finger per unit of its segment). An nfet_01v8_lvt
* of l 0.15 carries about a tenth of the gate area, and a quarter of the junction, of a
* pfet_01v8_lvt of l 0.35 for the same R_on: the first cut of this string with pfet_01v8_lvt
* switches hung ~7 pF on x, cut the amplifier's feedback factor to 0.3 and its loop's unity
* gain to ~11 MHz, and the follower's step settled in 50 ns instead of 38 (design failures).
xss4 s0 scb4 s1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw/32} l=0.15 m=2 ad={0.29*wsw/32} as={0.29*wsw/32} pd={2*(wsw/32+0.29)} ps={2*(wsw/32+0.29)}
xss3 s1 scb3 s2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw/32} l=0.15 m=4 ad={0.29*wsw/32} as={0.29*wsw/32} pd={2*(wsw/32+0.29)} ps={2*(wsw/32+0.29)}
xss2 s2 scb2 s3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw/32} l=0.15 m=8 ad={0.29*wsw/32} as={0.29*wsw/32} pd={2*(wsw/32+0.29)} ps={2*(wsw/32+0.29)}
xss1 s3 scb1 s4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw/32} l=0.15 m=16 ad={0.29*wsw/32} as={0.29*wsw/32} pd={2*(wsw/32+0.29)} ps={2*(wsw/32+0.29)}
xss0 s4 scb0 xs vss sky130_fd_pr__nfet_01v8_lvt w={wsw/32} l=0.15 m=32 ad={0.29*wsw/32} as={0.29*wsw/32} pd={2*(wsw/32+0.29)} ps={2*(wsw/32+0.29)}
* the bits' complements (static: minimum inverters)
xib4p scb4 sc4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib4n scb4 sc4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib3p scb3 sc3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib3n scb3 sc3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib2p scb2 sc2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n scb2 sc2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib1p scb1 sc1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1n scb1 sc1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib0p scb0 sc0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0n scb0 sc0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the string's end xs is x; cf across the string (MIM 3 pF) keeps the feedback factor flat above
* R*C, whatever the code; 0.5 pF left vci further off during the start-up (design failures).
vxs xs x 0
xcf vci x sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
* loop probe at the - input
vlbc xi x dc 0 ac 0
ilbc vss xi dc 0 ac 0
* xoc: 216 uA tail (from nt). Pair w 32 l 1 (3.1 uA/um, gm/ID ~12; sigma(VT) 0.59 mV a
* side), mirror w 52 l 1 (gm/ID ~8, sigma(VT) 0.81 mV a side, x gm_l/gm_i 0.67): offset sigma ~1.1
* mV. A pair of 64/2 or 128/2 with a 104/2 mirror (0.6 / 0.4 mV) left the loop 77 / 68 deg and
* vctrl's settling 39.2 / 39.8 ns (design failures). Unity gain 46..59 MHz (codes 0, 31).
xoc vdd18 vss nm xi vci nt vctrl_ota wi=32 li=1 wp=52 lp=1 wt=200
* 0.5 pF on vci: the load the amplifier was compensated with (3 pF slowed vctrl's settling)
xcbi vci vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* xov: vctrl's follower, 300 uA, low-Vt pair (vctrl_otal: its inputs follow vctrl down to 0.80 V)
* pair w 96 l 1 (twice the first cut's width: 1.7 uA/um, gm/ID ~14, sigma(VT) 0.56 mV a side),
* mirror w 78 l 1 (gm/ID ~8, x 0.57): offset sigma ~1.0 mV (was ~1.3 mV). The wider pair's gm
* also brought vctrl's settling back to the first cut's (38 ns; 48/1 gave 41.7 ns with the faster
* string). 3 pF bypass as vg's. Loop probe vlbv/ilbv at its - input.
vlbv vi vctrl dc 0 ac 0
ilbv vss vi dc 0 ac 0
xov vdd18 vss vci vi vctrl nt vctrl_otal wi=96 li=1 wp=78 lp=1 wt=300
xcbc vctrl vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* --- vg and va followers ---------------------------------------------------------------------------
* vg: 300 uA tail (gm ~1.8 mS a side: ~0.55 kOhm closed-loop) into its 3 pF bypass and the two
* varactor gate networks (~5 pF each behind ~1.3 kOhm). As the tank starts, the varactors' mean
* charge moves and kicks vg by up to 35 mV (ff_hot, 105 C); with 100 uA the recovery took ~23 ns
* a time constant and held the tank off by >1000 ppm at 60 ns; at 300 uA it is within 20 ppm by
* about 80 ns at tt, ss_cold and ff_hot (tails 344 uA now, from nt). va: ~110 uA, 3 pF bypass.
* va's load is the array's relaxation current (~2 uA at 40 ns, tau ~28 ns, set by the tank's pulls):
* va moves ~4 mV at 40 ns, which moves the frequency ~1.1 ppm/mV (long deck, ideal sources).
vlbg gi vg dc 0 ac 0
ilbg vss gi dc 0 ac 0
xog vdd18 vss ng gi vg nt vctrl_ota wi=48 li=1 wp=78 lp=1 wt=300
xcbg vg vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
vlba ai va dc 0 ac 0
ilba vss ai dc 0 ac 0
xoa vdd18 vss nm ai va nt vctrl_ota wi=16 li=1 wp=26 lp=1 wt=96
xcba va vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* --- the tails' reference (failures item 57) -------------------------------------------------------
* nt: diode xntd w 50 l 1 at 59 uA (1.2 uA/um, gm/ID ~15, VGS ~0.66 V: the tails keep VDS over
* Vdsat ~0.13 V) fed from vdd18 through xrn (19.2 kOhm): (1.8 V - VGS)/R = 59 uA. The tails (l 1)
* are its copies, wt/50 x 59 uA: the first cut's tail currents as they ran (xnd's m=5 copies of
* w 2 ran 12 % over their nominal; at 50 uA here vctrl settled 3.5 ns slower). Like ib_vctrl the
* current falls at ss_cold (resistor high, VGS up). About 950 um2 of gate (~5 pF) on gm ~0.9 mS:
* nt follows VDD18 within ~10 ns, with no part of ib_vctrl.
xrn vdd18 nt vss sky130_fd_pr__res_high_po w=0.69 l=39.6
xntd nt nt vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends vctrl

* 5T OTA of the vctrl block (out follows inp: inp on the mirror's diode side): NMOS pair (w wi,
* l li), pfet_01v8 mirror load (w wp, l lp), tail a copy of the block's tail reference nt
* (l 1, 1.2 uA/um).
.subckt vctrl_ota vdd18 vss inp inn out nb wi=8 li=1 wp=16 lp=1 wt=25
xi1 d1 inp t vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xi2 out inn t vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 d1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xl2 out d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xt t nb vss vss sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
.ends vctrl_ota

* The same OTA with a low-Vt input pair (nfet_01v8_lvt), for the vctrl follower, whose inputs
* follow vctrl down to about 0.80 V (code 31 at -40 C): a standard pair there left its tail
* 53 mV of VDS at ss_cold (triode; the op then needed gmin stepping).
.subckt vctrl_otal vdd18 vss inp inn out nb wi=8 li=1 wp=16 lp=1 wt=25
xi1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xi2 out inn t vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 d1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xl2 out d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xt t nb vss vss sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
.ends vctrl_otal
