# TEXLO — crystal-less 25 MHz reference clock macro for SKY130

TEXLO makes the 25 MHz reference clock of a SKY130 image-sensor chip without a crystal: an 800 MHz
complementary cross-coupled LC oscillator on an LDO-regulated 1.8 V rail, divided by 32, trimmed once
per die (frequency code searched at 27 °C, slope code set from a reading at 85 °C). The temperature
compensation follows "A 25-MHz Self-Referenced Solid-State Frequency Source Suitable for
XO-Replacement" (IEEE Trans. Circuits and Systems I, 2009), section III: accumulation-mode varactors
driven by a PTAT/CTAT voltage v_ctrl(T) whose slope a 5-bit code sets.

```
 VDD33 ──┬──────────────────────────────────────────┐
         │   VREF (1.2 V)                           │
      ┌──┴──┐◄──┘                                   │
      │ ldo │ OTA biased from VREF, load-tracking tail, ramp feed-forward, Miller + nulling R
      └──┬──┘
 VDD18 ──┴───┬─────────┬───────────┬──────────────┬───────────┐
          ┌──┴───┐  ┌──┴───┐   ┌───┴───┐      ┌───┴────┐  ┌───┴───┐
          │ bias ├─►│vctrl │   │ core  │      │squarer ├─►│ div32 ├─► CLK25 (100 fF)
          │β-mult├──┼──────┼──►│pair + │      └───▲────┘  └───────┘
          └──────┘  └┬──┬──┘   │tail   │          │ck800 from TANKP/N
         SC[4:0] ──►  │  │      └─┬───┬─┘
                 VCTRL  VG  ┌────┴───┴────┐
                       └───►│    tank     │◄── FC[9:0]: 5 coarse MIM bits, 5 fine bits
                            └─────────────┘    coil 10 nH, Q 10 (model)
```

## Results

Figures of `signoff sim` runs of the benches of this commit (2026-12-21, 8 cores shared with other
simulations; one bench at its three corners a run: accuracy, trim, supply, startup, vctrl with its
20 samples at tt, array, varactor, ldo), each frequency corrected for the integration step (How a
frequency is measured). Where the new method moved a figure, the figure of the circuit's earlier
runs (the clean-clone run of 2e23f99: 3.5 ps, 32-period windows from 110 ns, uncorrected) stands
beside it in brackets; the circuit is that of 2e23f99. The clean-clone CI run of 6874123 (Run
times) gave the same figures for every row. Schematic netlists throughout (the core is not drawn yet). Die codes: the
stand-in trim's three rounds, re-read with the new method (README, Trim).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | −160.6…+398.5 (−190…+372) over −40…105 °C | −332…+254 from 27 to 105 °C (−361…+226); −1013.7 at 0 °C (−1040), −3911.5 at −40 °C (−3939) | −241…+541 from 27 to 105 °C (−272…+510); +733 at 0 °C (+702), +2795.5 at −40 °C (+2766) | pending: ss_cold and ff_hot |
| trim_above, fmax (MHz) | ≥ 824 | 861.41 (861.38) | 847.20 (847.18) | 870.46 (870.43) | met |
| trim_below, fmin (MHz) | ≤ 776 | 713.35 (713.33) | 678.02 (678.00) | 742.18 (742.16) | met |
| trim steps (ppm) | 0 … 300 | 85.7–217.9 (85.8–217.9) | 134.7–272.1 (134.6–272.0) | 128.1–174.2 (127.9–174.8) | met |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | −0.5 (−40 °C), −1.5 (105 °C) (−0.5, −1.4) | −0.5, −1.1 (−0.5, −1.1) | −0.3, −1.5 (−0.3, −1.5) | met |
| startup (µs) | ≤ 2 | 1.70 | not settled by the run's end (2.2 = 3.2 µs; the last period −682 ppm) | 1.06 | pending: ss_cold |
| supply_current (mA) | ≤ 5 | 3.31 | (2.16) | (4.78) | met |
| model_error (ppm) | ±400 | no bench | | | pending: the model is not built |
| ldo_phase_margin (°, stretch) | ≥ 45 | 66.4 | 64.8 | 65.0 | met |
| bias_startup (µs, stretch) | ≤ 2 | 1.45 | 2.12 | 1.03 | missed at ss_cold (a stretch row: gates nothing) |
| own: vdd18_peak (V) | ≤ 1.95 | 1.881 | 1.905 | 1.806 | met |
| own: ldo_ramp_peak (V) | ≤ 1.95 | 1.876 | 1.885 | 1.889 | met |
| own: ldo_pm_light / heavy (°) | ≥ 45 | 61.3 / 65.3 | 63.5 / 60.7 | 59.3 / 65.1 | met |
| own: tail_headroom (mV, least over a cycle) | ≥ 50 | 117–155 | 118–164 | 106–164 | met |
| own: vctrl_pivot (mV) | ≤ 3 | 0.45 (1.8–34 in 20 samples) | 9.8 | 8.8 | pending |
| own: vctrl / vg / va settle (ns) | ≤ 10 | 38 / 56 / 143 | 36 / 58 / 157 | 39 / 52 / 124 | pending |
| own: vctrl / vg / va phase margin (°) | ≥ 45 | 81 / 111 / 118 | 80 / 112 / 117 | 83 / 111 / 117 | met |
| own: unit_lsb_tt / _ss_cold / _ff_hot (array bench, AC) | 31 … 32.38 / 32.09 / 32.75 | 31.62 | 31.55 | 32.62 | met |

