# TEXLO design failures

Each failure met while designing, with its cause and its fix. Newest blocks last. Figures name the
bench and corner that showed them (`signoff sim signoff/texlo.toml BENCH --corner C`, or a scratch
deck where said).

## ldo

1. **Pass-gate pull-up leaked.** line_mv was −3.8 mV at ss_cold (ldo bench). Cause: the enable
   detector's 3 µA copy into 1 MΩ left the pull-up's gate 1.2 V below VDD33 = 3.6 V, so the pull-up
   leaked 0.7 µA into the pass gate. Fix: an 8× detector copy; the gate now sits within 0.1 V of
   VDD33.
2. **VDD18 overshoot to 2.03–2.10 V during the supply ramp** (scratch ramp deck, then the ldo bench's
   ramp section). Cause: while regulating, the pass gate must rise as fast as VDD33, and the Miller
   capacitor alone then takes cc·dV/dt ≈ 29 µA, nearly the whole OTA tail; a larger tail made it
   worse (the gate sits lower in dropout). An RC filter on VREF did not help and was removed. Fix: a
   supply-ramp feed-forward: a 4 pF capacitor sets a current in a diode and a 2.5× mirror returns it
   into the pass gate; it carries nothing with VDD33 steady. The review's R1 pull-up alone does not
   hold the gate here (removing it left the peak unchanged: 1.859 V at tt), because the OTA is biased
   from VREF and conducts early; the planted R1 case therefore removes the feed-forward
   (tests/faults/r1_no_ramp_feedforward.patch: ramp_peak_v 2.10 V at tt).

## bias

3. **Start-up device left on.** The core reference ran at 14 µA instead of 5 µA in the first
   beta multiplier, 7 µA of it from the start-up device. Cause: its 2 µm pull-down lost to the weak
   pull-up. Fix: a 20 µm pull-down.
4. **Weak CTAT.** VGS/R fell only 0.1 %/K: the CTAT device was in moderate inversion. Fix: deep weak
   inversion (−0.2 %/K). The PTAT part alone reaches only +0.25 %/K, so ib_core takes the CTAT off
   the PTAT (5·I_P − 1.5·I_C) to reach +0.35 %/K (R4).

## vctrl

5. **vg pushed to the rail.** vg sat at 1.74 V. Cause: complementary copies meant to hand the slope
   current back to vg drove their few-percent mirror error into a 200 kΩ node. Fix: two equal
   strings, one for vctrl and one for vg, drawn interleaved.
6. **vg moving with the slope current** (by calculation, not a run): hanging vctrl off vg through a
   resistor moves vg by the slope current times the string's Thevenin resistance, about 95 mV. Fix:
   the same two-string design.
7. **Pivot not held over process and mismatch (open).** vctrl bench: pivot_mv 0.29 mV at tt, 41.6 at
   ss_cold, 40.2 at ff_hot; 8–224 mV over 20 mismatch samples at tt. Cause: with both currents V/R on
   res_high_po the resistor corner cancels, but the CTAT's VGS moves with the MOS corner (about
   40 mV of pivot at 6 mV/K), and the PTAT n·Vt·ln8/R moves a few percent with the mismatch of its two
   devices. Holding 3 mV needs the PTAT and CTAT to balance at 27 °C within about 0.3 %, which no
   untrimmed pair holds. Not fixed in this first cut: the row vctrl_pivot stays pending. The trim
   stand-in reads f(27 °C) at two slope codes and corrects fcode for the chosen one (the review's
   "the model corrects fcode for the final scode").

## Process

8. **A mismatch run used too many cores.** `signoff sim ... vctrl` ran 20 samples on all cores while
   other work ran. Use `--samples 0` while designing and `-j 2` for mismatch runs beside other work.

## squarer and div32 (bench only; the circuits needed no fix)

9. **"ambiguous output redirect" and no figures** on the clock bench: `>` and `&` in a control-block
   `let`/`if` are read as output redirects (one wrote a stray file). Fix: `gt`, `lt`, `and`.
10. **Run voided: "the measure t5 found nothing"**: 260 ns transients ended before the fifth clk25
    edge (280.8 ns). Fix: 300 ns transients.
11. **Negative rise time** (tr90 < tr10): the 10 % search started at the 50 % crossing and found the
    next period's edge. Fix: start it 2 ns before.

## core, tank, coil (lco bench: `signoff sim benches/blocks.toml lco --corner C`)

