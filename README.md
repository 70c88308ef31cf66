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
      │ ldo │ OTA biased from VREF, ramp feed-forward, Miller + nulling R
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

Figures of the sign-off run `signoff run signoff/texlo.toml` in a clean clone of commit b3d2b91
(`bash .ci/run`, 2026-12-21, 8 cores; README, Run times): SIGNOFF OPEN, every failing row on the
pending list. The clean-clone run of 16970cc (the same circuit, with the array bench, its rows and
the planted R6 patch added) gave the same accuracy, supply, trim and startup figures to five digits
(the vctrl and ldo figures were not compared), the array rows' figures below, and caught both
planted faults; it also ended SIGNOFF OPEN.
Block-bench runs (`signoff sim signoff/blocks.toml BENCH --corner C`) are marked. Schematic netlists
throughout (the core is not drawn yet). Die codes: the stand-in trim's three rounds (README, Trim).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | −183…+568 (−40…105 °C) | −106…+201 from 27 to 85 °C; −521 at 105 °C, −1090 at 0 °C, −4035 at −40 °C | −326…+740 from 0 to 105 °C; +2968 at −40 °C | pending: ss_cold and ff_hot |
| trim_above, fmax (MHz) | ≥ 824 | 861.9 | 848.3 | 869.6 | met |
| trim_below, fmin (MHz) | ≤ 776 | 713.8 | 678.5 | 742.3 | met |
| trim steps (ppm) | 0 … 300 | 88–217 | 142–273 | 89–171 | met |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | +0.5 (−40 °C), +2.1 (105 °C) | +0.5, +0.7 | +1.3, +2.8 | met |
| startup (µs) | ≤ 2 | 0.92 (25.003 MHz) | not settled by 3.2 µs: +1923 ppm at the run's end | 0.40 (25.015 MHz) | pending: ss_cold |
| supply_current (mA) | ≤ 5 | 2.59 | | | met |
| model_error (ppm) | ±400 | no bench | | | pending: the model is not built |
| ldo_phase_margin (°, stretch) | ≥ 45 | 84.2 | 87.4 | 80.3 | met |
| bias_startup (µs, stretch) | ≤ 2 | 1.40 | 1.98 | 1.01 | met |
| own: vdd18_peak (V) | ≤ 1.95 | 1.841 | 1.898 | 1.801 | met |
| own: ldo_ramp_peak (V) | ≤ 1.95 | 1.880 | 1.891 | 1.900 | met |
| own: ldo_pm_light / heavy (°) | ≥ 45 | 60.0 / 85.0 | 67.3 / 88.1 | 52.6 / 81.4 | met |
| own: tail_headroom (mV, least over a cycle) | ≥ 50 | 115–153 | 115–157 | 106–163 | met |
| own: vctrl_pivot (mV) | ≤ 3 | 0.66 (1.9–29 in 20 samples) | 10.4 | 9.2 | pending |
| own: vctrl / vg / va settle (ns) | ≤ 10 | 44 / 59 / 145 | 56 / 60 / 159 | 38 / 55 / 126 | pending |
| own: vctrl / vg / va phase margin (°) | ≥ 45 | 87 / 110 / 117 | 85 / 110 / 116 | 89 / 110 / 116 | met |
| own: unit_lsb_tt / _ss_cold / _ff_hot (array bench, AC) | 31 … 32.38 / 32.09 / 32.75 | 31.62 | 31.55 | 32.62 | met (run of 16970cc) |

