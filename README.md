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

Figures of the sign-off run `signoff run signoff/texlo.toml` in a clean clone of commit 5ca3d6f
(`bash .ci/run`, 2026-12-21, 8 cores; README, Run times), schematic netlists throughout (the core
is not drawn yet), and of block-bench runs where marked (`signoff sim signoff/blocks.toml BENCH
--corner C`). Die codes: the stand-in trim's three rounds (README, Trim).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | −143…+382 from 27 to 105 °C; +1321 at 0 °C, +6402 at −40 °C | −1747…+32 from 27 to 105 °C; +1672 at 0 °C, +5856 at −40 °C | −404…+382 from 27 to 105 °C; +1281 at 0 °C, +6387 at −40 °C | pending: the cold side |
| trim_above, fmax (MHz) | ≥ 824 | 861.9 | 857.0 | 869.4 | met (trim bench on the ldo, `signoff sim` run after the clean-clone run) |
| trim_below, fmin (MHz) | ≤ 776 | 713.8 | 684.2 | 742.2 | |
| trim steps (ppm) | 0 … 300 | 88–217 | 143–274 | 88–170 | |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | +1.6 (−40 °C), +1.3 (105 °C) | +1.9, +1.1 | +1.4, +4.0 | met |
| startup (µs) | ≤ 2 | 1.30 (25.007 MHz) | not settled by 3.2 µs: 25.237 MHz at −40 °C | 0.52 (25.009 MHz) | pending: ss_cold |
| supply_current (mA) | ≤ 5 | 2.34 | | | met |
| model_error (ppm) | ±400 | no bench | | | pending: the model is not built |
| ldo_phase_margin (°, stretch) | ≥ 45 | 84.2 | 87.4 | 80.3 | met |
| bias_startup (µs, stretch) | ≤ 2 | 1.41 | 1.99 | 1.02 | met |
| own: vdd18_peak (V) | ≤ 1.95 | 1.837 | 1.894 | 1.801 | met |
| own: ldo_ramp_peak (V) | ≤ 1.95 | 1.880 | 1.891 | 1.900 | met |
| own: ldo_pm_light / heavy (°) | ≥ 45 | 60.0 / 85.0 | 67.3 / 88.1 | 52.6 / 81.4 | met |
| own: tail_headroom (mV, least over a cycle) | ≥ 50 | 115–154 | 115–161 | 105–164 | met |
| own: vctrl_pivot (mV) | ≤ 3 | 0.90 (1.7–15 in 20 samples) | 8.41 | 7.14 | pending |
| own: vctrl / vg / va settle (ns) | ≤ 10 | 23 / 115 / 139 | 21 / 107 / 156 | 30 / 115 / 118 | pending |
| own: vctrl / vg / va phase margin (°) | ≥ 45 | 92 / 98 / 117 | 91 / 96 / 117 | 93 / 102 / 115 | met |

Every accuracy, supply and trim point of the run printed a figure (all windows agreed within
18 ppm), and no run printed an ngspice error. The accuracy residual is small from 27 to 105 °C
(within ±400 ppm at tt and ff_hot) and rises steeply below 27 °C at every corner, alike at all
three (+1300 ppm at 0 °C, +5900…+6400 at −40 °C), while the tank's swing falls only 4–8 % (tail
current 1.01–1.37 mA at −40 °C against 1.48–1.97 at 27 °C) and vg − vctrl rises from 245 to
274–279 mV: the stand-in chose its slope code from 27 and 85 °C only, and the cold side's
curvature is not yet explained (design failures, item 44). Supply: VDD18 moves 0.03–0.06 mV and
vg − vctrl 0.004–0.018 mV over 2.7–3.6 V. Varactor bench: C 1365 / 908 / 1669 fF and dC/dV 3811 /
2954 / 1751 fF/V at the bias point, which sits +0.031 / −0.086 / +0.147 V from the C–V centre at
tt / ss_cold / ff_hot (block-bench run). Oscillator (lco bench, block-bench run, code 512, real
bias, ideal rail): swing within ±2.4 / ±3.7 / ±2.5 % over −40…105 °C, start-up margin 2.96–4.06 /
2.16–2.95 / 4.43–6.24. vctrl block: slope 0.137–0.780 mV/K at tt, departure from a line in the code
at most 0.12 mV in 20 samples. The ldo: line 0.04 mV and load 0.44–0.90 mV, quiescent 29–54 µA.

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
1 ns current kick starts the tank; the transient runs 295 ns at maxstep 3.5 ps with trapezoidal
integration and is saved from 190 ns; freq.py takes the rising zero crossings of the differential
tank voltage and reads two successive 32-period windows; a figure stands only when they agree
within 20 ppm. The macro needs about 150 ns after the kick to settle within 20 ppm (the trim
array's pulls and the ldo's loop; docs/failures.md, item 32), so the windows start at 190 ns.
The integration step costs about −21 ppm against a step-free run (3.5 against 1.75 ps: −18.5 ppm,
item 29), common to every frequency figure and to the stand-in's readings. The startup bench
starts from the power-up state (every node at 0 V) and runs 3.2 µs at 5 ps.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: ldo, bias, vctrl, core, tank, coil, squarer, div32; levels lco and texlo |
| benches/ | plain ngspice decks (startup, accuracy, trim, supply, vctrl, varactor, ldo, and the block benches bias, lco, clock, drift), the fixtures macro800.inc (ldo + oscillator) and osc800.inc (bias, vctrl, lco, squarer), the code drivers codes.inc, the operating-point start values opstart.inc and opstart_ldo.inc with their generator opstart.py, and the post scripts freq.py and startup.py |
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
neighbouring codes at 27 °C is kept. Die 0 (tt): fcode 367, scode 30; die 1 (ss_cold): 246, 31 (the
top of the range); die 2 (ff_hot): 502, 23. The stand-in has no model: it does not offset the 27 °C
target to centre the coil's one-sided curvature (review R10).

## Run times

Wall time of each bench run in the clean-clone run of 5ca3d6f (`bash .ci/run`, 8 cores, one
ngspice thread a run, several runs at once), against the architecture's budgets. That run's
`make test` took 3108 s (52 minutes) and ended SIGNOFF FAIL: its four trim rows were refused before
running (the trim bench then ran on an ideal rail and never used the corner's supply); every other
row matched the pending list. The trim bench now runs on the ldo; its three runs were timed in a `signoff sim` run of it at the
three corners after that run (three at once).

| bench | runs | minutes a run (median, max) | CPU-minutes | budget |
|---|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 2.6, 3.4 | 96 | ≤ 1.5 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 9.8, 10.0 | 59 | ≤ 1.5 a point |
| trim | 3 (14 codes each) | 31.8, 32.1 | 96 | ≤ 10 a corner |
| startup | 3 | 24.3, 27.8 | 74 | ≤ 20 a run |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 0.9, 2.1 | 23 | |
| ldo | 3 (and 3 for the planted R1 case) | under 0.1 | 0.2 | |
| whole run | | | about 350 | ≤ 200 CPU-minutes, ≤ 30 minutes on 8 cores |

A frequency point costs about 2.6 CPU-minutes: 295 ns of transient at 3.5 ps, of which the first
190 ns only let the macro settle (README, How a frequency is measured). The budget of the
architecture (≤ 120 ns a point) is not met (review C8, pending run-time-budget); on a 2-core
machine the whole run would take about three hours, over CI's 120 minutes.