12. **Transient stall from the start at amplitude.** `.ic` at ±A/2 across the tank put V/R of the
    coil (about 160 mA through 5 Ω) into the operating point; the time step collapsed to 1e-16 s.
    Fix: start at CM ± A/(2Q) (the coil's peak current through its resistance).
13. **Frequency drift at code 0 (20–215 ppm between windows).** The off-state PMOS pull rectified the
    charging current of the poly's far-end capacitance and pulled the off node's DC down. Fix: the
    poly on the node side, the PMOS on the vg side.
14. **Windows disagreeing by 36 ppm at tt.** The varactor gate's DC shifts when the swing starts,
    and a 15–47 kΩ gate resistor restored it too slowly. Fix: 5.3 kΩ (about 6 ns), windows from 40 ns.
15. **Fine bit 0 at 0.95 fF instead of 1.5 fF.** A 30 kΩ bridge pull was only 1.7× the node's
    reactance and loaded it. Fix: R well above the reactance, scaled per bit by m.
16. **Fine bits off binary by 1.5 %.** cap_var_lvt's fixed 0.15 fF terminal capacitances do not
    scale with its vm. Fix: m= per bit instead of vm.
17. **Carry 511→512 unlike 31→32 (0.3 to 1.5 LSB) at tt.** Per-bit switches with rounded finger
    counts made coarse units unequal. Fix: per-unit devices through m = n; MIM units stay separate
    instances.
18. **Coarse/fine ratio off by 10 % over the corners.** The res_high_po that gives each fine bridge
    its DC path (R7) puts about 4 fF of poly capacitance on the bridge, which moves with the cap
    corner like the MIM while the varactor moves the other way; at the geometric mean the carry
    31→32 sat at +3.8 LSB at ss_cold (about 900 ppm, by AC). Fix: the fine varactor sized 2.6×
    above the geometric mean, so the LSB follows the MIM (sensitivity 1.35 to the MIM, −0.35 to the
    varactor): corner steps 98–256 ppm. This departs from the letter of R6 (MOS sensitivity at most
    1/10 of the MIM's); see docs/review.md.
19. **5.8 min a frequency point.** 62 varactor instances, each with a behavioural charge. Fix: one
    instance a bit (m=); about 80 s a point on the lco bench.

## benches and run time

20. **"out of range for cosh" in the operating point of the whole macro.** The direct Newton
    iterations of the op throw VDD18 (the ldo's output) to hundreds of volts, the code drivers and
    fine-bit wells follow, and the kit's cap_var_lvt charge expression overflows; ngspice recovers by
    gmin stepping, but the printed error voids the run. `.nodeset` on the rail, the ldo's nodes and
    the varactor nodes did not remove it, nor did source stepping. With an ideal 1.8 V rail it does
    not occur. Fix: the frequency benches find the op by a transient (ngspice `optran`, supplies
    ramped), with no `.ic`, and a 1 ns current pulse starts the tank.
21. **A whole-macro point at 3 ps takes minutes.** About 1 s of CPU a simulated ns for the macro
    without div32 (accuracy bench, tt); the startup bench (3.4 µs with div32) did not finish in
    30 minutes at 3 ps. Fix so far: the startup bench at 5 ps (see its header); the cost itself
    (about 500 MOS and varactor instances, most in vctrl's slope DAC and the tank) is open.
22. **Fatal model check at ss.** The bias block's start-up pull-up, pfet_01v8 0.42/20, falls in a
    bin of the kit whose Pclm is negative at ss; ngspice stops the analysis ("Pclm is not
    positive"), so no bench with the bias block ran at ss_cold. Fix: 0.5/20, as weak.
23. **Frequency benches do not settle within their windows (open).** In the sign-off run (clean
    clone of e56f3b2), 27 of 36 accuracy points had their two 64-period windows apart by 22 to
    957 ppm, so they gave no figure. At tt, 27 °C, 2.7 V the tank frequency rose from 803.83 to
    804.36 MHz between 40 and 200 ns, each 20 ns step about 0.92 of the one before (τ ≈ 240 ns),
    and vctrl and vg averaged 0.847 and 0.853 V over 120–220 ns instead of VDD18/2 = 0.9 V. The
    start (transient op, then a current kick) leaves vctrl and vg pulled below Vmid; they recover
    through their 185 kΩ strings and 0.9 pF bypasses, and the drift is about twice as large at
    VDD33 = 2.7 V as at 3.6 V. Cause not yet isolated (the charge the varactor and fine-bit bridges
    take from vg and vctrl as the swing builds, or the rail's response): first attempt, not fixed.
24. **"out of range for cosh" again in the looping benches.** The supply and trim benches alter a
    parameter and `reset` for every point; `reset` drops the `optran` setting, so every point after
    the first found its op by Newton iterations again, and the errors voided those runs (sign-off
    run of e56f3b2). Fix: `optran` is set again after each `reset` (checked on a two-point loop of
    the supply deck at tt, −40 °C: no error).
25. **Startup runs voided, output far from 25 MHz (open).** In the sign-off run of e56f3b2 the
    startup bench printed "out of range for cosh" during the supply ramp (Newton iterations again
    throw a varactor node far), which voids the run; its waveforms show the output not settled:
    25.17 MHz at tt with the stand-in's die-0 code, though that code read 801.4 MHz 40–250 ns after
    start. The tank keeps drifting up for microseconds after start, far more than the short
    windows show (same cause as failure 23). First attempt; not fixed.

## Second circuit (issue 6): settling, clean runs, run cost

26. **The transient op cost most of a frequency point, and its end was not the operating point.**
    Measured here (scratch decks, tt): `optran` with a 0.6 µs ramp and trapezoidal integration let
    the oscillator start inside the op (22 s for 0.6 µs); with Gear it stayed balanced but VDD18 was
    still 7 mV short of regulation at the op's end, so the measured transient would have kept
    settling. Fix: the frequency benches solve the operating point directly (item 27) and start the
    tank with a 1 ns kick; a point now costs about 85 CPU-s (130 ns at 3 ps) instead of 6–9 minutes.
27. **Direct Newton iterations ran away (review C6).** Bisected on scratch op decks at the three
    corners, −40/27/105 °C: the ldo alone threw VDD18 to about 28 600 V in its first iterations (a
    probe varactor on each ldo node showed the feedback divider's nodes, that is VDD18, running
    away); the trim array alone failed direct Newton at −40 °C wherever a coarse bit was on (the
    on-switch and its two pull-downs form a zero-current loop of on-transistors; removing one
    pull-down cured tt but not ff_hot); the bias block alone at ff_hot, −40 °C; the core alone at
    ff_hot, 27 °C. ngspice then falls back to gmin or source stepping, whose iterates throw the
    varactor terminals past the kit's cosh limit (an error that voids the run). Tried and not
    enough: `.nodeset` on VDD18 alone (cures the ldo alone at every corner, not the macro), on VDD18,
    vctrl, vg and va; gmin and source stepping ladders (`gminsteps=100`, `srcsteps=200/1000`);
    `itl1`, `gmin`, `abstol`, `pivtol`; a poly path on the ldo's feed-forward node. Fix: the
    frequency benches start Newton from the macro's own tt operating point, written as .nodeset
    values by benches/opstart.py (the ldo's upper nodes follow VDD33, the coarse trim nodes follow
    the code, the bias block's are left free): all 72 points (3 corners × 6 temperatures × 4
    supplies) of the macro and all 42 trim-bench points converge directly, with no error and the
    same solution as the stepped one. A .nodeset is only the start of the iterations. Open point:
    the file must be written again after every cell change (`make opstart`).
28. **The startup bench's operating point at zero supply.** With VDD33 and VREF at 0 V at t = 0,
    the macro's nodes are held only by off transistors and the direct Newton iterate ran away
    there too ("out of range for cosh" in the varactor branch, scratch deck, tt). Fix: the startup
    bench starts from the power-up state itself (`uic`: every node at 0 V), which is what the
    specification's ramp describes; a 1.3 µs scratch run at tt then printed no error.
29. **Numerical frequency offset of the transient (recorded once).** lco deck at tt, code 432,
    trapezoidal: 3 ps against 1.5 ps moves the frequency −11.8 ppm (under the notes' 20 ppm), 5 ps
    against 1.5 ps −46 ppm; Gear at 3 ps against trapezoidal at 1.5 ps −68 ppm. The error goes as
    h², so 3 ps sits about −16 ppm from the step-free value. Once the benches' settling had to grow
    (item 32), 3.5 ps against 1.75 ps was run too: −18.5 ppm, inside the notes' 20 ppm. Every
    frequency bench and the stand-in trim use trapezoidal integration at 3.5 ps (about −21 ppm from
    the step-free value, common to all of them); the startup bench 5 ps (about −44 ppm, against its
    1000 ppm row).
30. **Windows 756 ppm apart at tt, 27 °C** (accuracy bench, first run of the rebuilt vctrl): the
    tank dipped from 796.15 to 794.45 MHz between 36 and 77 ns and recovered to 794.97 MHz by
    117 ns. vctrl averaged 0.8963 V over 40–130 ns against 0.9007 V at the op (the varactor wells
    take charge from it as the swing builds; 156 ppm/mV), va 0.9099 V against 0.9003 V. Cause: the
    followers' bandwidth (2–8 MHz) against their loads. Fix: see the vctrl entries of this round.
31. **Supply points stepped inside one transient disturbed the ldo.** Scratch run of the supply
    bench at tt, 105 °C with VDD33 stepped 3.3 → 2.7 → 3.0 → 3.6 V by 10 ns ramps: VDD18 moved by
    341 mV between the 2.7 and 3.6 V levels and no level's windows agreed (1590–7585 ppm). Cause: a
    60 mV/ns step drives the ldo's ramp feed-forward (sized for the 3.6 V/µs power-up ramp) hard into
    the pass gate. Ramps as slow as a supply really moves would cost more than separate points.
    Fix: each supply level keeps its own operating point and transient.
32. **The macro settles in about 150 ns, not 36.** Long runs of the accuracy deck at tt, 27 °C,
    3.6 V (600 and 280 ns, every 16 periods): with the first rebuilt vctrl the frequency was within
    20 ppm of its final value only after about 300 ns (the tank's common mode rises 20 mV as the
    swing builds and kicked vctrl about 30 mV through the varactors; vctrl's string loop and the
    followers recovered over 100–150 ns; va decayed with τ ≈ 130 ns; VDD18 drifted 1.9 mV over
    300 ns). Starting the op with the tank nodes held at an oscillating common mode (`.ic`) moved
    the whole op (VDD18 1.779 V at t = 0) and was worse. A faster vctrl loop (200 µA, 3 pF across
    its string) and followers (100 µA, 3 pF) brought it to about 185 ns; the core's cascode gate
    taken from its own diode (no capacitor through the bias line) to 23 ppm at 62 ns and 5 ppm at
    83 ns (same deck). What remains: the trim array's off nodes and bridges relax through their
    pulls (τ ≈ 28 ns) and VDD18 moves about 2 mV through the ldo's loop (about 23 ppm/mV with the
    whole rail). Fix for now: every frequency bench reads its windows from 190 ns (295 ns of
    transient, so that 64 periods fit at the trim range's lowest frequency: 280 ns left code 1023
    one crossing short in the stand-in's first run), about 2.5 times the planned 120 ns; see
    README, Run times.
33. **Benches and scratch runs disagreed by 4600 ppm.** The stand-in trim and the scratch decks ran
    ngspice with its defaults; signoff runs the kit's start-up settings (HSPICE-compatible parsing,
    `ngbehavior=hsa`), and the same deck gave 786.53 MHz against 790.17 MHz. Fix: the stand-in trim
    and benches/opstart.py write the kit's spinit settings into each run's .spiceinit; a stand-in
    reading now matches the bench within 1 ppm (790.1699 against 790.1691 MHz at tt, 27 °C, 3.6 V).

### vctrl, core and bias in this round (block-bench runs)

34. **vctrl's slow tail came from its feedback path.** The string R(code) (up to about 120 kΩ) with
    the summing node's capacitance and 0.2 pF across it gave a slow pole-zero pair: 150–160 ns to
    0.1 mV after a step (vctrl bench), and a 2× faster amplifier still took 154 ns. Fix: 3 pF across
    the string (about ten times the node's capacitance) and a 200 µA amplifier: 21–30 ns.
35. **Buffers outside vctrl's loop broke the macro's direct operating point.** A unity follower from
    the loop's output onto vctrl, two-stage output stages, and lvt mirrors on a follower each made
    benches/opstart.py's tt op fail (gmin stepping, cosh overflow); `rshunt` cured the vctrl bench
    only and is not used. Fix: one loop, made fast; pfet_01v8 mirrors.
36. **Fixing vg alone made the macro worse** (windows 756 → 1370 ppm apart at tt, 27 °C): the varactor
    sees vg − vctrl, and a held vg took the whole of vctrl's error. Fix: settle vctrl first.
37. **A larger vctrl bypass slowed it** (3 pF: 0.56 mV off at 40 ns after the start, against 0.13 mV
    with 0.5 pF): the amplifier's bandwidth fell with its load. Kept at 0.5 pF.
38. **vg and va do not settle within 10 ns (open).** vg drives two varactor gate networks (about
    14 pF behind 650 Ω each): a 100 µA follower gives about 23 ns of time constant (107–115 ns to
    0.1 mV); va's load is the array's off nodes and bridges relaxing through their pulls (about
    28 ns; 118–156 ns to 0.1 mV), which moves the frequency only about 1 ppm/mV.
39. **The tail's cascode bias followed the reference current.** With Rb carrying ib_core, I·Rb rose
    with ib_core's +0.46 %/K, Vds(MT) grew 0.22 V over −40…105 °C and MCT went into triode at
    ss_cold, 105 °C (−8 mV of headroom, least over a cycle). Fix: the cascode gate from its own
    diode MB fed from the rail; least headroom now 108 mV (MT, ff_hot, 105 °C; lco bench).
40. **The cascode-gate capacitor kept the frequency moving.** The first cut's 1 pF on the cascode
    gate discharged through Rb into the mirror after the start-up jump of the tail node: the tail
    was about 1.5 % off for about 30 ns, 85 ppm between windows at tt, 27 °C. Fix: the separate
    low-impedance cascode gate, no capacitor.
41. **Start-up margin 1.83 at ss_cold, 105 °C** (highest coil loss, lowest tail for the
    temperature; AC at the op, lco bench). Fix: tail 1:84 (1.68 mA at tt, 27 °C) and NMOS pair
    W 100; now 2.16 or more at every corner and temperature.
42. **The varactor's rectified charge relaxes through its gate resistor** (about 1.3 kΩ against
    3.6 pF and the varactor: τ ≈ 8–10 ns), up to 176 ppm between windows read from 36 ns at
    ss_cold (lco bench); a quarter of the resistor settled it but cost 23 % of the swing. Open in
    the tank; the windows from 190 ns settle.
43. **ngspice control traps met:** `compose v values 27 -40 105` reads `27 -40` as one difference
    (put negatives in parentheses); `reset` restores the deck's `.temp` (set `option temp` after
    it, or use `alter` and no reset); `vector(n)` holds 0…n−1, not zeros; averages over windows that
    are not whole periods turn the 2f0 ripple into a false slow wobble.
44. **Accuracy rises steeply below 27 °C (first attempt; cause in item 46).** Sign-off run of 5ca3d6f, accuracy
    bench at the stand-in's codes: +1281…+1672 ppm at 0 °C and +5856…+6402 ppm at −40 °C at all three
    corners alike, while 27…105 °C stays within −1747…+382 ppm (within ±404 at tt and ff_hot). The
    swing falls only 4–8 % at −40 °C and vg − vctrl rises 29–34 mV there (the slope code at work).
    Not yet isolated: the drift block bench (native drift with v_ctrl held) was written but not run
    in this session; candidates are the tail's temperature shaping below 27 °C, the varactor gain's
    change with vg − vctrl, and the stand-in's slope code chosen from 27 and 85 °C only.
45. **The trim rows were refused in the clean-clone run of 5ca3d6f.** The trim bench ran the
    oscillator on an ideal 1.8 V rail, as the architecture allows, so its deck never used the
    corner's VDD33; the sign-off tool refuses a row whose bench ignores a supply that its corners
    set. Fix: the trim bench runs the macro without div32 (the ldo from the corner's VDD33), as the
    accuracy bench does.
46. **Item 44's cause: vctrl's CTAT current collapsed below about 10 °C.** Drift block bench at
    tt (native drift, v_ctrl held): −146 ppm/K, smooth; the accuracy runs' vg − vctrl rose 1.03
    mV/K above 27 °C but only 0.22 mV/K from 0 to −40 °C. A DC temperature sweep of the vctrl
    block showed why: its CTAT loop needs VSG(xpc) + VGS(xm1) below VDD18 with room for xm2, and
    the pfet_01v8 diode xpc (|Vt| 1.14 V at −40 °C, L 4) took 1.33 V: xm2 was left 1 mV of VDS, I_C
    fell to zero and the slope code stopped acting on the cold side. Fix: xpc and xpcs
    pfet_01v8_lvt (xm2 keeps 0.39 V at −40 °C) and rc retuned for the pivot; vctrl is now linear
    over −40…105 °C at all three corners (each side's slope within about 2 % of the chord).
47. **The frequency took 200 ns to settle at ff_hot, 105 °C and ss_cold, −40 °C** (scratch
    profiles from t = 0, rebuilt vctrl): +8800 / −4900 ppm at 20 ns, still 28 / 23 ppm off at
    200 ns, while tt was within 20 ppm by 110 ns. Two slow paths: the reference divider (nm, ng)
    at 150 kΩ against the amplifiers' inputs and its own poly capacitance recovered with about 60
    ns from VDD18's step at the start; and the vg follower (100 µA, about 1.6 kΩ) restored the
    varactors' 35 mV kick with about 23 ns. Fix: the divider at 30 µA (15 kΩ), the vg follower at
    300 µA; then every profiled point gives two 32-period windows from 100 ns that agree within
    14 ppm and lie within 7 ppm of the frequency at 200 ns: tt at −40 and 105 °C, ss_cold at 105 °C
    and at 27 °C with codes 0 and 1023, ff_hot at −40 °C and at 27 °C with code 0 (these with an
    earlier string, R0 35 Ru); tt at 27 °C, ss_cold at −40 °C and ff_hot at 105 °C with a third
    change as well, the ldo's feedback divider at 10× the current. That third change did not
    shorten VDD18's slow tail (about 1 mV, τ ≈ 70 ns after the start, worth about 25 ppm at 95 ns)
    and was taken back; that tail is what now sets the windows' start (110 ns).
48. **Native drift beyond the planned slope span.** Drift block bench, −40…105 °C chord with
    v_ctrl held (27…85 °C chord in brackets): −146 (−139) ppm/K at tt, −151 (−156) at ss_cold,
    −111 (−95) at ff_hot, against the architecture's −40…−90; bow −825 / +352 / −1407 ppm. Not
    yet apportioned: the kit's varactor C–V has no temperature term (its charge equation holds
    none; only its series resistance has a TC), so the drift is the rest of the tank's (coil loss,
    MOS capacitances, the swing through the varactor's curvature). The varactor's gain is 156 /
    119 / 135 ppm/mV. With the CTAT fixed (item 46) the old string gave 0.18…1.05
    mV/K in 4.4 ppm/K steps at tt. Fix: the string re-proportioned (R0 32 Ru, Ru 2.50 kΩ) to
    0.72…1.37 mV/K in 0.0211 mV/K steps, 3.3 ppm/K at tt's gain: +112…+214 ppm/K at tt (+86…+163 at
    ss_cold, +96…+184 at ff_hot), which holds the three corners' needs but not the architecture's
    literal +20…+120 ppm/K (pending, slope-span).
49. **A larger step for run time was measured and rejected.** Same deck at tt, 27 °C: 5 ps against
    3.5 ps moves the frequency −26.6 ppm ((ωh)²/12 predicts −27); halving 5 ps would move it about
    −40 ppm, past the notes' 20 ppm. The frequency benches keep 3.5 ps. KLU as ngspice's solver was
    tried for speed: the run stopped with "doAnalyses: out of memory"; SPARSE stays.
50. **The stand-in trim reused readings of an earlier circuit.** Its reading folders (build/trim)
    were reused whenever a finished reading existed, so after the vctrl change it wrote the old
    codes at once. Fix: a reading is reused only when its stored deck equals the new one, cells
    included.
51. **A faster ldo for VDD18's slow tail (tried, taken back).** The ldo alone after a 0.7 mA load
    step (scratch deck, tt): −39 mV at 10 ns, then a tail of τ ≈ 55 ns (−5.5 mV at 80 ns after the
    step). Twice the OTA tail (72 µA) cut the tail to −1.9 mV there; three times, and twice the
    tail with the pair and mirror doubled, rang (+3 to +4 mV); a smaller rz or cc was slower or
    rang. But with 72 µA the ldo bench gave pm_light 38–44° at tt and ff_hot (row ≥ 45°) and a
    ramp peak of 1.97–2.01 V (row ≤ 1.95 V): the ramp feed-forward and the light-load pole were
    sized for 36 µA. Taken back; the windows start at 110 ns instead.
52. **The array's unit_lsb by AC differs from the oscillator's at ff_hot.** Array bench (AC at 800
    MHz, tank nodes at 1.25 V): 31.62 / 31.55 / 32.62 at tt / ss_cold / ff_hot, against 31.41 /
    31.66 / 31.50 read from the trim bench's frequencies; at ff_hot, 105 °C both the LSB (1.24 fF by
    AC, about 1.15 fF in the oscillator) and the coarse unit (40.6 fF, about 36 fF) are about 10 %
    larger small-signal, the switches' junctions and the fine varactors seeing the tank's swing.
    The own rows unit_lsb_* therefore hold the AC figure in each corner's own window (31 … 31 +
    300/s with s the corner's fine step in ppm), where ff_hot's AC figure sits 0.13 under its top;
    moving the fine varactors to the geometric-mean point (the planted R6 patch) gives 36.5 / 40.3 /
    34.0, outside every window.
53. **A feed-forward capacitor across the ldo's upper feedback resistor (tried, not kept).** Same
    scratch load step as item 51: 1, 2 and 4 pF across xrd1 left −6.7 / −5.7 / −5.1 mV at 80 ns
    after the step (−5.5 mV without) and a slower approach to the end; the slow tail is not the
    divider's pole. Not put in the circuit.
54. **vctrl's slow tail was its string, not the ldo.** Scratch profiles of one accuracy point (tt,
    27 °C, 3.6 V, die 0, 300 ns from t = 0, 3.5 ps): with the ldo the tank was −30 / −20 / −10 ppm
    off its final frequency at 96 / 126 / 156 ns; with an ideal VDD18 in the ldo's place it was
    still −18 / −15 / −10 ppm off at 126 / 156 / 186 ns, so VDD18's tail was not the cause. Node
    averages over the run showed vctrl 0.18 mV low at 100 ns and 0.10 mV at 200 ns (×150 ppm/mV):
    the wells' kick sat on the vctrl amplifier's own output, so it moved the charge of cf (3 pF
    across the string), which then relaxed through the string with R(scode)·cf = 0.24…0.47 µs —
    the loop holds only x, not cf's voltage. Fix: a unity-gain follower xov (the vg follower's
    300 µA size) drives vctrl and its bypass; the amplifier's output vci carries only the string,
    cf and the follower's gate. Same deck with the ideal rail: 9.6 / 2.9 / 1.7 ppm off at 96 / 126 /
    156 ns; with the ldo within ±7.4 ppm from 66 ns. First cut's trouble: with a standard NMOS pair
    the follower's tail had 53 mV of VDS at ss_cold (its inputs follow vctrl down to 0.80 V at
    code 31, −40 °C), so its pair is nfet_01v8_lvt (vctrl_otal). Its systematic offset (−5.5 mV:
    the pair's drains 0.35 V apart) moved every pivot; rb was lengthened to 63.72 µm (nm +5.8 mV)
    and the vctrl bench's pivot is 0.46 / 9.8 / 8.8 mV at tt / ss_cold / ff_hot (0.66 / 10.4 / 9.2
    before). The vctrl bench's AC ops at ss_cold then overflowed a varactor's cosh during gmin
    stepping (the load switched onto the outputs by resistors): the load now hangs on vctrl, vg and
    va through 10 nF, so no operating point sees it. The block draws 0.94 mA (0.64 before).
55. **VDD18's 45–60 ns tail after a load step (fixed: load-tracking OTA tail).** Scratch 0.1 mA
    step decks (tt, ss_cold, ff_hot): 1.45–1.53 mV off at 50 ns, 0.44–0.68 mV at 100 ns. Cause:
    rz (4.4 kΩ by the kit's formula, not the 3 kΩ of its comment) put the Miller zero fz at 6
    MHz, which slows the closed loop's main pole to fu·fz/(fu + fz) ≈ 2.2 MHz at the 3.4 MHz
    crossing fu; and a fixed tail cannot serve both loads, since the output
    pole gm_p/(2π·100 pF) sits near 7 MHz at 0.1× and 42 MHz at 1×. Tried on the way: a fixed
    5× tail with the divider as a 0.36 mA bleeder reached pm_light 42° at ff_hot with 0.17 mV
    left at 50 ns at ss_cold; a tail copy of the pass current without a filter rang at 25 MHz (a
    positive loop pg → copy → tail → xm2 → pg the loop-gain bench does not see); the copy's
    dropout limit on the R1 bias node pd held the R1 release until 2.3 µs at ss_cold (the ldo
    bench's ramp never reached 1.75 V); without a cascode on the copy and with the W 100 mirror,
    line_mv was 4–6× today's. Fix: one pass-device finger copies 1/91 of the pass current
    (cascoded to near VDD18, limited in dropout by its own bias), less a 4 µA offset, into a tail
    mirror of 8× through a 200 kΩ filter (0.4 µs); pair W 240, mirror W 200, rz 950 Ω (zero near
    29 MHz), divider 3 × 3 kΩ (200 µA, also a minimum load). ldo bench: pm 66/65/65°, pm_light
    61/64/59°, pm_heavy 65/61/65° at tt/ss_cold/ff_hot, ramp peak 1.876–1.889 V, iq 446/402/492
    µA; step decks 0.074/0.083/0.001 mV at 50 ns. The planted R1 patch still applies and gives
    2.10 V at tt.
56. **Accuracy at ss_cold and ff_hot: a varactor bias that follows the corner (studied, not put
    in the circuit).** Scratch study (helper work; the oscillator with its real bias and ideal
    vctrl, vg, va sources as the drift bench has them, the dies' codes; slope S set so that f(85 °C)
    = f(27 °C), residual against f(27 °C); at offset 0.25 V it gives −3885 ppm at ss_cold, −40 °C,
    against the accuracy bench's −4035). Worst residual over −40…105 °C against the offset
    vg − vctrl(27 °C): tt 451 / 297 / +1616 ppm at 0.15 / 0.25 / 0.35 V (under 1000 for about
    0.15–0.31 V); ss_cold −3885 / −2291 / +120 / +1611 at 0.25 / 0.35 / 0.45 / 0.50 V (under 1000
    only for about 0.41–0.48 V); ff_hot +2009 / +1983 / +2472 at 0.05 / 0.15 / 0.25 V. The worst
    point is −40 °C everywhere. So ss_cold needs about +0.20 V over tt's offset, twice the
    varactor's kit shift (0.112 V), and ff_hot cannot be met by the offset at all: something else
    in the oscillator bows at ff, cold (not yet found). A circuit for ng = nm + Voff(corner) (two
    level-shift cells of lvt devices with PTAT I·R, 16 µA) gave ng − Vmid 259 / 341 / 189 mV at
    tt / ss / ff, slope −0.06 / −0.12 / +0.02 mV/K, and moved the varactor bench's bias to +37 / −4
    / +86 mV from the C–V centre (+31 / −86 / +147 before); the study at those offsets gives 293 /
    −2638 / +2059 ppm: ss_cold improved, not met, ff_hot unchanged. Found on the way: vg's follower
    (NMOS pair, pfet_01v8 mirror) stops following above about Vmid + 0.28 V (vg − ng −19 mV at
    0.35, −59 mV at 0.45), so a larger offset also needs lvt mirror loads there; more level-shift
    cells reached +122…+161 mV only with a tt offset of 0.33–0.41 V, a TC of −0.5…−0.75 mV/K or a
    2–6 mV bow at −40 °C. Not put in the circuit: it does not meet the row at either corner. Next:
    find ff_hot's cold-side bow (the native bow at ff_hot is −1407 ppm, item 48) before the bias.
57. **The follower slowed the start-up (found, not yet fixed).** Startup bench (signoff sim runs
    of this circuit, 5 ps): settle_us 1.70 / 2.20 / 1.06 µs at tt / ss_cold / ff_hot, against 0.92 /
    not settled / 0.40 µs before the follower and the ldo change; bias_us 1.45 / 2.12 / 1.03 µs
    (1.40 / 1.98 / 1.01 before). The output's period error decays with about 0.4 µs after VDD18
    regulates. Scratch deck of the bias and vctrl blocks alone on an ideal 1 µs VDD18 ramp (no
    tank, 2 ns steps): vg − vctrl is 16 mV over its final value at 2.0 µs and 1.6 mV at 2.5 µs
    (−2.8 and −0.6 mV before), and the gate line of ib_vctrl's mirror reaches 0.682 V at 1.5 µs
    against 0.722 V before (0.727 V final). Cause: the three followers' and the amplifier's tails
    are l = 4 copies of ib_vctrl's diode xnd (900 µm of gate now, 600 before: about 30 pF) fed by
    its 10 µA, so the line settles with C/gm ≈ 0.27 µs, and I_P (xnp, a copy on the same line)
    with it. With cf at 0.5 pF instead of 3 pF the scratch start-up was worse, not faster (vci 39
    mV off its final value at 2.0 µs against 5 mV; 10 and 20 ps scratch runs): the string's R·cf is
    not the cause, and cf stays 3 pF. Next: the amplifiers' tails from a
    reference of their own (short devices, a larger current, or a source-follower helper on the
    line), leaving xnd and xnp for I_P alone. The ss_cold bias_us (2.12 µs) also carries the
    ldo's slower ramp (VDD18 reaches 1.75 V 0.16 µs later there, item 55).

## Run cost on a 2-core CI (issue 14)

58. **The frequency benches' step held at 3.5 ps for an error that a formula removes (fixed:
    corrected figures at 7 ps, 16-period windows from 120 ns).** The trapezoidal rule reads a
    resonance w at step h as (2/h)·atan(w·h/2); freq.py now corrects every window with
    f = tan(π·f_read·h)/(π·h) (+103 ppm at 800 MHz and 7 ps, +26 ppm at 3.5 ps), reading h from
    tstep.txt, which each deck writes from benches/tstep.inc. Step check (scratch copies of the
    accuracy deck saved from 50 to 260 ns, `signoff sim ... accuracy --at temp=27`, the corner's
    vdd): corrected figure at 7 ps against 3.5 ps, two 16-period windows from 120 ns: tt −26.0 /
    −27.9 ppm, ss_cold −52.9 / −54.3, ff_hot +11.1 / +8.4 (1.9, 1.4, 2.7 ppm apart); with the old
    windows (32 periods from 110 ns) −27.6 / −29.2, −53.6 / −54.7, +9.4 / +6.5 (1.6, 1.1, 2.9).
    8 ps was not run: the differences grow about as h² (about 3.5 ppm expected at ff_hot), so 7 ps
    is the longest step on this grid that holds 3 ppm. Windows (the same 7 ps profiles, and six
    more at −40 and 105 °C at every corner): two 16-period windows agree within 20 ppm from 100 ns
    (18.0 ppm at ss_cold, −40 °C: too close to the limit for a bench that must not void points),
    within 8.4 ppm from 110 ns and within 4.5 ppm from 120 ns; from 110 ns the 16-period figure
    departs from the 32-period one by 3.4 and 3.7 ppm at ff_hot and tt, 105 °C (over 3 ppm), from
    120 ns by at most 2.5 ppm at all nine profiled points (tt, ss_cold, ff_hot × −40, 27, 105 °C),
    and it lies within 4.8 ppm of the frequency read at 200–260 ns. So the windows start at 120 ns
    and the transient ends at 163 ns (170 ns on the trim bench and the stand-in, whose codes reach
    678 MHz), against 195 (210) ns at 3.5 ps before: an accuracy point took 17 CPU-seconds in
    the `signoff sim` runs of the new deck, where a 3.5 ps profile of 260 ns took 52. The stand-in, re-run on the new method, chose the same codes
    (364/15, 241/23, 503/7); its readings moved +27…+30 ppm, the correction at 3.5 ps.
59. **The trim codes read inside one transient did not agree with an operating point a code
    (tried, not kept).** A trim deck that held each of the 14 codes for a segment of one
    transient (bits from PWL sources with 0.5 ns edges, the code in force written as a fourth
    column; scratch runs at 7 ps with 150 and 250 ns segments at tt, ss_cold and ff_hot) was read
    40, 60, …, 180 ns after each switch and compared with the trim bench of 2f52760 (an operating
    point a code, 3.5 ps, 32-period windows from 110 ns, both corrected for the step): fmax and
    fmin agreed within 0.009 MHz, but the worst step came out 24–56 / 38–161 / 25–126 ppm off
    the per-code one at tt / ss_cold / ff_hot (read 180 … 40 ns after the switch), still
    shrinking at 180 ns with a tail of about 200 ns: the array's bridges and off nodes relax
    through their poly pulls after a switch (30–50 ns) and va's follower behind them (va settles
    to 0.1 mV in 124–157 ns, vctrl bench). Reading each code to within the 5 ppm that the steps
    need would take segments of about 0.7 µs, 10 µs in all, against 14 operating points (about 2
    CPU-seconds each) and 170 ns transients. The trim bench keeps an operating point a code, at 7
    ps with 16-period windows from 120 ns: against the bench of 2f52760 (both corrected) fmax
    861.4096 / 847.1991 / 870.4586 MHz against 861.4067 / 847.1969 / 870.4531, fmin 713.3521 /
    678.0179 / 742.1804 against 713.3507 / 678.0178 / 742.1773, each step within 0.8 ppm (worst
    63→64 at ff_hot, 131.1 against 132.0 ppm); about 230 CPU-seconds a corner.
60. **The startup run's step stays at 5 ps.** startup.py now corrects every output period for the
    step (the tank's 32 periods, as freq.py corrects a frequency). Startup bench at every corner
    (`signoff sim`, copies of the deck at 3.5, 5, 7 and 10 ps): settle_us 1.676 / 1.701 / 1.681 /
    1.679 µs at tt, 1.036 / 1.056 / 1.036 / 1.036 at ff_hot, not settled (2.2, the run's end) at
    ss_cold at every step; the last 20 periods' frequency 24.978423 / 24.977799 / 24.976977 /
    24.977043 MHz at tt (7 against 3.5 ps: −58 ppm; 10 against 5 ps: −30), ff_hot +3.9 and +21.0
    ppm, ss_cold within 1 ppm. settle_us holds within 0.05 µs at both steps, the last periods do
    not hold 20 ppm at tt: the output there still climbs about 1500 ppm a microsecond at the run's
    end (review D3), and the start from the seeded noise moves a few ns with the step (settle_us
    does not even move monotonically with it). The step stays 5 ps (417–491 CPU-seconds a run);
    once the tail is gone (the curvature issue, its startup item) the check can be run again.

## The compensation over process (issue "The compensation holds over process")

61. **The drift bench's temperatures were right after all.** Review D2 says the drift bench read
    three temperatures in one deck while the varactor's series resistance, a .param of temper,
    stays fixed when the deck is read. On this machine's ngspice-45 `option temp` re-evaluates the
    kit's temper expressions: an AC of the varactor alone follows it (its series resistance moves
    ×1.55 from −40 to 105 °C, the model's multiplier), and the unchanged drift deck read at −40 °C
    and at 27 °C gave the same three frequencies to 1 Hz (808.301634 / 799.828087 / 791.371120 MHz
    at tt). The old drift figures stand; the apportioning bench (benches/drift_parts.sp) still
    reads each temperature in its own deck.
62. **Less PMOS gate took the tail cascode's headroom (fixed: no cascode).** The apportioned drift
    (README, Native drift, apportioned) put −113 / −92 / −96 ppm/K of the −146 / −152 / −112 on
    the pairs. Scratch drift-bench runs (vctrl held, die codes, three temperatures) with the PMOS
    pair at 160 / 80 / 48 / 32 µm and the NMOS at 100 µm: −146 / −95 / −69 / −52 ppm/K at tt
    (−151 / −106 / −78 / −70 at ss_cold, −111 / −71 / −57 / −48 at ff_hot); the NMOS pair halved
    alone moved tt 4 ppm/K. But each step down in PMOS width adds VSG, which comes off the tank's
    common mode, and with the cascoded tail the accuracy bench's least Vds − Vdsat of the cascode
    at ff_hot / ss_cold, 105 °C went −158 / −177 mV (PMOS 32), −89 / −88 (48), −45 / −34 (64),
    +22 / +42 (NMOS 200, PMOS 80) and +55 / +77 (NMOS 200, PMOS 96, which kept −114 ppm/K at tt
    and bowed more: −1012 ppm against −813). Without the cascode (the tail MT's drain on the
    pairs' source) and the PMOS at 48 µm: −70 / −85 / −52 ppm/K, bows −634 / −188 / −578 ppm
    (quadratic k +0.12 / +0.04 / +0.11 ppm/K², against +0.16 / −0.07 / +0.27), the tail's least
    Vds − Vdsat 164 mV or more at every accuracy point, start-up margin 2.09 at ss_cold, 105 °C
    (2.43 with the old pairs; PMOS 32 gave 1.96).
63. **Attempt 1 at the residual's curvature: the pairs resized (kept).** The core above, the fixed
    MIM +0.14 pF to keep the array's middle at 800 MHz, the vctrl string scaled to S(0) 0.30 and
    a step of 0.0147 mV/K (vctrl bench at tt), trimmed by the stand-in from its own readings
    (codes 362/8, 213/17, 562/7), accuracy bench at 3.6 V (2.7 V at ss_cold) over the row's six
    temperatures: tt −173…+816 ppm, ss_cold −368…+34, ff_hot +9…+1048 (worst at −40 °C at every
    corner), against −161…+399, −3912…+254 and −241…+2796 before. The swing holds within ±2.4 %
    over −40…105 °C at every corner with the compensation acting. ff_hot's cold end still misses
    by 48 ppm, and the corners' cold ends spread 1400 ppm (ss_cold low, ff_hot high): the
    varactor's C–V centre moves with the corner (review C2).
64. **Attempt 2: the varactor's bias placed for the curvature (kept at +0.287 V).** Same circuit
    and procedure, scratch copies: vg − vctrl at 27 °C lowered to 0.21 V gave tt −99…+1062, ss_cold
    −352…+174 (ff_hot not read); two half-size varactor branches a side biased 0.1 V either side of
    vg (ideal offsets) gave tt −6…+1036, ss_cold −196…+115; raised to 0.29 V (vg − vctrl 284 mV at
    27 °C at tt) gave tt −147…+802, ss_cold −160…−27, ff_hot −101…+1085. Above the C–V centre the
    corners' cold ends draw together (ss_cold from −368 to −160), and the divider now sets +0.287 V;
    what is left is a cold-side lift of about +800 / +1100 ppm at tt / ff_hot that the 27/85 trim
    does not see (quadratic k about +0.10 / +0.13 ppm/K²).
65. **The vctrl block's string, mirrors and start-up (review D3, D4, item 57).** I_P and I_C went to
    20 µA and the string to about 1/20 (R(31)·cf about 25 ns). PMOS string switches at a 3 %
    on-resistance fraction put about 7 pF on the virtual ground x: the amplifier's loop fell to
    11 MHz with 57–71° of margin and vctrl settled in 50–66 ns (block bench runs); fix: NMOS lvt
    switches (3.05 kΩ·µm against the PMOS's 11.5, measured; the old comment's 17.7 did not add up)
    driven by inverted bits, loop 46–59 MHz, 81°. The two amplifiers' systematic offsets drift
    −0.045 mV/K, which moved S(0) off target; it is a term of R0's formula now. Larger amplifier
    pairs for offset cost margin and settling (xoc 128/2 with 104/2 loads: 68°, 39.8 ns; xov
    192/2: 66 ns), so they stay near the first cut's sizes (xov's pair doubled). The tails now
    mirror a resistor-fed reference of their own (59 µA: at 50 µA they ran 12 % under the old
    tails' real currents and vctrl settled 3.5 ns slower); ib_vctrl's line carries ~1 pF instead of
    ~30 pF. The CTAT loop's PMOS diode (80/10, for σ 0.38 %) slews its 9 pF gate line on I_C:
    the block alone starts in 0.42–0.53 µs (40/3 would give 0.17 µs but 0.9 % of spread); the
    pivot has priority. Pivot over 20 fixed-seed samples at tt: σ 3.67 mV (was 8.41), the block
    alone on an ideal ib_vctrl 1.7 / 2.1 mV at codes 0 / 31; the rest is the bias block's ib_vctrl,
    which spreads 3.7 % (about 8 mV at code 31 of the old string; its matched devices are m=
    copies, one finger's draw each). The opstart values then held die 0's slope bits on the new
    inverters' outputs, and at the stand-in's slope code 16 every switch started the other way:
    the direct op at ff_hot, code 0 ran a varactor's cosh out of range (fixed: opstart.py writes
    the slope bits as expressions of the bench's slope code, as it does the coarse trim nodes).
66. **The bias start-up (review C7, D3).** A start-up that compared a copy of xmp2's current with
    n1 let go too early: n1 (580 µm² of gate, fed by xmp1 alone) lagged the pull on n2 and the loop
    then regenerated on a few µA for about 0.5 µs; fix: both sides of the comparison read on n1.
    The bias block alone now settles 0.21–0.23 µs after VDD18 reaches 1.75 V at every corner
    (0.26–0.30 before; benches/bias_start.sp, the ldo's own ramp), with no current left in the
    start-up (5 pA at ff_hot, 105 °C). bias_us at ss_cold stays near 2.1 µs: VDD18 reaches 1.75 V
    only at 1.86–1.88 µs there (ldo bench ramp_t175_us 1.880 against 1.212 at tt), 0.67 µs after
    tt, not the 0.16 µs that item 57 says. Gear integration in the block deck: with the
    trapezoidal rule the reference current into the core's diode rings ±2.3 µA from step to step at
    2 ns, which the 5 % test read as a bias that never settled.
67. **Attempt 3: the 27 °C target offset for the curvature left (kept).** With attempts 1 and 2 in
    the circuit, the vctrl block of item 65 (S(0) 0.22 mV/K, 0.015 mV/K a code, so the three dies'
    slope codes 16 / 20 / 17 sit near the middle) and the stand-in aiming at 800 MHz (codes 336/16,
    191/20, 540/17; `signoff sim` accuracy runs of the whole row): tt −200.9…+938.4 ppm, ss_cold
    −87.7…−44.9, ff_hot −135.8…+1167.3. ss_cold is flat; tt and ff_hot keep a cold-side lift
    (quadratic k about +0.12 / +0.14 ppm/K² from the −40 °C point against the 27/85 line), which no
    fixed term can take without bending ss_cold the other way, and which a tester's 27 and 85 °C
    readings do not show per die (the second-order term of review D1 is not built). The
    architecture's model offsets the 27 °C target to centre the residual; the stand-in now does so
    with one frozen figure for every die, the middle of the typical die's residual (−369.8 ppm),
    and its final comparison reads the neighbour toward the target (it read c2 + 1 always, and
    kept tt's code 109 ppm under the target where c2 − 1 lay 96 ppm over it). With codes 337/16,
    193/20, 542/17: see README, Results (accuracy holds at the three corners).
68. **The run's cost over the budget on this machine (open).** The clean-clone CI run of 8c10796
    took 152.4 CPU-minutes (budget 150) and 33.3 minutes on 8 cores (30). The circuit is not the
    cause: one accuracy point of the previous circuit (a scratch copy of 167a031) takes 45.7
    CPU-seconds on this machine, idle, against 16 on the machine of 6874123, and the new circuit's
    point costs the same as the old one's here (35.8 against 36.8 s, machine loaded). The three
    startup runs are 65.5 of the 152.4. Their step stays 5 ps (item 60), where 7 ps failed only on
    tt's slow tail, which is now gone (startup_tail within 11 ppm at every corner); the step check
    at 3.5 / 7 ps was not run again in this round (about 3 CPU-hours here).

## The drawn core (issue "The drawn core")

69. **The core's wiring.** The drawn core (layout/draw_core.py, core) puts 52.6 / 52.1 fF of wiring
    on tankp / tankn (19.5 to vdd18, 26 to ns, 18.2 between them; most of the coupling is the
    pairs' own contact-to-gate fringe) where the schematic carried 20 fF a node: one accuracy point
    (tt, 27 °C, 3.6 V, die 0's codes, tank still the schematic) moved to −3379 ppm. Its first cut
    put the NMOS pair's dummies on ns: Magic gives a dummy whose source and drain are one net the
    whole node's junction area (as = 111 µm²), which doubled ns's junction capacitance; the dummies
    are now islands wholly on vss. The pair's PMOS units sit in an exact common centroid with
    drains at the block ends, so each tank node has six PMOS drain strips, not five (ad 8.352
    against 6.96 µm² a side, equal on both sides; spice/core.spice follows the drawing).
70. **The varactor branch's one-device form could not be drawn.** The schematic's cap_var_lvt w 5
    l 0.5 vm 188 is one device of 188 fingers; Magic extracts 188 devices of w 5 l 0.5, which
    netgen does not match to vm (only m multiplies). The schematic now has m = 188, the drawn form:
    each finger carries the model's fixed gate and well capacitance (about 0.15 fF each), so C is
    +0.67 / +1.6 / +0.36 % and dC/dV −0.92 / −1.0 / −0.80 % against the vm form at tt / ss_cold /
    ff_hot (varactor bench on the branch alone, `signoff sim` runs before and after).
71. **Magic's licon.16 on every varactor gate (tool).** Magic's full rules flag "All taps must be
    contacted (licon.16)" on the gate of every cap_var_lvt (the 438 gates of the tank), and on a
    varactor from Magic's own device generator checked alone: the rule takes the varactor's gate
    area (poly over n+ tap in an n-well) for a tap. KLayout's deck is clean. Not fixable in the
    drawing; a 'tool:' row in signoff/pending, and tests/test_layout_drc.py stands in (no other
    Magic error in the tank, every licon.16 box on a varactor gate, every gate flagged).
72. **The extraction cost three times the schematic's device evaluations.** Magic extracts each
    finger as a device: the core came out as 160 devices (84 tail fingers), the first tank as 1905
    (its poly pulls as 3-body chains, each chain's joints its own nets). layout/merge_parallel.py
    merges devices with the same nets, model and sizes into one with m (exact: a MOS's drain and
    source exchanged where that makes fingers equal), and res_hpo ties the joints of a group's
    parallel chains (equal chains: the joints sit at one potential), so the chains merge too:
    core 160 → 15 devices, tank 1905 → 461 → 149 (now 2129 → 134). One accuracy point (tt, 27 °C,
    3.6 V), three copies run side by side: 54.2 CPU-s on the extracted core and tank, 47.5 with
    the tank's wiring capacitors left out, 42.3 with the schematic tank: the wiring (605
    capacitors, 4.3 pF in all) and the resistor chains' nodes cost the rest.
73. **The tank's wiring moved the centre 5.5 % down.** With the first drawn tank (helpers B and C:
    MIM columns mirrored about the axis, their switch nodes routed down to a separate switch bank)
    die 0's codes read 756.3 MHz (−54636 ppm; accuracy bench, tt, 27 °C, 3.6 V) and the trim
    bench fmax 810.35 MHz at tt (row ≥ 824): the tank's wiring is about 0.42 pF differential
    (array bench: code 0 at 3.62 pF against 3.29 on the schematic). The fixed MIM is re-centred,
    XCf0 / XCf1 23.82 → 19.14 µm (with item 75's 12 units a cell).
74. **Binary weights broke on the routed switch nodes.** That first tank's carries, trim bench at
    tt: 178 / −72 / 705 / 1813 / 2669 / 1493 / 107 ppm at 0-1 / 31-32 / 63-64 / 127-128 /
    255-256 / 511-512 / 1022-1023 (rows 0…300). Cause: the wiring on a_k / b_k did not grow with
    the bit's weight (a5 81 fF for one unit cell, a9 25 fF a unit cell, from the routes down
    through the channels), and a unit cell's off-state capacitance is its MIM in series with that
    node's parasitic. A carry needs bit 9 right within 0.1 % of its weight (about 0.1 fF a cell).
    Fix (helper D): the coarse bits as 31 identical slices, each one tank_cu with its own switch,
    pull-downs, poly pulls and PMOS pulls directly under its two MIM columns, a bit's slices side
    by side, its nets in strips that every slice draws over its pitch: 22.8 fF a cell on every
    bit, equal within 0.05 fF (extracted). The bits are contiguous in x (no x-centroid; every slice
    spans the same rows); interleaving them would put different bits' strips side by side in
    different numbers per bit.
75. **The coarse unit after extraction (three attempts; ff_hot open).** With the slices the
    carries all sat at −820…−1050 ppm: the extracted coarse unit was 26.2 fine LSBs in the
    oscillator where 31…32 is needed (trim bench, tt; the fine LSB grew 25 % with the units'
    parallel wiring, about 0.85 fF a unit from each tank node to its bottom plate, and the unit
    lost the routes' same-phase couplings). Trim bench runs of candidates, each at tt / ss_cold /
    ff_hot (carries 31-32 … 511-512, ppm):
    - 12 units a side a cell, fine varactors w 6.83 (kept): 76–261 / 99–230 / 274–414 (unit_lsb
      31.81 / 31.75 / 33.13);
    - 12 units, fine varactors w 6.0: 56–249 / 184–317 / 199–331;
    - 11 units, w 8.0: −544…−304 / −804…−534 / −151…−37;
    - 12 units with a vss shield between slices (the bit-5 slice and bit 9's end slice see other
      neighbours than the rest), w 6.83 / 6.4 / 6.0: the carries even out within a corner but
      rise: 262–333 / 288–315 / 431–498, 245–322 / 318–352 / 392–452, 240–321 / 360–404 /
      361–415.
    ff_hot reads the unit 1.3 fine LSBs above tt and ss_cold at every point, and the fine
    varactor's width trades ss_cold against ff_hot (6.83 → 6.0 µm: ss_cold +62…+87 ppm, ff_hot
    −83), so no single size holds all three corners: kept the point where tt and ss_cold hold and
    ff_hot misses at the carry 31-32 (pending: trim_step_max at ff_hot).
76. **The tank-alone unit_lsb no longer reads the oscillator's.** By AC the extracted tank gives
    unit_lsb 28.86 / 27.99 / 30.46 at tt / ss_cold / ff_hot where the trim bench (the oscillator)
    gives 31.81 / 31.75 / 33.13 (the kept point of item 75). From the trim bench's frequencies at
    tt, C(31) − C(0) is 54.0 fF against 60.6 by AC, C(32) − C(0) 55.5 against 56.5: the fine bits
    act about 11 % weaker in the oscillator. Not the swing: the tank alone driven by sine sources
    at the oscillator's amplitude (0.75 / 0.55 / 1.19 V between the nodes, fundamental of the
    current, a scratch copy of the array bench) read 28.866 / 27.998 / 30.467, as AC. Cause not
    found in this round. The own rows unit_lsb_* (R6) judge the AC figure and miss (pending); the
    locked carry rows judge the oscillator.
77. **Drawing fixes along the way** (each found by signoff's DRC or LVS on a test cell): implant
    and lvtn slivers between blocks of one row (one implant over each row); li ends 0.08 past a
    licon; via2 spacing where straps overhung a bus; via4 on via3 in a MIM (Magic refuses it:
    via4 moved into the gap beside the unit); the fixed plates' last via3 row outside capm; a
    met1 stub across other nets' drops; tap contacts under a wide vss pin; a p-tap under every
    switch row (LU.2: n-diffusion within 15 µm of a p-tap); the n-well 0.18 past an n-tap row's
    ends; an fc lane 1.34 µm clear of the dummy row's capm.
78. **The startup step checked again on the drawn core (kept at 5 ps).** Startup bench at every
    corner with the dies' new codes, copies of the deck at 3.5 and 7 ps (`signoff sim`, scratch):
    settle_us 0.491 / 1.185 / 0.116 µs and bias_us 1.415 / 2.108 / 1.005 µs at both steps at tt /
    ss_cold / ff_hot; the last 20 periods against the steady state (tail_ppm) +6.2 / −9.2 / +3.9
    ppm at 3.5 ps and +8.9 / −7.1 / +7.4 at 7 ps: the output frequency moves 2.7 / 2.1 / 3.6 ppm
    with the step, where the step check allows 3. ff_hot misses by 0.6 ppm, so the step stays 5
    ps (runs of 1279–1404 CPU-s at 7 ps, 2182–2444 at 3.5 ps here).

## The crossed corners (issue "Trim range at fast transistors with high passives")

79. **The span's centre missed the crossed dies.** The trim bench ran only at the locked
    corners, where the transistors' and the passives' shifts offset each other. Crossed (ff with
    res and cap high, ss with res and cap low) they add: with the fixed plates at 19.14 µm,
    ff_hot_rchigh's code 0 read 801.23 MHz at 105 °C (slope code 28; 800.81 at 27 °C, slope code
    16), against at least 824, so its trim landed on fcode 5; ss_cold_rclow's code 1023 read
    746.5 MHz at 27 °C, inside. Cause: the range above 800 MHz at tt (6.6 %) was half the
    downward spread of code 0 between the crossed dies (893.9 against 800.8 MHz at 27 °C). Fix:
    the fixed MIM, the one part that moves the whole span and nothing else, from 19.14 to
    17.31 µm (2 × 0.744 → 2 × 0.610 pF, sized from the two crossed dies' 27 °C readings for
    about equal margins, the MIM +12.7 % at cap high and −12.0 % at cap low: estimate 833.9 and
    766.8 MHz, read 836.7 and 767.7 by the stand-in at 27 °C): trim bench (`signoff sim`, one
    corner a run) code 0 / 1023 at 837.96 / 648.90 MHz at ff_hot_rchigh and 932.89 / 768.63 at
    ss_cold_rclow (−40 °C), 889.21 / 710.61, 886.79 / 679.52 and 894.01 / 741.87 at tt /
    ss_cold / ff_hot. Every step in ppm rises by the tank's lower capacitance at its code: the
    ff_hot carry 31→32 went 414 → 432.8 ppm, and its 511→512 reads 362.6; tt and ss_cold stay
    at 48.1–239.9 and 78.4–278.6. The trim bench and the stand-in's readings now run 180 ns
    (were 170): 33 rising crossings at 634 MHz need 52 ns, and the first reading of
    ff_hot_rchigh's code 1023 found 31.
80. **The coarse unit over fine LSB spreads past its window at the crossed corners (pending).**
    The trim bench's unit_lsb reads 31.68 / 31.66 / 33.06 at tt / ss_cold / ff_hot and 30.82 /
    32.19 at ss_cold_rclow / ff_hot_rchigh: at ss_cold_rclow the coarse unit is smaller than 32
    fine LSBs, so the carries step backwards (31→32 −41.1, 63→64 −175.0, 127→128 −163.4, 255→256
    −138.0 ppm; the frequency rises by one code there), and at ff_hot_rchigh the carry 31→32
    reads 374.5 ppm (352.8 with the 19.14 µm plates). A carry step is (unit_lsb − 31) fine LSBs,
    so every carry holds in 0…300 ppm only while the ratio stays within about one LSB over all
    dies; it spreads 2.2 LSBs over the five. The fixed MIM does not move the ratio; the fine
    cell's MIM-over-varactor bridge and the coarse unit's MIM with its switch junctions track
    the cap corner and the transistors differently (item 75: the fine varactor's width trades
    ss_cold against ff_hot). Not mended here: trim_step_min at ss_cold_rclow and trim_step_max
    at ff_hot_rchigh and ff_hot stay pending.
81. **The operating point ran away at ss_cold_rclow.** Every frequency bench starts its Newton
    iterations from .nodeset values; one set, the macro's op at tt and 27 °C, had served the
    locked corners at every temperature, but at ss with res low and −40 °C the direct iterate
    overflowed a varactor branch's cosh ("out of range for cosh" in xvbp's cap_var_lvt, an
    ngspice error that voids the run) at every code, with tt's or with the die's own 27 °C
    values; gmin stepping then converged (vctrl 0.854 V, the tank's common mode 0.934 V against
    tt's 1.03). Nodesets at the solution of that corner for the core's bias, the tank nodes,
    vctrl and the core's supply alone were enough. A start from each die's own op at its corner
    was tried for every die: ff_hot's own values (105 °C) then ran away at −40 °C in the
    accuracy and supply benches (4 of 12 accuracy points), where tt's values had served. Fix:
    benches/opstart.py keeps tt's op (27 °C, 3.3 V) as every die's start except die 3's, which
    starts from its own op at its corner (an expression of the bench's die parameter where the
    two differ by more than 1 mV); from those the op converges directly at −40, 27, 85 and
    105 °C, codes 0, 588 and 1023 (scratch ngspice runs), and in the trim bench at
    ss_cold_rclow.

## Accuracy at the crossed corners (issue "Accuracy at slow transistors with low passives")

Runs: `signoff sim` of the accuracy bench (signoff/crossed.toml at the crossed corners,
signoff/texlo.toml at the locked ones), on the drawn core and tank as extracted; "codes held"
means the committed die codes on a changed circuit (a screen: the slope is then off, the
curvature k, a quadratic fit over the six temperatures at 3.6 V, is read), "re-trimmed" means
trim/standin.py's three rounds on the changed circuit, then the whole row (2.7 and 3.6 V). Dies:
tt, ss_cold, ff_hot, ss_cold_rclow, ff_hot_rchigh in that order. Scratch copies of the cells;
nothing below is in the circuit but what item 82 says.

82. **The accuracy row misses at ss with res and cap low (pending).** The row added at the crossed
    corners (signoff/crossed.toml), committed circuit and codes (774/29, 150/28): ss_cold_rclow
    −587.3…+1188.3 ppm, 2 of 12 outside (+1186.3 / +1188.3 at −40 °C, 2.7 / 3.6 V);
    ff_hot_rchigh −417.2…+909.1, met. The dies' curvature spreads: k +0.087 / −0.040 / +0.141 /
    +0.202 / +0.155 ppm/K², and measured from each die's own 27 °C point the residuals span
    −224 (ss_cold, −40 °C) … +1594 ppm (ss_cold_rclow, −40 °C): 1818 ppm, where the row's 2000 less
    the fine code's ±120 of landing leaves 1760, and the one frozen 27 °C target offset (−356,
    the middle of tt's residual) sits about 265 ppm above the middle of the five. Two causes
    found. (a) The tail current: with ib_core × 0.78 (codes held) f(27 °C) moved +159 / +287 /
    +2603 / +5637 / −1725 ppm, so the frequency's sensitivity to the tail current differs by die
    and in sign, and ib_core's +0.46 %/K makes of it a drift and a bow of each die's own. The
    dies of high swing are those of res low, where ib_core (V/R on res_high_po) and the coil's Q
    (its metal 18 % lower) both rise: swing at 27 °C 0.810 / 0.515 / 1.180 / 1.196 / 0.495 V.
    (b) The compensation's own curvature, which grows as the square of the slope that a die
    needs: ff_hot_rchigh needs the most (the lossier coil, the varactor's low gain at ff).
    Item 83 is a screen of the knobs; items 84–86 the three attempts. Not closed: the row stays
    pending at ss_cold_rclow with the committed circuit's +1188.3 ppm.
83. **Screens of the knobs (codes held).** ib_core × 0.78 (xmoc 14 fingers, rc × 1.29): k +0.025
    / −0.075 / +0.141 / +0.147 / +0.155, ss_cold's swing 0.37 V: the spread stays (ss_cold falls
    as far as ss_cold_rclow). ib_core's TC: pure PTAT (+0.25 %/K) k +0.041 / −0.001 / +0.080 /
    +0.082 / +0.196, with the swing ±17 % over temperature (C4 asks about ±5 %); +0.65 %/K k −0.149
    / (ss_cold's −40 °C op ran away, cosh) / +0.247 / +0.381 / +0.091: a lower TC helps the dies of
    high swing and harms ff_hot_rchigh, a higher the reverse. With +0.37 %/K, the varactor's bias
    vg − vctrl at 0.25 / 0.287 / 0.32 V: k +0.080 / +0.088 / +0.097 at tt, −0.066 / −0.019 / +0.041
    at ss_cold, +0.124 / +0.133 / +0.143 at ss_cold_rclow and +0.211 / +0.177 / +0.140 at
    ff_hot_rchigh: a higher bias draws ss and ff together, but lowers the varactor's gain at ff,
    so that ff_hot_rchigh needs more slope than the span has.
84. **Attempt 1: a lower tail TC, the varactor's bias raised, the slope span widened (not
    kept).** ib_core +0.37 %/K (xmoc 15 fingers, rc 99.6 kΩ; bias bench at tt 19.1 µA), vg −
    vctrl +0.305 V, S(0) 0.30 and 0.018 mV/K a code (vctrl bench at tt 0.302…0.859 mV/K),
    re-trimmed (426/8, 328/11, 559/8, 769/9, 143/24): tt −415.7…+615.4, ss_cold −259.6…−83.3,
    ff_hot −373.1…+576.8, ss_cold_rclow −448.4…+879.7 (met), ff_hot_rchigh −556.9…+1518.3 (2
    outside): the die of ff with res high now needs S 0.73 mV/K (k +0.216). With the old span
    (S(31) 0.685) it took code 31, the end, and read −861…+1742 at 3.6 V.
85. **Attempt 2: the tail TC between the two crossed dies' best (not kept).** As attempt 1 with
    ib_core +0.42 %/K (xmoc 17 fingers, rc 68.3 kΩ; bias bench 20.0 / 17.5 / 23.7 µA and +0.416 /
    +0.426 / +0.405 %/K at tt / ss_cold / ff_hot), re-trimmed (425/9, 328/12, 556/10, 762/15,
    144/23): tt −443.6…+665.0, ss_cold −336.0…−235.4, ff_hot −458.4…+705.1, ss_cold_rclow
    −496.7…+1113.2 (2 outside), ff_hot_rchigh −730.0…+1147.5 (2 outside: it landed 164 ppm under
    the target at 27 °C, where the code step 143→144 read 528 ppm). Residual span from each die's
    27 °C point 1878 ppm (attempt 1: 2075; the committed circuit: 1818): the two crossed dies
    trade against each other through the TC, and with the frozen offset centred on tt's residual
    neither circuit holds both.
86. **Attempt 3: the frozen 27 °C target offset centred on the five dies (not kept).** The
    committed circuit, trim/standin.py with T27_OFFSET_PPM −621.4 (−356 less 265.4, the middle of
    the five dies' errors, −657.6…+1188.3), re-trimmed (437/16, 340/20, 567/17, 775/28, 151/28):
    tt −656.3…+200.4, ss_cold −1015.2…−793.0 (2 outside), ff_hot −691.0…+574.9, ss_cold_rclow
    −740.6…+1175.5 (2 outside), ff_hot_rchigh −625.6…+705.6. The codes landed elsewhere in their
    steps: at 27 °C ss_cold 173 ppm under its target (77 under before), ss_cold_rclow 102 over
    (49 under before, and slope code 28 for 29). A span of 1818 ppm leaves ±91 for where a code
    lands in its step, about ±120 (a fine step is about 240 ppm), so no offset holds every die
    through the trim's quantization. What is left is the spread of the dies'
    curvature itself (item 82: the tail current's share of the frequency, by die, and the
    compensation's curvature at the die needing the most slope): the swing held over process by
    an amplitude loop (the seed paper's section II.A; the architecture's alternative to the
    tail's temperature shaping, review C4), or the second-order term of review D1, both not
    built.
87. **The coarse slices' p-tap row ended bare of its implant (psd.5a).** Each slice drew the row's
    psdm to its own edges, so at the outer ends of the first and last slice the implant stopped
    at the tap's end, 0.125 µm short (2 sites, ±114.7 µm). Neither deck signoff runs has the
    rule. Fix: the row's psdm runs 0.125 past each slice's edges (layout/draw_core.py,
    slice_cell); the extracted netlists are unchanged; tests/test_layout_drc.py reads the
    implants' enclosure on both cells.
