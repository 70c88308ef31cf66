* bias -- TEXLO bias: weak-inversion beta multiplier with start-up on the regulated 1.8 V rail
* (R3), and a VGS/R current on the same res_high_po (R8). Ports: vdd18 vss ib_core ib_vctrl.
*   I_P  = n*Vt*ln(8)/rs                         (V/R, PTAT)          5 uA at tt, 27 C
*   I_C  = VGS(xmc1)/rc                          (V/R, CTAT)          3 uA
*   ib_vctrl = 2*I_P                             10 uA, PTAT reference for vctrl
*   ib_core  = 5*I_P - 1.5*I_C                   20 uA, TC +0.35 %/K (R4): I_P alone rises
*              0.25 %/K (the poly's +0.05 %/K takes some of 1/T) and I_C falls 0.2 %/K, so
*              4.4 uA of I_C taken off 24.6 uA of I_P gives (24.6*0.25 + 4.4*0.2)/20 = 0.35 %/K.
* Both outputs are PMOS mirror outputs sourced into the receiving block's diode NMOS.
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

* --- start-up -----------------------------------------------------------------------------------
* With the core off (n1 = 0), xms3 holds sx high and xms1 pulls n2 down, so xmp1 feeds xmn1.
* Running, xms2 (gate n1, 20 um: several uA) beats xms3 (0.5/20, under 1 uA) and sx falls to
* about 10 mV: xms1 is off. (A 2 um xms2 lost to xms3 and left 7 uA of start-up current in.)
xms1 n2 sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 sx n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w 0.5, not the minimum 0.42: at ss the kit's bin for 0.42/20 has a negative Pclm, which
* ngspice rejects as fatal; 0.5/20 is as weak (0.57 uA at ss, 27 C, VSD 1.8 V).
xms3 sx vss vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- CTAT: I_C = VGS(xmc1)/rc ----------------------------------------------------------------
* xmp3 feeds xmc1 with I_P; xmc2 closes the loop and forces VGS(xmc1) onto rc.
* xmc1 gm/ID 23 at L 1 (0.05 uA/um): 5 uA -> W 104, deep weak inversion for the steepest
* VGS(T); at W 13 (moderate inversion) VGS/R fell only 0.1 %/K.
xmp3 cb n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 m=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmc2 cc cb ca vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* rc 170 kOhm: VGS 0.5 V / 3 uA.
xrc ca vss vss sky130_fd_pr__res_high_po w=1.41 l=737
* gm/ID 15 at L 2: 3 uA -> W 24.
xmp4 cc cc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* I_C turned into a sink: xmp5 copies it into the diode xmn5; xmn6 (1.5x) takes 4.4 uA off
* ib_core. gm/ID 10 at L 2 (nfet table, 0.26 uA/um... 2.6 uA/um at W 1): 3 uA -> W 8 near
* gm/ID 13; xmn6 W 12.
xmp5 cd cc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn5 cd cd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn6 ib_core cd vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* --- outputs ------------------------------------------------------------------------------------
* ib_vctrl = 2*I_P (6 fingers against xmp2's 3).
xmov ib_vctrl n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ib_core PTAT part 5*I_P = 24.6 uA (15 fingers), less 1.5*I_C by xmn6.
xmoc ib_core n2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=2 m=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends bias
