* vctrl -- TEXLO temperature-compensation voltages (review C1, C3):
*   vctrl = Vmid + S(scode)*(T - 27 C),  vg = vctrl(27 C) + 0.25 V,  va = Vmid,  Vmid = VDD18/2.
* Ports: vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va. 01v8 devices on the 1.8 V rail.
*
* One difference, formed once. ib_vctrl (the bias block's 10 uA PTAT, n*Vt*ln 8 over res_high_po)
* lands in the diode xnd; xnp sinks I_P = ib_vctrl/5 = 2 uA from the summing node x. The CTAT
* current I_C = VGS(xm1)/rc, res_high_po as well (R8), is sourced into x by xpcs. At 27 C the two
* are equal (rc sets it); their difference I_P - I_C moves +6.4 nA/K (0.32 %/K of 2 uA, tt).
* x is the virtual ground of the vctrl amplifier (xoc, + input at Vmid), so the mirrors' drains
* sit at one voltage whatever the code and temperature, and its output vci and the follower xov
* give
*   vctrl = Vmid + Vos_c + Vos_v + (I_P - I_C)*R(scode)
* with R(scode) the feedback string from vci to x: R0 = 5.53 Ru plus binary segments 1, 2, 4, 8,
* 16 Ru, each shorted by a PMOS switch when its bit is 0. Both currents are V/R on res_high_po and
* R is res_high_po too, so S does not move with the resistor corner or its TC. S is linear in the
* code, monotonic by construction (every segment is Ru*2^k and its switch's on-resistance is the
* same fraction of it: switch widths scale as 1/2^k), and the pivot is one offset x code + a
* constant: (I_P - I_C)(27 C)*R(scode) + Vos_c, which two 27 C readings at two codes trim.
* Followers: xov (vctrl from vci), xog (vg from the divider tap ng = Vmid + 0.25 V) and xoa (va
* from nm = Vmid), 5T OTAs in unity feedback; each output carries an RF bypass MIM. Their offsets
* are constants. vctrl's follower keeps the wells' kick off the string: with the wells on xoc's
* output, the kick moved the charge of cf, which then relaxed through the string with
* R(scode)*cf = 0.24..0.47 us, and the tank was still 15..30 ppm off at 100..200 ns (design
* failures).
* Loop probes (0 V / 0 A, as in the ldo): vlb*/ilb* sit in each amplifier's feedback wire at its
* - input; benches alter their ac values and the step source for phase margin and settling.
* Sizes from build/gmid/nfet_01v8.csv, pfet_01v8.csv, pfet_01v8_lvt.csv (tt, 27 C).
* Diffusion 0.29 um each side of a finger: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* Settling (review C1, third round): as the tank starts, its common mode rises ~40 mV and the
* varactors' charge shifts with the swing: ~250 fC into vctrl (peak ~30 uA), ~70 fC into vg, and
* ~200 fC into va from the array's off nodes, decaying with their own ~28 ns (scratch proxy, ideal
* sources). The amplifiers are sized for that load: vctrl's follower and vg's 300 uA each, va's
* 100 uA, into 3 pF bypasses (below); the vctrl amplifier (200 uA tail) with a 3 pF cf across
* the string (below).
* Current from vdd18 at tt, 27 C: 2 (feed) + 2 (I_C) + 2 (I_C copy) + 30 (divider) + 200 + 300 +
* 300 + 100 (amplifiers) = 936 uA, plus ib_vctrl's 10 uA from the bias block: over the
* architecture's 0.5 mA for this block, for the settling of vctrl and vg (the macro's 5 mA limit
* has room).
.subckt vctrl vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va

