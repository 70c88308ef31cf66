* vctrl -- TEXLO temperature-compensation voltage: vctrl = Vmid + S(scode)*(T - 27 C), vg = Vmid
* Ports: vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg. 01v8 devices on the 1.8 V rail.
*   I_P: the bias block's 10 uA PTAT reference (n*Vt*ln 8 over res_high_po), into xnd.
*   I_C: VGS(xmc1) over rc, res_high_po as well (R8): a CTAT V/R.
* A unit takes I_P/50 (PTAT) or I_C/10 (CTAT), both 0.2 uA at 27 C: rc is set so they are equal
* there. 36 units of each kind (5 fixed + binary 1, 2, 4, 8, 16 on sc0..sc4), each a separate
* instance so mismatch draws apart. In each unit the PTAT source pushes I_Pu into vctrl and the
* CTAT sink draws I_Cu from it; the net N*(I_Pu - I_Cu), zero at 27 C, is summed into the
* vctrl string, two equal resistors from vdd18 and vss (Thevenin vdd18/2, 185 kOhm).
* vg comes from an equal string that carries no slope current, drawn interleaved with the first
* so that they match: vg = Vmid = vdd18/2 at every code and temperature, and vctrl crosses it
* at 27 C. (A single string with vctrl hung off vg through a resistor moves vg by the slope
* current times the string's Thevenin resistance; handing that current back with complementary
* copies pushed vg to the rail on the copies' few-% mirror error.) V/R currents into a poly
* resistor: S and the crossing do not move with the resistor corner.
* Slope S = N*0.2 uA*0.45 %/K*185 kOhm: N = 5 gives about 0.8 mV/K, N = 36 about 6 mV/K.
* Sizes from build/gmid/nfet_01v8.csv and pfet_01v8.csv (tt, 27 C). Diffusion 0.29 um each side.
.subckt vctrl vdd18 vss ib_vctrl sc4 sc3 sc2 sc1 sc0 vctrl vg va
* va: the array's pull rail (architecture: VDD18/2); until the rebuild it is vg itself
Vva va vg 0

* --- references ---------------------------------------------------------------------------------
* PTAT: ib_vctrl into 50 units (W 2, L 4: 0.1 uA/um near gm/ID 19 at L 4 -- long for matching).
xnd ib_vctrl ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS PTAT gate ppt: 5 units (1 uA) through the diode xppd of 5 PMOS units.
xnpp ppt ib_vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppd ppt ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CTAT: xpcb feeds xmc1 with 2 uA PTAT; xmc2 holds VGS(xmc1) across rc, I_C = 2 uA at 27 C.
* xmc1 gm/ID 23 at L 1 (0.05 uA/um): W 40, weak inversion for the steepest VGS(T).
xpcb cb ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 pct cb ca vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rc: res_high_po 0.69 wide, R = 409 + 471*(l + 0.247); set so I_C/10 = I_P/50 at 27 C.
xrc ca vss vss sky130_fd_pr__res_high_po w=0.69 l=559.8
* PMOS CTAT gate pct: the diode of 10 PMOS units carries I_C.
xpcd pct pct vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS CTAT gate nct: 10 units of I_C into the diode of 10 NMOS units.
xpcn nct pct vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncd nct nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output strings and RF bypass ---------------------------------------------------------------
* vctrl string: 2 x 370 kOhm (2.4 uA), Thevenin 185 kOhm: 36 units * 0.2 uA * 0.45 %/K * 185 kOhm
* = 6 mV/K at code 31. vg string: the same, no slope current.
xrc1 vdd18 vctrl vss sky130_fd_pr__res_high_po w=0.69 l=784.8
xrc2 vctrl vss vss sky130_fd_pr__res_high_po w=0.69 l=784.8
xrg1 vdd18 vg vss sky130_fd_pr__res_high_po w=0.69 l=784.8
xrg2 vg vss vss sky130_fd_pr__res_high_po w=0.69 l=784.8
* bypass 0.9 pF MIM on each: tau 0.17 us on 185 kOhm at tt, 0.22 us at res and cap high
* (<= 0.25 us). MIM, so the bypass does not move with the voltage.
xcvc vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* --- slope DAC -------------------------------------------------------------------------------------
* Units W 2 L 4 (PMOS PTAT sources, NMOS CTAT sinks), 0.2 uA each; one switch per group and
* kind, W 1 L 0.15, gates at the rails' levels (the fixed group's are tied on, so every group
* sees the same switch); xi* invert the bits for the PMOS switches.
* fixed, always on: 5 units of each kind
xppf_0 ppf ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncf_0 ncf nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppf_1 ppf ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncf_1 ncf nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppf_2 ppf ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncf_2 ncf nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppf_3 ppf ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncf_3 ncf nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppf_4 ppf ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncf_4 ncf nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsppf vctrl vss ppf vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsncf vctrl vdd18 ncf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit sc0: 1 unit of each kind
xpp0_0 pp0 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc0_0 nc0 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0 sc0b sc0 vdd18 vss vctrl_inv
xspp0 vctrl sc0b pp0 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc0 vctrl sc0 nc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit sc1: 2 units of each kind
xpp1_0 pp1 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1_0 nc1 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1_1 pp1 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1_1 nc1 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 sc1b sc1 vdd18 vss vctrl_inv
xspp1 vctrl sc1b pp1 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc1 vctrl sc1 nc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit sc2: 4 units of each kind
xpp2_0 pp2 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2_0 nc2 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_1 pp2 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2_1 nc2 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_2 pp2 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2_2 nc2 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2_3 pp2 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2_3 nc2 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2 sc2b sc2 vdd18 vss vctrl_inv
xspp2 vctrl sc2b pp2 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc2 vctrl sc2 nc2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit sc3: 8 units of each kind
xpp3_0 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_0 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_1 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_1 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_2 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_2 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_3 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_3 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_4 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_4 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_5 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_5 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_6 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_6 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3_7 pp3 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3_7 nc3 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 sc3b sc3 vdd18 vss vctrl_inv
xspp3 vctrl sc3b pp3 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc3 vctrl sc3 nc3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit sc4: 16 units of each kind
xpp4_0 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_0 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_1 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_1 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_2 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_2 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_3 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_3 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_4 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_4 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_5 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_5 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_6 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_6 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_7 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_7 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_8 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_8 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_9 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_9 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_10 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_10 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_11 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_11 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_12 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_12 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_13 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_13 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_14 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_14 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4_15 pp4 ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4_15 nc4 nct vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4 sc4b sc4 vdd18 vss vctrl_inv
xspp4 vctrl sc4b pp4 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc4 vctrl sc4 nc4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vctrl

* code-bit inverter of the slope DAC (no DC current)
.subckt vctrl_inv y a vdd18 vss
xp y a vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vctrl_inv