Every accuracy, supply and trim point printed a figure (windows within 14 ppm of each other), and no
run printed an ngspice error. At tt the accuracy row holds over −40…105 °C. At ss_cold and ff_hot
the residual bends on the cold side, in opposite directions: the varactor's bias point sits 0.09 V
under its C–V centre at ss_cold and 0.15 V over it at ff_hot (varactor bench), so as vg − vctrl
rises on the cold side its gain grows at ss_cold (over-compensation, −4035 ppm at −40 °C) and falls
at ff_hot (+2968 ppm); the stand-in chose its slope code from 27 and 85 °C and has no model to
centre this (review R10). The ss_cold start-up is slow for a second reason: the bias block reaches
5 % only 1.98 µs after VDD18 there. Supply: VDD18 moves 0.012–0.047 mV and vg − vctrl 0.004–0.010 mV
over 2.7–3.6 V. vctrl block: slope 0.72–1.38 mV/K over the codes at every corner, largest step 0.021
mV/K, linear in the code within 0.001 mV. Native drift (drift block bench, vctrl held at its 27 °C
value): −146 / −151 / −111 ppm/K over −40…105 °C at tt / ss_cold / ff_hot, bowing −825 / +352 /
−1407 ppm about the chord at 27 °C. Varactor bench (block-bench run, tank unchanged): C 1365 / 908
/ 1669 fF and dC/dV 3811 / 2954 / 1751 fF/V at the bias point, +0.031 / −0.086 / +0.147 V from the
C–V centre at tt / ss_cold / ff_hot. Oscillator (lco bench, block-bench run before the vctrl change,
code 512, real bias, ideal rail): swing within ±2.4 / ±3.7 / ±2.5 % over −40…105 °C, start-up
margin 2.96–4.06 / 2.16–2.95 / 4.43–6.24.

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
within 20 ppm. As the tank starts, the varactors' mean charge kicks vg and vctrl and VDD18 steps;
vg's follower and the reference divider recover within about 80 ns at every corner, and VDD18's
slow tail through the ldo's loop (about 1 mV, τ ≈ 70 ns) keeps the windows read from 100 ns within
about 7 ppm of the frequency at 200 ns and within 14 ppm of each other at the profiled points
(docs/failures.md, item 47), so the windows start at 110 ns. The integration step costs about −21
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
neighbouring codes at 27 °C is kept. Die 0 (tt): fcode 367, scode 14; die 1 (ss_cold): 246, 23;
die 2 (ff_hot): 502, 6 (readings 35, 106 and 53 ppm under 800 MHz at 27 °C; the die's own slope
per code, from the readings at codes 8 and 24, is 2.9 ppm/K at tt). The stand-in has no model: it does not offset the 27 °C
target to centre the coil's one-sided curvature (review R10).

## Run times

Wall time of each bench run, one ngspice thread a run, several runs at once on 8 cores, against
the architecture's budgets: the clean-clone run of 28d4387 (`HOME=$(mktemp -d) bash .ci/run`, no
other simulation beside it: `make test` 2682 s, SIGNOFF OPEN with every failing row pending, both
planted faults caught, the same figures as the runs under Results), beside that of 5ca3d6f
(`make test` 3108 s; frequency points 295 ns from 190 ns, now 195 ns from 110 ns and 210 ns on the
trim bench). The runs of b3d2b91 and 16970cc took 2815 s / 276 CPU-minutes and 2835 s / 289 with
scratch simulations beside them.

| bench | runs | 28d4387: minutes a run (median, max) | 28d4387: CPU-minutes | 5ca3d6f: CPU-minutes | budget |
|---|---|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 1.17, 1.21 | 42 | 96 | ≤ 1.5 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 6.1, 6.5 | 37 | 59 | ≤ 1.5 a point |
| trim | 3 (14 codes each) | 23.5, 23.6 | 71 | 96 | ≤ 10 a corner |
| startup | 3 | 26.5, 30.1 | 81 | 74 | ≤ 20 a run |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 0.51, 1.3 | 15 | 23 | |
| array | 3 | under 0.1 | 0.0 | – | |
| ldo | 3 (and the planted R1 case) | under 0.1 | 0.1 | 0.2 | |
| whole run | | 45 minutes (`make test`) | 245 | about 350 | ≤ 200 CPU-minutes, ≤ 30 minutes on 8 cores |

The budget is not met (review C8, pending run-time-budget): 245 CPU-minutes against 200 and 45
minutes against 30. A frequency point still needs 195 ns of transient against the planned 120,
because VDD18's slow tail through the ldo's loop (about 1 mV, τ ≈ 70 ns after the tank starts)
moves the frequency about 25 ppm at 95 ns; a faster ldo broke its light-load margin and ramp peak
(docs/failures.md, items 51 and 53), and the integration step cannot grow (item 49). The trim runs
(14 codes in one deck) and the startup runs (3.2 µs at 5 ps) each take 23–30 minutes alone, and
signoff started the startup runs only after the accuracy and vctrl runs. On a 2-core machine the
whole run would take over two hours (245 CPU-minutes on 2 cores), over CI's 120 minutes.
