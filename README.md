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

Figures of `signoff sim` runs of the circuit of this commit, made while working (2026-12-21, 8
cores shared with other simulations; one bench at its three corners a run: accuracy, trim, supply,
startup, vctrl with its 20 samples at tt, ldo). The clean-clone CI run of this commit is named in
the closing note of its issue; the last whole run recorded here is that of 28d4387 (README, Run
times), before the vctrl follower and the ldo's load-tracking tail. The array rows' figures are
from the array bench (run at the session's start; the tank is unchanged since 16970cc, which gave
the same figures). Block-bench runs (`signoff sim signoff/blocks.toml BENCH --corner C`) are
marked. Schematic netlists throughout (the core is not drawn yet). Die codes: the stand-in trim's
three rounds on this circuit (README, Trim).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | −190…+372 (−40…105 °C) | −361…+226 from 27 to 105 °C; −1040 at 0 °C, −3939 at −40 °C | −272…+510 from 27 to 105 °C; +702 at 0 °C, +2766 at −40 °C | pending: ss_cold and ff_hot |
| trim_above, fmax (MHz) | ≥ 824 | 861.4 | 847.2 | 870.4 | met |
| trim_below, fmin (MHz) | ≤ 776 | 713.3 | 678.0 | 742.2 | met |
| trim steps (ppm) | 0 … 300 | 86–218 | 135–272 | 128–175 | met |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | −0.5 (−40 °C), −1.4 (105 °C) | −0.5, −1.1 | −0.3, −1.5 | met |
| startup (µs) | ≤ 2 | 1.70 | not settled by the run's end (2.20 = 3.2 µs; −1183 ppm at 3.14 µs) | 1.06 | pending: ss_cold |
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

Every accuracy, supply and trim point printed a figure (windows within 7.0 ppm of each other), and
no run printed an ngspice error. At tt the accuracy row holds over −40…105 °C, and VDD33 now moves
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

## How a frequency is measured

Every frequency bench (accuracy, supply, trim, the drift block bench and the stand-in trim's
readings) runs the same way: the operating point is solved directly, starting Newton from
benches/opstart.inc (the macro's own operating point at tt, written by benches/opstart.py; without
it the iterations run away and the kit's varactor model overflows, an error that voids a run); a
1 ns current kick starts the tank; the transient runs 195 ns (210 ns on the trim bench and the
stand-in's readings, whose codes reach down to 680 MHz) at maxstep 3.5 ps with trapezoidal
integration and is saved from 110 ns; freq.py takes the rising zero crossings of the differential
tank voltage and reads two successive 32-period windows; a figure stands only when they agree
within 20 ppm. As the tank starts, the varactors' mean charge kicks vctrl, vg and the varactor
gate nodes, the array's off nodes and bridges shift, and VDD18 steps. Scratch profiles of one
point from t = 0 to 300 ns on this circuit (die 0's codes, 27 °C at tt, −40 °C and 2.7 V at
ss_cold, 105 °C and 3.6 V at ff_hot; docs/failures.md, items 54 and 55): read from 110 ns, the
two windows agree within 3.1 / 4.7 / 6.9 ppm and the figure lies within 3.5 / 3.2 / 3.0 ppm of
the frequency at 200–300 ns. Read from 90 ns they would disagree by 25 ppm at ss_cold, where the
varactor gate networks (1.3 kΩ with about 6 pF, τ ≈ 13 ns there) and vctrl are still recovering
from the kick, and by 19 ppm at ff_hot; so the windows still start at 110 ns. The integration step costs about −21
ppm against a step-free run (3.5 against 1.75 ps: −18.5 ppm, item 29), common to every frequency
figure and to the stand-in's readings; 5 ps would move it a further −27 ppm (item 49). The startup
bench starts from the power-up state (every node at 0 V) and runs 3.2 µs at 5 ps.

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
the frequency benches read theirs (same deck fixture, timing, kit settings and 20 ppm window test).
The committed codes are its three rounds (`python3 trim/standin.py --rounds 3`, 8 readings a die):
the frequency code interpolated at 27 °C from codes 0 and 1023; readings at slope codes 8 and 24 at
27 and 85 °C give the die's own slope per code and its pivot shift, and the slope code whose 85 °C
frequency equals its 27 °C one is taken, with the frequency code corrected for it; the nearer of two
neighbouring codes at 27 °C is kept. Die 0 (tt): fcode 364, scode 15; die 1 (ss_cold): 241, 23;
die 2 (ff_hot): 503, 7 (readings 55, 79 and 19 ppm under 800 MHz at 27 °C; the die's own slope
per code, from the readings at codes 8 and 24, is 2.8 ppm/K at tt; re-read on this circuit, after
the vctrl follower and the ldo's load-tracking tail). The stand-in has no model: it does not offset the 27 °C
target to centre the coil's one-sided curvature (review R10).

## Run times

Wall time of each bench run, one ngspice thread a run, several runs at once on 8 cores, from each
run's folder (run.sp to run.log), against the architecture's budgets: the clean-clone run of
2e23f99 (`HOME=$(mktemp -d) bash .ci/run`, nothing else running: `make test` 3429 s, SIGNOFF OPEN
with every failing row pending, both planted faults caught, the figures under Results), beside
that of 28d4387 (`make test` 2682 s, the circuit before the vctrl follower and the ldo's
load-tracking tail). The machine ran slower on the day of 2e23f99: one accuracy point of the
28d4387 circuit took 1.96 minutes there that morning (8 runs at once), against 1.17 in its own run.

| bench | runs | 2e23f99: minutes a run (median, max) | 2e23f99: CPU-minutes | 28d4387: CPU-minutes | budget |
|---|---|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 1.91, 2.23 | 68.6 | 42 | ≤ 1.5 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 8.05, 8.62 | 48.8 | 37 | ≤ 1.5 a point |
| trim | 3 (14 codes each) | 31.39, 31.78 | 94.1 | 71 | ≤ 10 a corner |
| startup | 3 | 30.40, 33.10 | 91.9 | 81 | ≤ 20 a run |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 1.25, 2.59 | 34.8 | 15 | |
| array | 3 | under 0.1 | 0.0 | 0.0 | |
| ldo | 3 (and the planted R1 case) | under 0.1 | 0.1 | 0.1 | |
| whole run | | 57 minutes (`make test`) | 338 | 245 | ≤ 200 CPU-minutes, ≤ 30 minutes on 8 cores |

The budget is not met (review C8, pending run-time-budget): 338 CPU-minutes against 200 and 57
minutes against 30 in the run of 2e23f99 (245 and 45 in that of 28d4387). A frequency point still needs 195 ns of transient against
the planned 120. The slow tails found then are gone from this circuit: vctrl's own (its string's
R·cf, now behind a follower) and VDD18's (the ldo's load-tracking tail) (docs/failures.md, items 54
and 55); but at ss_cold, −40 °C the varactor gate networks (τ ≈ 13 ns there) and vctrl are still
recovering from the tank's start, and windows read from 90 ns disagree by 25 ppm, so they still
start at 110 ns; the integration step cannot grow (item 49). The trim runs (14 codes in one deck)
and the startup runs (3.2 µs at 5 ps) each take 30–33 minutes alone. On a 2-core machine the whole
run would take close to three hours (338 CPU-minutes on 2 cores), over CI's 120 minutes.
