# TEXLO review table

Each finding of the design review of the plan (the shared design review, R1–R12), of the second
review (issue 4), of the review of the first circuit (C1–C9) and of the review of the corners
(D1–D6), the guard that stands for it in this project, and its status now. "Built" means the
guard runs in `signoff run signoff/texlo.toml`; "pending" means it is listed in signoff/pending with
its reason. Statuses name the run that set them (see README, "Results").

| # | finding | fix in the circuit | guard | status |
|---|---|---|---|---|
| R1 | VDD18 overshoot at power-up | ldo: OTA tail biased from VREF; pass gate pulled to VDD33 until the OTA conducts | startup bench prints `vdd18_peak_v`; own row `vdd18_peak` ≤ 1.95 V at every corner. Planted patch removing the pull-up: not built | built: ldo bench ramp_peak_v 1.880 / 1.891 / 1.900 V at tt / ss_cold / ff_hot (own row ldo_ramp_peak), startup bench vdd18_peak_v 1.841 / 1.898 / 1.801 V (own row vdd18_peak), clean-clone run of b3d2b91. The review's planted case (remove the pull-up) does not fail: with the OTA biased from VREF the pull-up never acts (peak unchanged, 1.859 V at tt); the planted case removes the ramp feed-forward instead (tests/faults/r1_no_ramp_feedforward.patch: 2.10 V at tt), a [[fault]] on ldo_ramp_peak, caught in that run |
| R2 | LDO loop unstable | ldo: Miller compensation with nulling resistor; OTA tail ≥ 20 µA | ldo bench prints `pm_deg` (locked stretch row), `pm_light_deg`, `pm_heavy_deg` (own rows ≥ 45°) | built: pm 66/61/65° at 1×/0.1×/1.3× at tt, 65/64/61 at ss_cold, 65/59/65 at ff_hot with the load-tracking OTA tail (ldo bench, signoff sim run of this circuit; design failures, item 55) |
| R3 | supply shift through the bias | bias and vctrl on VDD18; only the ldo on VDD33 | supply row (locked); supply bench prints `dib_core_pct` and `dvctrl_mv` | built: supply_shift +0.5…+2.8 ppm at −40 and 105 °C at every corner (met); over 2.7–3.6 V ib_core moves at most 0.008 %, vctrl 0.026 mV and vg − vctrl 0.010 mV (supply bench, clean-clone run of b3d2b91) |
| R4 | tail current and headroom | ib_core a PTAT/CTAT mix (+0.35 %/K); 1.5 mA tail | accuracy bench prints tail current, headroom and amplitude at every point; own row `tail_headroom` ≥ 50 mV | built: the tail MT alone since the pairs were resized (no cascode: docs/failures.md, item 62); least Vds − Vdsat over the measured cycles 164.5–406.1 mV over every accuracy point of tt, ss_cold and ff_hot (accuracy bench, signoff sim runs of this circuit; row tail_headroom met); amplitude printed at every point (0.54–1.21 V) |
| R5 | varactors biased by the tank common mode | varactors AC-coupled through MIM, gates at vg | accuracy bench prints tank common mode; model_error row (locked; the model is not built) | built in the circuit (varactors on MIM, gates at vg); tank CM printed by the accuracy bench; model_error pending (model not built) |
| R6 | coarse/fine tracking over the cap corners | fine steps through a series MIM; coarse units from one MIM geometry; the fine varactor sized 2.6× above the geometric mean because the bridge's DC-path poly moves with the MIM (design failures, item 18), accepted while every carry step holds 0…300 ppm at every corner | trim rows (locked) at all corners (trim bench prints `unit_lsb` too); the array bench (AC) prints `unit_lsb` and own rows unit_lsb_tt / _ss_cold / _ff_hot hold it in each corner's window for carry steps of 0…300 ppm; planted patch tests/faults/r6_fine_varactor_geomean.patch (the fine varactors back at the geometric-mean point) must fail unit_lsb_ss_cold | pending on the drawn tank: the array bench (AC, tank alone) reads unit_lsb 28.86 / 27.99 / 30.46 at tt / ss_cold / ff_hot where the oscillator (trim bench) reads 31.68 / 31.66 / 33.06 (30.82 / 32.19 at the crossed corners), so the AC proxy no longer reads the carries (docs/failures.md, item 76); the planted patch, now in the schematic and the drawing alike (build `make pex`), moves ss_cold to 33.10, but the row misses without it too (texlo:faults:r6_fine_varactor_geomean pending). The locked trim steps on the drawn tank: 48.1–239.9 / 78.4–278.6 / 97.4–432.8 ppm (clean-clone run of 6f313da; ff_hot's 31→32 over 300, and the crossed corners' carries, pending; items 74, 75, 80). On the schematic: unit_lsb 31.62 / 31.55 / 32.62 by AC (clean-clone run of 8c10796) |
| R7 | capacitor-only nodes in the array | DC path for every inner node | every bench's operating point converges without rshunt (no bench sets rshunt); the lco bench prints the array Q | built: no bench sets rshunt; every frequency bench's op converges directly from benches/opstart.inc (C6) |
| R8 | slope code moves the 27 °C frequency | PTAT and CTAT both V/R on res_high_po | vctrl bench prints `pivot_mv`; own row `vctrl_pivot` ≤ 3 mV. The cocotb case with a 15 K pivot offset needs the search logic: not built | open: pivot 0.05 / 1.25 / 0.90 mV for the nominal dies at tt / ss_cold / ff_hot (met), 0.25–10.0 mV over 20 mismatch samples at tt (vctrl bench, signoff sim runs of this circuit); row vctrl_pivot, now over its samples, pending; the stand-in trim corrects fcode from 27 °C readings at two slope codes |
| R9 | trim quantization and the 85 °C lever | nearest-of-two final comparison | cocotb cases (85 °C reading ±2 counts and ±1 K, model slope ±3 ppm/K): the search logic is not built | pending (`trim-search-logic`) |
| R10 | one-sided temperature residual | the model offsets the 27 °C target to centre the residual; slope span +20…+120 ppm/K | accuracy row (locked) at six temperatures; the model bench prints its predicted residual | partly built: the stand-in offsets the 27 °C target by one frozen figure for every die (−369.8 ppm, the middle of the typical die's residual: trim/standin.py, README, Trim); the model is not built (pending `model`); the slope span is measured on the vctrl and varactor benches (see C2, pending slope-span) |
| R11 | trim range at cap low | span ≥ 725–875 MHz at tt; fixed MIM 17.31 µm centres it for the crossed dies | trim rows (locked) at every corner and at the crossed corners (signoff/crossed.toml) | fmax, fmin hold at five corners; steps pending |
| R12 | sign-off run time | per-bench budgets; direct operating point; 163 ns frequency transients at 7 ps, corrected for the step; window-agreement settling (C8, D5) | README records CPU-minutes per bench and the whole run's time; CI within its limit | see README, Run times |
| I4.1 | `make trim` would choose codes from the die's own characterised parameters, which a tester never has | the trim procedure may use only a tester's readings (counts at 27 and 85 °C, at a second slope code if needed) and one parameter set frozen for all corners; the corner netlist acts only as the die | the `make trim` rule is written into architecture notes of this project (README, "Trim"); the stand-in trim/standin.py already uses only frequency readings | pending (`trim-frozen-model`): make trim and the model are not built |
| C1 | v_ctrl and vg too weak for their load | vctrl, vg and va from unity-gain followers into RF bypasses; the array's pulls and bridges return to va, vg carries only the varactor gates | every frequency bench's window agreement (20 ppm over two 32-period windows from 110 ns); the vctrl bench prints settle_vctrl_ns, settle_vg_ns, settle_va_ns (own rows ≤ 10 ns) and each follower's phase margin (own rows ≥ 45°) | built: vctrl (its follower added: design failures, item 54), vg and va from unity-gain followers; every frequency point's windows agree within 7 ppm from 110 ns (signoff sim runs of this circuit); settle_vctrl / vg / va 36–39 / 52–58 / 124–157 ns at the three corners (vctrl bench) (own rows ≤ 10 ns: pending) |
| C2 | varactor biased on the knee of its C–V | vg − vctrl(27 °C) at the C–V transition's centre; small swing, larger varactor share | benches/varactor.sp prints C, dC/dV and the bias point against the centre; the accuracy bench prints vgw_mv at every point | partly built: vg − vctrl(27 °C) ≈ +0.243 V at tt, 0.09 V under the C–V centre at ss_cold and 0.15 V over it at ff_hot (varactor and vctrl benches); native drift −146 / −151 / −111 ppm/K at tt / ss_cold / ff_hot (drift block bench); slope codes +112…+214 ppm/K at tt in ≤ 3.3 ppm/K steps, spanning the three corners' needs but not the literal +20…+120 (pending slope-span) |
| C3 | pivot from two large, separately mirrored currents | PTAT − CTAT formed once; the 5-bit code scales that one difference | vctrl bench prints pivot_mv (own row vctrl_pivot ≤ 3 mV) and pivot_lin_mv (departure from a line in the code); vctrl_monotonic (locked) in 20 samples | partly built: one PTAT − CTAT difference (20 µA each) scaled by a binary feedback string with NMOS switches, monotonic in 20 samples at each corner (vctrl_monotonic met); pivot 0.05 / 1.25 / 0.90 mV at tt / ss_cold / ff_hot, up to 10.0 mV in mismatch at tt, linear in the code within 0.0001 mV (vctrl bench, signoff sim runs of this circuit; vctrl_pivot pending over its samples) |
| C4 | tail headroom and open-loop amplitude | headroom designed in at every accuracy point; swing held over temperature | own row tail_headroom ≥ 50 mV, now the least Vds − Vdsat over the measured cycles (accuracy bench); amplitude (amp_v) printed at every accuracy point | built: least headroom 164.5 mV (ss_cold, 105 °C) over all accuracy points, the tail without a cascode; swing within ±2.5 / ±2.2 / ±1.7 % over −40…105 °C at tt / ss_cold / ff_hot with the compensation acting (accuracy bench at the dies' codes, signoff sim runs of this circuit) |
| C5 | trim_below at ff_hot judged on the wrong bench | fixed MIM re-sized with the compensation's lift at 105 °C counted | trim rows (locked) on the trim bench, now the oscillator with its real bias and v_ctrl on an ideal rail | built: fmax 861.9 / 848.3 / 869.6 MHz, fmin 713.8 / 678.5 / 742.3 MHz at tt / ss_cold / ff_hot, steps 88–273 ppm, unit_lsb 31.4–31.7 (trim bench on the macro from the corner's VDD33, clean-clone run of b3d2b91) |
| C6 | runs voided by Newton excursions | frequency benches: the operating point is solved directly (no transient op) once the bias's start-up is well posed; startup bench: starts from the power-up state (uic, every node at 0 V with the supplies at 0 V), so no operating point is solved at zero supply | signoff voids a run on any ngspice error: startup row (locked) at every corner, every frequency row | built: no bench printed an ngspice error at any corner in the signoff sim runs of this circuit; opstart.py now also writes the bias block's nodes (its comparator start-up needed gmin stepping at ss_cold, code 0) and the vctrl block's inverted slope bits as expressions of the slope code (docs/failures.md, items 65, 66); the startup runs start from the power-up state |
| C7 | bias start-up slow, and its figure wrong | bias start-up (bias block) | startup.py's bias_us now reads the core's reference current averaged over each 1.25 ns tank period (the 2f0 charging current drops out); bias_startup (locked stretch) | built: the bias block settles 0.21–0.23 µs after VDD18 reaches 1.75 V at every corner (benches/bias_start.sp, block bench); bias_us 1.42 / 2.11 / 1.01 µs at tt / ss_cold / ff_hot on the period-averaged current (startup bench): ss_cold misses the stretch row on the ldo's late VDD18 (docs/failures.md, item 66) |
| C8 | sign-off run time | direct op; 163 ns transients (170 on the trim bench) at 7 ps for every frequency point, each figure corrected for the trapezoidal error, two 16-period windows from 120 ns (D5); the trim bench with an operating point a code (in one transient the steps did not hold: docs/failures.md, item 59); a 3.2 µs startup run at 5 ps; the vctrl bench's continuation sweeps at 13.4 / 15.6 K and its transient at 100 ps; fewer instances in vctrl | README's run-time table (CPU-minutes per bench); CI within its limit | see README, Run times (the clean-clone run named there) |
| C9 | figures that can pass while the circuit fails | settle by construction; stand-in readings held to the benches' 20 ppm; supply bench reports vg − vctrl (dvgw_mv); startup.py refuses a run shorter than the ramp, the row's limit and five periods; R10–R12 above corrected | the benches' figures; this table | built |
| D1 | the cold-side bend is not mainly the varactor's offset, and no offset-and-slope trim removes it | the curvature cut at its sources: the pairs resized (D2), the tail without its cascode, the varactor's bias placed at +0.287 V, the stand-in's 27 °C target offset by one frozen figure (−369.8 ppm, the middle of the typical die's residual); the second-order term is not built | accuracy row (locked) at three corners; the accuracy bench prints swing and vg − vctrl; freq.py drift_table prints the residual's parts with the compensation on (README, Native drift, apportioned) | built: accuracy −492.2…+364.0 / −657.6…−429.1 / −391.9…+874.6 ppm at tt / ss_cold / ff_hot (clean-clone run of 6f313da, drawn core; docs/failures.md, items 62–64 and 67: three recorded attempts). What is left at tt and ff_hot is a cold-side lift of about +1000 / +1200 ppm at −40 °C over 27 °C (k about +0.12 / +0.14 ppm/K²) while ss_cold is flat, so a fixed term would bend ss_cold; the tester's 27/85 °C readings do not show it per die, so the trimmed second-order term and its check on dies off the locked corners are not built (the model issue can take it up). The stretch row (±500) misses at ss_cold and ff_hot in that run |
| D2 | native drift four times the coil's, not apportioned | apportioned (benches/drift_parts.sp, benches/branch_q.sp, freq.py drift_table, `make drift`): the pairs carried −113 / −92 / −96 ppm/K and more than the whole bow; the PMOS pair went 160 → 48 µm a side (the seed paper, section II.A), and the tail lost its cascode to keep its headroom; the fixed MIM took the 0.14 pF the pairs gave back. The start-up margin from the varactor branch's loss was not won back: the branch is 14–18 % of the tank's loss and its share of the drift +0.3…+1.6 ppm/K; the margin at ss_cold, 105 °C is 2.09 (2.43) | the drift table of parts in the README; accuracy row | built: native drift −70 / −85 / −52 ppm/K (−146 / −151 / −111), README, Native drift, apportioned (make drift on this circuit); the review's trap did not hold: ngspice-45 re-reads the kit's temper expressions on option temp (docs/failures.md, item 61) |
| D3 | startup at ss_cold cannot pass as built, and tt passes on a slow tail | accuracy first (D1); vctrl's slope currents 20 µA and its string 1/20 (R(31)·cf about 25 ns); its amplifiers' tails on a reference of their own; a bias start-up that pulls until the multiplier's own balance, read on n1, holds | startup row (locked); startup.py's last 20 periods against the steady state of the same die, corner, temperature and VDD33, read by the accuracy bench's circuit and method (trim/standin.py steady_frequency): own row startup_tail ≤ 100 ppm | built: settle 0.49 / 1.18 / 0.14 µs, tail +6.4 / −10.3 / +6.5 ppm at tt / ss_cold / ff_hot (signoff sim runs of this circuit). bias_startup (stretch) stays 2.11 µs at ss_cold: the ldo brings VDD18 to 1.75 V only at 1.88 µs there (docs/failures.md, item 66) |
| D4 | mismatch moves the varactor's bias point | the vctrl block's pivot mirrors as single wide instances at 20 µA (block alone on an ideal ib_vctrl: σ 1.7 / 2.1 mV at codes 0 / 31, from 5.4 / 9.7); `make mismatch` trims three fixed-seed tt dies with the stand-in and reads their accuracy | vctrl_pivot (own row) now over its 20 samples; make mismatch's trimmed dies | pending: pivot 0.25–10.0 mV in the 20 samples at tt (σ 3.0, was 8.4): the bias block's ib_vctrl spreads 3.7 % and lands on the pivot as I_P's spread; the bias block's matching is not sized for it yet. Trimmed dies: three fixed-seed tt dies (seeds 1, 2, 3), each trimmed by the stand-in from its own readings: worst −498.5 / +616.7 / +538.3 ppm over −40…105 °C at 3.3 V (make mismatch's stand-in step, run on this circuit) |
| D5 | run cost over a 2-core CI | every frequency figure corrected for the trapezoidal error and the step lengthened where the corrected figures at h and h/2 agree within 3 ppm; 16-period windows; the trim codes inside one transient; the startup step checked the same way | README's run-time table (CPU-minutes of user time per bench, whole run ≤ 150); the step checks recorded (README, How a frequency is measured; docs/failures.md, items 58–60); CI within its limit | built, but for the trim codes in one transient: freq.py and startup.py correct every frequency and period for the step; the frequency benches run at 7 ps (corrected figures at 7 and 3.5 ps within 1.1–2.9 ppm at tt / ss_cold / ff_hot, 27 °C), two 16-period windows from 120 ns; the vctrl bench's continuation and transient steps doubled (figures unchanged); the trim bench keeps an operating point a code (read in one transient, the worst step stayed 24–38 ppm off even 180 ns after a switch: item 59); the startup run stays at 5 ps, its periods corrected (7 and 10 ps moved the last periods at tt 58 and 30 ppm against the step halved: item 60); the whole run's user time is in README, Run times |
| D6 | the stand-in reads to 0.1 ppm, a tester to 9.8 | the stand-in takes each reading as a tester's count: CLK25 edges in 4096 µs, whole edges (9.77 ppm a count) | the stand-in's readings (count and frequency) in trim/codes.spice's header; tests/test_standin.py | built |
| X1 | accuracy at ss with res and cap low (issue "Accuracy at slow transistors with low passives") | none kept: three attempts (docs/failures.md, items 84–86) | accuracy row at the crossed corners (signoff/crossed.toml) | pending: +1188.3 ppm at ss_cold_rclow, −40 °C |
| X2 | VREF's conditions unstated (issue "Documents: what VREF must be") | none: documents | README, Using the macro: VREF exactly 1.2 V, low-impedance, −43 ppm/mV; at 1.2 V when VDD33 is; spice/ldo.spice header corrected | built (signoff sim runs of cf017af) |
| X3 | the tank's p-tap row short of its implant at both ends, psd.5a (issue 29) | the row's psdm 0.125 µm past each slice's edges (layout/draw_core.py, slice_cell) | tests/test_layout_drc.py: psdm and nsdm enclose diff and tap by 0.125 µm on both drawn cells (the rule is in neither of signoff's decks) | built, as a pytest in make test rather than a signoff row: clean on both cells (pytest run of this commit); LVS passes and the extracted netlists are unchanged (make layout) |