* --- PTAT ---------------------------------------------------------------------------------------
* xnd: ib_vctrl's diode, 5 units w 2 l 4 (1 uA/um: gm/ID ~11, strong inversion, long for
* matching). xnp (1 unit) sinks I_P = 2 uA from x; xnf (1 unit) feeds the CTAT core through
* xpd/xpf. Tail devices of the three amplifiers are copies of xnd too (xoc, xog, xoa).
xnd ib_vctrl ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp x ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf pf ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xpd/xpf: 2 uA at w 4 l 4 (0.5 uA/um, gm/ID ~8).
xpd pf pf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf cb pf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- CTAT: I_C = VGS(xm1)/rc -------------------------------------------------------------------
* xm1 at 2 uA, w 40 l 1 (0.05 uA/um, gm/ID ~23): weak inversion for the steepest VGS(T); xm2
* holds VGS(xm1) across rc and carries I_C into the diode xpc. ccb makes cb the loop's dominant
* pole (the xm1/xm2 loop: its margin is shown by benches/vctrl.sp's op at every corner only as
* a clean op; see the report).
xm1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 pct cb ca vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rc: res_high_po 0.69 wide, R = 409 + 471*(l + 0.247) ohm: 259.6 kOhm, I_C = I_P at 27 C (tt,
* with the low-Vt mirror's VDS difference).
xrc ca vss vss sky130_fd_pr__res_high_po w=0.69 l=550.08
xccb cb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* xpc: I_C's diode; xpcs sources the copy into x (w 4 l 4, 2 uA). Low-Vt: the loop's headroom is
* VDD18 - VSG(xpc) - VGS(xm1) for xm2, and a standard pfet_01v8 diode (|Vt| 1.14 V at -40 C, VSG
* 1.33 V) left xm2 no VDS below about 10 C: I_C collapsed and vctrl's slope fell to 0.2 mV/K on
* the cold side (design failures). pfet_01v8_lvt sits near VSG 0.8 V: xm2 keeps >= 0.39 V at -40 C.
xpc pct pct vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcs x pct vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- reference divider: nm = VDD18/2, ng = nm + 0.25 V (x VDD18/1.8) -----------------------------
* res_high_po 0.69 wide, 30 uA: rt + rm = rb (21.67 k + 8.33 k = 30 k), rb lengthened 1.8 % to
* lift nm 8 mV: it cancels the systematic offsets of the vctrl amplifier and of its follower
* (about -5.5 mV, the low-Vt pair's drains 0.35 V apart) at tt (pivot). 30 uA, not 3:
* nm and ng carry the amplifiers' input capacitance and the resistors' own, and at 150 kOhm they
* took about 60 ns to recover from the tank's start (VDD18's step and the inputs' kick), which
* held vctrl and vg off for 200 ns; at 15 kOhm they follow within a few ns.
xrt vdd18 ng vss sky130_fd_pr__res_high_po w=0.69 l=44.896
xrm ng nm vss sky130_fd_pr__res_high_po w=0.69 l=16.576
xrb nm vss vss sky130_fd_pr__res_high_po w=0.69 l=63.72

* --- vctrl amplifier and its feedback string R(scode) --------------------------------------------
* Ru = 2.50 kOhm, R0 = 32 Ru (80.1 kOhm). I_P - I_C moves about 8.5 nA/K (tt): S = 0.0211 mV/K
* a code, S(0) = 0.72 mV/K, S(31) = 1.37 mV/K (tt, -40..105 C chord; ss and ff within 1 %). The
* oscillator's native drift with vctrl held (drift bench, -40..105 C chord; 27..85 C chord in
* brackets) is -146 (-139) / -151 (-156) / -111 (-95) ppm/K at tt / ss_cold / ff_hot, beyond the
* architecture's -40..-90 (the kit's varactor C-V has no temperature term: the rest of the tank,
* not yet apportioned). With the varactor's gain of 156 / 119 / 135 ppm/mV the codes span
* +112..+214 ppm/K at tt in steps of 3.3 (ss +86..+163 in 2.5, ff +96..+184 in 2.8): a step of
* 3.3 ppm/K at tt's gain leaves a span 0.65 mV/K wide, placed over the three corners' needs
* (0.70..1.31 mV/K on the 27..85 C chord). The stand-in's readings give 2.9 ppm/K a code at tt.
* Segments res_high_po 0.69 wide, l = (R - 409)/471 - 0.247; Ru is two 2 Ru in parallel (the kit
* models a short res_high_po differently: a 5.9 um Ru came out 24 % low).
xr0 vci s0 vss sky130_fd_pr__res_high_po w=0.69 l=168.95
xrs0 s0 s1 vss sky130_fd_pr__res_high_po w=0.69 l=9.50 m=2
xrs1 s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=9.50
xrs2 s2 s3 vss sky130_fd_pr__res_high_po w=0.69 l=20.115
xrs3 s3 s4 vss sky130_fd_pr__res_high_po w=0.69 l=41.348
xrs4 s4 xs vss sky130_fd_pr__res_high_po w=0.69 l=83.81
* Switches pfet_01v8_lvt l 0.35, gate = bit (on at 0: VSG ~0.9 V, well on its own segment's
* end): R_on ~ 17.7 kOhm*um/W, about 0.03 x the segment (W 137.2/2^k um): the carries' steps
* stay within ~3 % of the mean step.
xss0 s0 sc0 s1 s0 sky130_fd_pr__pfet_01v8_lvt w=137.2 l=0.35 ad=39.8 as=39.8 pd=275.0 ps=275.0
xss1 s1 sc1 s2 s1 sky130_fd_pr__pfet_01v8_lvt w=68.6 l=0.35 ad=19.9 as=19.9 pd=137.8 ps=137.8
xss2 s2 sc2 s3 s2 sky130_fd_pr__pfet_01v8_lvt w=34.3 l=0.35 ad=9.95 as=9.95 pd=69.2 ps=69.2
xss3 s3 sc3 s4 s3 sky130_fd_pr__pfet_01v8_lvt w=17.2 l=0.35 ad=4.99 as=4.99 pd=35.0 ps=35.0
xss4 s4 sc4 xs s4 sky130_fd_pr__pfet_01v8_lvt w=8.6 l=0.35 ad=2.49 as=2.49 pd=17.8 ps=17.8
* the string's end xs is x; cf across the string (MIM 3 pF, ~10x the capacitance at x: the
* amplifier's gate, the mirrors' drains, the string's switches) keeps the feedback factor flat
* above R*C, whatever the code; 0.2 pF (first cut) left a 150 ns tail after the tank's kick when
* the wells hung on this output. With the follower, 0.5 pF kept the margin (80..83 deg) but left
* vci further off during the start-up (scratch, design failures): 3 pF stays.
vxs xs x 0
xcf vci x sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
* loop probe at the - input
vlbc xi x dc 0 ac 0
ilbc vss xi dc 0 ac 0
* xoc: 200 uA tail (gm ~1.2 mS a side at gm/ID ~12, l 1): the wells' ~250 fC kick settles to
* 0.2 mV in ~30 ns (a 35 uA tail took ~150 ns). Inputs 32/1 (3.1 uA/um), mirror 52/1.
xoc vdd18 vss nm xi vci ib_vctrl vctrl_ota wi=32 wp=52 wt=200
* 0.5 pF on vci: the load the amplifier was compensated with, less the wells (its margin ~80 deg)
xcbi vci vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* xov: vctrl's follower, the vg follower's size (300 uA: gm ~1.8 mS a side) with a low-Vt pair
* (vctrl_otal, below: its inputs follow vctrl down to 0.80 V); 3 pF bypass as vg's. Loop probe
* vlbv/ilbv at its - input.
vlbv vi vctrl dc 0 ac 0
ilbv vss vi dc 0 ac 0
xov vdd18 vss vci vi vctrl ib_vctrl vctrl_otal wi=48 wp=78 wt=300
xcbc vctrl vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* --- vg and va followers ---------------------------------------------------------------------------
* vg: 300 uA tail (gm ~1.8 mS a side: ~0.55 kOhm closed-loop) into its 3 pF bypass and the two
* varactor gate networks (~5 pF each behind ~1.3 kOhm). As the tank starts, the varactors' mean
* charge moves and kicks vg by up to 35 mV (ff_hot, 105 C); with 100 uA the recovery took ~23 ns
* a time constant and held the tank off by >1000 ppm at 60 ns; at 300 uA it is within 20 ppm by
* about 80 ns at tt, ss_cold and ff_hot. va: 100 uA (gm ~0.6 mS), 3 pF bypass.
* va's load is the array's relaxation current (~2 uA at 40 ns, tau ~28 ns, set by the tank's pulls):
* va moves ~4 mV at 40 ns, which moves the frequency ~1.1 ppm/mV (long deck, ideal sources).
vlbg gi vg dc 0 ac 0
ilbg vss gi dc 0 ac 0
xog vdd18 vss ng gi vg ib_vctrl vctrl_ota wi=48 wp=78 wt=300
xcbg vg vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
vlba ai va dc 0 ac 0
ilba vss ai dc 0 ac 0
xoa vdd18 vss nm ai va ib_vctrl vctrl_ota wi=16 wp=26 wt=100
xcba va vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
.ends vctrl

* 5T OTA of the vctrl block (out follows inp: inp on the mirror's diode side): NMOS pair (l 1, gm/ID ~12 at 3.1 uA/um), pfet_01v8 mirror load
* (l 1, gm/ID ~12: its diode sits near 0.66 V, so the pair's drains differ by ~0.24 V from a
* 0.9 V output: ~1.5 mV systematic offset, a constant), tail a copy of xnd (w 2 l 4 per 2 uA).
.subckt vctrl_ota vdd18 vss inp inn out nb wi=8 wp=16 wt=25
xi1 d1 inp t vss sky130_fd_pr__nfet_01v8 w={wi} l=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xi2 out inn t vss sky130_fd_pr__nfet_01v8 w={wi} l=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 d1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xl2 out d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xt t nb vss vss sky130_fd_pr__nfet_01v8 w={wt} l=4 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
.ends vctrl_ota

* The same OTA with a low-Vt input pair (nfet_01v8_lvt), for the vctrl follower, whose inputs
* follow vctrl down to about 0.80 V (code 31 at -40 C): a standard pair there left its tail
* 53 mV of VDS at ss_cold (triode; the op then needed gmin stepping).
.subckt vctrl_otal vdd18 vss inp inn out nb wi=8 wp=16 wt=25
xi1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w={wi} l=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xi2 out inn t vss sky130_fd_pr__nfet_01v8_lvt w={wi} l=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xl1 d1 d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xl2 out d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xt t nb vss vss sky130_fd_pr__nfet_01v8 w={wt} l=4 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
.ends vctrl_otal
