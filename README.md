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

Figures of the sign-off run `signoff run signoff/texlo.toml` in a clean clone of commit e56f3b2
(`bash .ci/run`, 2026-12-20, 8 cores), which ended SIGNOFF FAIL after 88 minutes: 4 of 16 rows met, the rest failed or gave no value, and its pending list then lacked the rows now listed in signoff/pending; helper runs of the block benches
where marked (`signoff sim signoff/blocks.toml BENCH --corner C`). Schematic netlists throughout:
the core is not drawn yet. After that run the startup bench's post script reports an unsettled output as a failing lower
bound instead of voiding the run's other figures, and the supply and trim benches set the transient
op again at every point. The stand-in codes stay those of that run (round 1): a second 27 °C reading
(`--rounds 2`: die 0 432 → 441) was taken but not committed, since the output's drift after start
(startup: 25.17 MHz at tt) outweighs it.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | +2940 at 85 °C, +1506 at 105 °C; other points unsettled | +15802 at −40 °C 2.7 V; +957 at 105 °C | no point settled | pending: windows drift, slope code not chosen |
| trim_above, fmax (MHz) | ≥ 824 | 880.8 (lco) | 843.5 (lco) | 920.6 (lco) | pending: no figure from the whole macro (windows drift) |
| trim_below, fmin (MHz) | ≤ 776 | 723.5 (lco) | 679.2 (lco) | 771.3 (lco) | pending, as above |
| trim steps (ppm) | 0 … 300 | 98–226 (lco) | 141–256 (lco) | 146–226 (lco) | pending, as above |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | no figure | no figure | no figure | pending: windows drift |
| startup (µs) | ≤ 2 | not settled: 25.17 MHz | not settled: 25.45 MHz | not settled | pending: runs voided by an ngspice error in the ramp (tt, ss_cold) |
| supply_current (mA) | ≤ 5 | 1.71 (voided run) | | | pending: run voided |
| model_error (ppm) | ±400 | no bench | | | pending: the model is not built |
| ldo_phase_margin (°, stretch) | ≥ 45 | 84.2 | 87.4 | 80.3 | met |
| bias_startup (µs, stretch) | ≤ 2 | not within 5 % by the end (3.4) | 3.4 | — | stretch |
| own: vdd18_peak (V) | ≤ 1.95 | 1.832 (voided run) | 1.897 (voided run) | 1.801 | pending: tt and ss_cold runs voided |
| own: ldo_ramp_peak (V) | ≤ 1.95 | 1.880 | 1.891 | 1.900 | met |
| own: ldo_pm_light / heavy (°) | ≥ 45 | 60.0 / 85.0 | 67.3 / 88.1 | 52.6 / 81.4 | met |
| own: vctrl_pivot (mV) | ≤ 3 | 0.33 (8–241 in mismatch) | 41.4 | 40.3 | pending |
| own: tail_headroom (mV) | ≥ 50 | 99–158 | 7.3 at 105 °C | 81–156 | pending |

The ldo: line 0.04 mV and load 0.44–0.90 mV (≤ 1.5), quiescent 29–54 µA. The slope code spans
0.85–5.62 mV/K of v_ctrl at every corner. The clock path (clock bench) divides by 32 at every corner
from 0.5 to 1.6 V of tank swing; squarer and divider draw 0.14 mA at tt.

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

Wall time of each bench run in the sign-off run of e56f3b2 (clean clone, 8 cores, eight runs at
once, one ngspice thread each), against the architecture's budgets:

| bench | runs | minutes a run | budget |
|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 6.1 median, 8.7 max | ≤ 2 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 13.2 median, 14.3 max | ≤ 2 a point |
| trim | 3 (14 codes each) | about 53 | ≤ 20 a corner |
| startup | 3 | 43–47 | ≤ 20 |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 0.4 | |
| ldo | 3 | under 0.1 | |
| whole `make test` | | 88 | ≤ 60 (CI allows 120) |

A frequency point of the whole macro costs about 1 CPU-second a simulated nanosecond at 3 ps;
the run is over its budget (review R12, open).