The old figures in brackets are the uncorrected ones at 3.5 ps; the step's correction there was
+26 ppm, and the accuracy figures moved +26.3…+31 ppm: that correction plus the step check's and
the windows' own allowances (within 3 ppm each; How a frequency is measured). The trim bench of 2f52760, corrected for it, gave fmax 861.4067 / 847.1969 / 870.4531
MHz and steps within 0.8 ppm of today's (docs/failures.md, item 59). The startup figures are
those of the same 5 ps run as before, its periods now corrected (+53 ppm a period): settle_us
1.701 / 1.056 µs at tt / ff_hot against 1.70 / 1.06 before.

Every accuracy, supply and trim point printed a figure (16-period windows within 4.6 ppm of each
other), and no run printed an ngspice error. At tt the accuracy row holds over −40…105 °C, and VDD33 now moves
every accuracy point by under 3 ppm. At ss_cold and ff_hot the residual bends on the cold side, in
opposite directions: the varactor's bias point sits under its C–V centre at ss_cold and over it at
ff_hot (varactor bench, signoff sim run of this circuit: +0.026 / −0.090 / +0.142 V from the
centre at tt / ss_cold / ff_hot; C 1347 / 896 / 1659 fF, dC/dV 3861 / 2861 / 1830 fF/V at the
bias point), so as vg − vctrl rises on the cold side
its gain grows at ss_cold (over-compensation) and falls at ff_hot; the stand-in chose its slope
code from 27 and 85 °C and has no model to centre this (review R10). A bias that follows the corner
was studied (docs/failures.md, item 56): ss_cold would need an offset near 0.45 V against tt's 0.25
V, and ff_hot's cold end stays near +2000 ppm at any offset, so it was not put in. Start-up got
slower with the vctrl follower (tt 0.92 → 1.70 µs, ff_hot 0.40 → 1.06 µs; still within the row):
the vctrl block's amplifier tails now hang 900 µm of gate on ib_vctrl's 10 µA diode, which settles
in about 0.27 µs at start-up (item 57); ss_cold does not settle by the run's end. The supply current
rose with the follower (0.3 mA) and the ldo's load-tracking tail and divider (0.4 mA): 3.31 mA at
tt, 4.78 mA at ff_hot (limit 5 mA, judged at tt), over the architecture's blocks budgets (vctrl
0.94 mA, ldo 0.45 mA against 0.12 and 0.05). Supply: VDD18 moves 0.014–0.139 mV and vg − vctrl
0.002–0.015 mV over 2.7–3.6 V. vctrl block: slope 0.71–1.36 mV/K over the codes at every corner, largest step 0.021 mV/K, linear in the code within 0.001 mV (vctrl bench); vctrl's phase margin is the smaller of its amplifier's (80–83°) and its follower's (83–84°). Native drift (drift block bench, before this
change, vctrl held at its 27 °C value): −146 / −151 / −111 ppm/K over −40…105 °C at tt / ss_cold /
ff_hot, bowing −825 / +352 / −1407 ppm about the chord at 27 °C. Oscillator (lco bench, block-bench
run before the vctrl changes, code 512, real bias, ideal rail): swing within ±2.4 / ±3.7 / ±2.5 %
over −40…105 °C, start-up margin 2.96–4.06 / 2.16–2.95 / 4.43–6.24.

## Set-up

```
make typ     # the startup bench at tt: output frequency, VDD33 current, settle time
make test    # pytest of the scripts, then the whole sign-off run (signoff run signoff/texlo.toml)
```

Other targets: `make corners` (every bench at tt, ss_cold, ff_hot, and the block benches),
`make mismatch` (the vctrl bench, 20 fixed-seed samples), `make gmid` (gm/ID tables into
build/gmid), `make opstart` (rewrites the frequency benches' operating-point start values after a
cell changes), `make trim-standin` (rewrites trim/codes.spice from transistor runs). Each target
stops with a message naming PDK_ROOT, ngspice or signoff when one is missing.

