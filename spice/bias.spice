* bias -- TEXLO bias: weak-inversion beta multiplier with start-up on the regulated 1.8 V rail
* (R3), and a VGS/R current on the same res_high_po (R8). Ports: vdd18 vss ib_core ib_vctrl.
*   I_P  = n*Vt*ln(8)/rs                         (V/R, PTAT)          4.9 uA at tt, 27 C
*   I_C  = VGS(xmc1)/rc                          (V/R, CTAT)          9.2 uA
*   ib_vctrl = 2*I_P                             10 uA, PTAT reference for vctrl (unchanged)
*   ib_core  = 6*I_P - I_C                       20 uA at tt, 27 C; +0.45 %/K (C4): the tank's
*              loss conductance (coil R at +0.35 %/K, the pairs' output conductance, softer
*              switching as mobility falls) needs the tail to rise about 1.9x from -40 to
*              105 C for a constant swing. I_P alone rises 0.25 %/K and I_C falls 0.2 %/K, so
*              29.2 uA of I_P less 9.2 uA of I_C gives (29.2*0.25 + 9.2*0.2)/20 = 0.46 %/K.
*              Measured (benches/bias.sp, core's diode load): 19.9 uA and +0.458 %/K at tt,
*              17.2 uA / +0.471 %/K at ss_cold, 23.6 uA / +0.445 %/K at ff_hot (27 C values).
* ib_core leaves through a 10 kohm series resistor (rser). It bounds the mirror's Newton
* iterate: without it the op of bias + core threw ib_core to 17-42 V (the output PMOS, at its
* start-guess gate, pushes mA into a node whose only path is the core's reference) and failed
* direct Newton. ib_core lands on the gate of the core's tail mirror (its diode M1; the tail has
* no cascode since the pairs were resized), about 0.72 V (0.74 V at ss_cold). xmc2 keeps >= 0.17 V of VDS (ss_cold,
* weak inversion: saturated above ~0.1 V); xmoc >= 0.75 V of VSD.
* Sizes from build/gmid/nfet_01v8.csv and pfet_01v8.csv (tt, 27 C). Diffusion 0.29 um each
* side of a finger: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt bias vdd18 vss ib_core ib_vctrl

* --- beta multiplier --------------------------------------------------------------------------
* gm/ID 22.6 at L 1 (nfet table, 0.10 uA/um): 5 uA -> W 50 for xmn1; xmn2 is 8x (ln 8 = 2.08,
* n*Vt*ln 8 = 72 mV on rs). Weak inversion makes I_P = V/R with no mobility term.
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 n2 n1 ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rs 14.5 kOhm: res_high_po 1.41 wide, R = 221 + 230.5*(l + 0.247).
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=61.7
* gm/ID 15 at L 2 (pfet table, 0.14 uA/um): 5 uA -> W 36; L 2 for matching and gm/gds 980.
xmp1 n1 n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2 n2 n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* --- start-up: a replica of the multiplier's own balance, read on n1 (review C7, D3) ----------
* At n1's voltage xmn2 (8x, on rs) passes f and xmn1 passes g: f/g = 8 at low current (no drop
* on rs) and 1 at the operating point, at every corner (f*rs = n*Vt*ln(8*g/f)). xmsn is xmn2 in
* 1/4 (10 fingers on 4*rs) and sinks f/4 from se; xmsc (30 um against xmn1's 50) takes 0.6*g,
* which xmsd/xmsm mirror 1:1 into se. se is low, and the inverter holds su at vdd18 (start-up
* on), while f/g > 0.6/0.25 = 2.4: from any current down to leakage (the ratio 8 holds in weak
* inversion) up to g ~ 0.25*I_P in a slow start; at the operating point the mirror wins 2.4:1,
* so se sits at the rail whatever the mismatch, and xmsu is off at VGS = 0.
* Both sides read n1 alone. The first cut compared a copy of xmp2's current with f(n1): n1 (580
* um2 of gate, fed only by xmp1) lags the pull on n2, so it let go with n1 at a quarter of its
* voltage and the loop's own regeneration at a few uA then took 0.5 us.
* Power-up from 0 V: se starts at 0, so su follows vdd18 and xmsu pulls as soon as the rail
* can run the loop (about 1.3 V); in practice the pull ends while VDD18 still ramps, and what
* remains is the gate line following the rail (C*dV/dt through xmp2) and VDD18's own settling.
* Cost: 4.2 uA from vdd18 at tt, 27 C (3.0 uA mirror, 1.3 uA replica); 3.1 uA at ss_cold, -40 C
* and 5.9 uA at ff_hot, 105 C.
xmsn se n1 nr vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rsr 4*rs = 58 kOhm: l = (4*14.5k - 221)/230.5 - 0.247 = 250.5 (same 1.41 width as rs).
xrsr nr vss vss sky130_fd_pr__res_high_po w=1.41 l=250.5
* xmsc: 2 x 15/1, xmn1's length and finger density (0.6*g = 3.0 uA at tt, 27 C).
xmsc sd n1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* xmsd/xmsm: 3 uA in w 4 l 2 (16 um2 of gate on sd, against 580 on n1).
xmsd sd sd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsm se sd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter se -> su, 1/1 each: it drives xmsu's gate only.
xmsin su se vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsip su se vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xmsu pulls the gate line n2 down (about 6.6 pF to take to a VSG of about 1.1 V). 1/2: 54 / 64 /
* 77 uA at VGS 1.8 V, VDS 0.9 V at ff_hot / tt / ss_cold. On the bias_start bench a 1/8 pull
* settled 0.13-0.15 us later at every corner and overshot as much; 1/1 gained under 0.03 us.
* Off (VGS = 0) it leaks 4.7 pA at ff_hot, 105 C (36 fA at tt, 27 C): no residual current.
xmsu n2 su vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- CTAT: I_C = VGS(xmc1)/rc, taken straight off ib_core -----------------------------------
* xmp3 feeds xmc1 with I_P; xmc2 closes the loop, forces VGS(xmc1) onto rc and sinks I_C from
* the ib_core port itself. (The first cut returned I_C through a PMOS diode xmp4, a PMOS copy
* and an NMOS mirror: four devices more, and the diode at xmc2's drain made the direct Newton
* iteration of the bias alone fail; with xmc2's drain on ib_core it converges directly.)
* xmc1 gm/ID 23 at L 1 (0.05 uA/um): 5 uA -> W 104, deep weak inversion for the steepest
* VGS(T); at W 13 (moderate inversion) VGS/R fell only 0.1 %/K.
xmp3 cb n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 m=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
* xmc2 carries I_C = 9.2 uA (W 13, L 1: 0.7 uA/um, gm/ID ~20); its drain sits on ib_core
* (1.0-1.2 V), 0.5 V above ca: saturated.
xmc2 ib_core cb ca vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* rc 55 kOhm: VGS(xmc1) 0.505 V / 9.2 uA; l = (55000 - 221)/230.5 - 0.25 = 237.
xrc ca vss vss sky130_fd_pr__res_high_po w=1.41 l=237

* --- outputs ------------------------------------------------------------------------------------
* ib_vctrl = 2*I_P (6 fingers against xmp2's 3).
xmov ib_vctrl n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ib_core PTAT part 6*I_P = 29.2 uA (18 fingers against xmp2's 3), less I_C by xmc2.
xmoc ibo n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
* rser 10 kOhm (res_high_po w 1.41: l = (10000 - 221)/230.5 - 0.25 = 42.2): 0.29 V at 29 uA.
xrser ibo ib_core vss sky130_fd_pr__res_high_po w=1.41 l=42.2
.ends bias