The project needs **signoff**, its sign-off tool (on PATH; `signoff help`). `make test` ends with its
verdict line; **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which CI prints; it is not a sign-off. The limits are the
specification's, in the locked signoff/texlo.limits.toml; the project's own rows (the design review's
guards) are in signoff/texlo.toml. Block benches for design work (bias, lco, clock, drift) are in
signoff/blocks.toml, run by `signoff sim signoff/blocks.toml BENCH --corner C`; no row rests on them.
blocks.toml has no rows, so `.ci/run` does not run it (a run of it would check nothing; `make
corners` runs its benches); every configuration with rows, signoff/texlo.toml, runs in CI.

## How a frequency is measured

Every frequency bench (accuracy, supply, trim, the drift block bench and the stand-in trim's
readings) runs the same way: the operating point is solved directly, starting Newton from
benches/opstart.inc (the macro's own operating point at tt, written by benches/opstart.py; without
it the iterations run away and the kit's varactor model overflows, an error that voids a run); a
1 ns current kick starts the tank; the transient runs 163 ns (170 ns on the trim bench and the
stand-in's readings, whose codes reach down to 678 MHz) at the maxstep of benches/tstep.inc, 7 ps,
with trapezoidal integration, and is saved from 120 ns; freq.py takes the rising zero crossings
of the differential tank voltage and reads two successive 16-period windows; a figure stands only
when they agree within 20 ppm.

The trapezoidal rule reads a resonance w at step h as (2/h)·atan(w·h/2), about (w·h)²/12 low
(103 ppm at 800 MHz and 7 ps). freq.py corrects every window with f = tan(π·f_read·h)/(π·h),
reading h from the file tstep.txt that each deck writes from benches/tstep.inc, and says so where
it prints (its figures tstep_ps and trap_ppm). The step is the longest at which the corrected
figure at h and at h/2 agree within 3 ppm, one accuracy point at 27 °C a corner (scratch copies of
the accuracy deck, 16-period windows from 120 ns; docs/failures.md, item 58):

| corner (27 °C, corner's vdd) | 7 ps (ppm) | 3.5 ps (ppm) | apart |
|---|---|---|---|
| tt | −26.0 | −27.9 | 1.9 |
| ss_cold | −52.9 | −54.3 | 1.4 |
| ff_hot | +11.1 | +8.4 | 2.7 |

With the windows used before (32 periods from 110 ns) the pairs read −27.6 / −29.2, −53.6 /
−54.7 and +9.4 / +6.5 (1.6, 1.1, 2.9 apart); the differences grow about as h², so 8 ps would exceed
3 ppm at ff_hot (about 3.5 expected; not run). Windows, on the same 7 ps profiles and six more at −40 and 105 °C at every corner:
two 16-period windows agree within 20 ppm from 100 ns (18.0 ppm at ss_cold, −40 °C, the worst),
within 8.4 ppm from 110 ns and within 4.5 ppm from 120 ns; from 120 ns the 16-period figure lies
within 2.5 ppm of the 32-period one at all nine profiled points (from 110 ns it departed by 3.4
and 3.7 ppm at ff_hot and tt, 105 °C) and within 4.8 ppm of the frequency read at 200–260 ns.
As the tank starts, the varactors' mean charge kicks vctrl, vg and the varactor gate nodes, the
array's off nodes and bridges shift, and VDD18 steps; at ss_cold, −40 °C the varactor gate
networks (1.3 kΩ with about 6 pF, τ ≈ 13 ns there) and vctrl are the last to recover.

The trim bench still solves one operating point a code: read inside one transient, 40 to 180 ns
after each code's switch, the worst step came out 24–161 ppm off that of an operating point a
code (the array's bridges and off nodes relax after a switch with a tail of about 200 ns), against
the 5 ppm that the one-transient reading had to hold (docs/failures.md, item 59).

The startup bench starts from the power-up state (every node at 0 V) and runs 3.2 µs at 5 ps;
startup.py corrects every output period (32 tank periods) the same way. A longer step did not hold
against the step halved: 7 against 3.5 ps and 10 against 5 ps kept settle_us within 0.025 µs at
every corner, but the last 20 periods' frequency at tt moved 58 and 30 ppm, over the 20 ppm of the
check (the output at tt still climbs about 1500 ppm a microsecond at the run's end, review D3;
docs/failures.md, item 60). The lco block bench (signoff/blocks.toml) measures inside ngspice at
3.5 ps with 32-period windows and no correction (about −26 ppm); no row rests on it.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: ldo, bias, vctrl, core, tank, coil, squarer, div32; levels lco and texlo |
| benches/ | plain ngspice decks (startup, accuracy, trim, supply, vctrl, varactor, array, ldo, and the block benches bias, lco, clock, drift), the fixtures macro800.inc (ldo + oscillator) and osc800.inc (bias, vctrl, lco, squarer), the code drivers codes.inc, the operating-point start values opstart.inc and opstart_ldo.inc with their generator opstart.py, and the post scripts freq.py and startup.py |
| gmid/ | sweep.py: gm/ID tables of nfet_01v8, pfet_01v8, their lvt flavours and g5v0d10v5 |
| trim/ | codes.spice (the dies' codes) and standin.py, its generator until the model's `make trim` exists |
| signoff/ | texlo.limits.toml (locked copy), texlo.toml, blocks.toml, pending |
| tests/ | pytest of the scripts; faults/ holds planted bugs |
| docs/ | review.md (review findings and their guards), failures.md (design failures) |

## Trim

A production tester has only its own readings: counts of the output against its reference at 27 °C
and 85 °C, at the codes it chooses. The trim procedure may use those readings and one set of model
parameters frozen for all dies; it never uses the die's own characterised parameters (second review,
case 1). `make trim` and the model are not built yet; until then trim/standin.py writes
trim/codes.spice from transistor runs that use only such readings (see its header), each read as
the frequency benches read theirs (same deck fixture, step and its correction, windows, kit
settings and 20 ppm window test).
The committed codes are its three rounds (`python3 trim/standin.py --rounds 3`, 8 readings a die):
the frequency code interpolated at 27 °C from codes 0 and 1023; readings at slope codes 8 and 24 at
27 and 85 °C give the die's own slope per code and its pivot shift, and the slope code whose 85 °C
frequency equals its 27 °C one is taken, with the frequency code corrected for it; the nearer of two
neighbouring codes at 27 °C is kept. Die 0 (tt): fcode 364, scode 15; die 1 (ss_cold): 241, 23;
die 2 (ff_hot): 503, 7 (readings −26, −52 and +11 ppm from 800 MHz at 27 °C; the die's own slope
per code, from the readings at codes 8 and 24, is 2.8 ppm/K at tt; re-read with the step
correction at 7 ps and the 16-period windows: the same codes as the readings at 3.5 ps, which lay
27–30 ppm lower). The stand-in has no model: it does not offset the 27 °C
target to centre the coil's one-sided curvature (review R10).

## Run times

CPU-minutes of each bench in the clean-clone CI run of 6874123 (`HOME=$(mktemp -d) bash .ci/run`
in a fresh clone with the shared folder beside it, nothing else running, 8 cores: SIGNOFF OPEN, 18
of 25 items passed, every failing row on the pending list, both planted faults caught; `make
test` 732 s; user time of the whole run 3525 s = 58.7 CPU-minutes, `/usr/bin/time` around
`.ci/run`). A bench's figure is the sum of its runs' times from their folders (run.sp to
run.log, one ngspice thread a run, 8 runs at once on 8 cores; they add up to the same 58.7). Beside
it, the clean-clone run of 2e23f99, the same circuit before this method (338 CPU-minutes added up
from its runs' wall times on a busier day; the review of the corners measured 235 CPU-minutes of
user time in the clean-clone run of 2f52760, the same circuit again), and the architecture's
budgets.

| bench | runs | 6874123: minutes a run (median, max) | 6874123: CPU-minutes | 2e23f99: CPU-minutes | budget |
|---|---|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 0.27, 0.31 | 10.0 | 68.6 | ≤ 1.5 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 1.04, 1.11 | 6.3 | 48.8 | ≤ 1.5 a point |
| trim | 3 (14 codes each) | 3.86, 3.95 | 11.7 | 94.1 | ≤ 10 a corner |
| startup | 3 (3.2 µs at 5 ps) | 7.39, 8.08 | 22.3 | 91.9 | ≤ 20 a run |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 0.26, 0.71 | 8.2 | 34.8 | |
| array, ldo | 6 | under 0.1 | 0.0 | 0.1 | |
| planted faults (R1 on ldo, R6 on array) | 6 | under 0.1 | 0.1 | | |
| whole run | | 12.2 minutes (`make test`) | 58.7 | 338 | ≤ 150 CPU-minutes, ≤ 30 minutes on 8 cores |

What moved it (docs/failures.md, items 58–60): every frequency figure is corrected for the
trapezoidal rule's error, so the frequency benches run at 7 ps instead of 3.5; two 16-period
windows from 120 ns (163 ns a point, 170 on the trim bench) instead of 32-period windows from
110 ns (195 and 210 ns); the vctrl bench's temperature continuation at 13.4 / 15.6 K and its
settling transient at 100 ps (its figures unchanged). The trim bench keeps an operating point a
code (item 59) and the startup run its 5 ps (item 60). On a 2-core machine the run's 58.7
CPU-minutes take about half an hour (the three startup runs, 7–8 minutes each, set its end).
The varactor bench is not run by `signoff run` (no row uses it); `make corners` runs it.
