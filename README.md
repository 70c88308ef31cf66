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

## Using the macro

The ports are texlo's: vdd33 (2.7–3.6 V), vss, vref, the codes fc9…fc0 and sc4…sc0 (CMOS levels
of VDD18: each bit at 0 V or V(vdd18)), vdd18 (the ldo's output, the codes' high level) and clk25
(100 fF).

- VREF: every figure in this README holds for VREF at exactly 1.2 V at every temperature and
  supply, from a low-impedance source. VDD18 is 1.5·VREF and sets the varactors' bias, so any
  drift of VREF moves the output frequency: at tt, 27 °C, 3.3 V with die 0's codes, VREF 1.19 /
  1.20 / 1.21 V gave VDD18 1.7859 / 1.8009 / 1.8159 V and the output +44.5 / −390.1 / −813.6 ppm,
  about −43 ppm per mV of VREF (accuracy bench, `signoff sim signoff/texlo.toml accuracy --corner
  tt --at temp=27 --at vdd=3.3 --at vref=1.19,1.2,1.21` on the circuit of cf017af). The accuracy
  row keeps 125.4 ppm to spare at ff_hot (+874.6 at −40 °C), about 3 mV of VREF, and is missed at
  ss_cold_rclow (Results). The ldo also draws its OTA's bias current from VREF through rref
  (spice/ldo.spice), so a source resistance moves VREF by that current times the resistance.
- Start-up: the start-up figures need VREF at 1.2 V by the time VDD33 reaches 1.2 V, as
  benches/startup.sp applies it (VREF rises with VDD33 until 1.2 V); a later reference delays the
  output by about as much. At ss_cold (2.7 V, −40 °C), with VREF reaching 1.2 V only at the end of
  the 1 µs ramp (0.56 µs later than the bench's 0.44 µs), the output settled 1.81 µs after the
  ramp (row: 2 µs), the bias at 2.73 µs, and the run's last 20 periods still read +5535 ppm off
  the steady state (own row startup_tail, ±100): `signoff sim signoff/texlo.toml startup --corner
  ss_cold` on a scratch copy of the circuit of cf017af with only VREF's ramp changed, against
  1.19 µs, 2.11 µs and −9.1 ppm with the bench's VREF (the clean-clone CI run of cf017af).
- VDD18 rises only after the ldo's pass-gate hold releases, some time after VREF (spice/ldo.spice).

## Results

Figures of the clean-clone CI run of 6f313da (`HOME=$(mktemp -d) CI=true bash .ci/run` in a
fresh clone with the shared folder beside it, nothing else running, 8 cores; Run times): SIGNOFF
PASS core, OPEN tank, crossed and texlo; texlo 17 of 26 spec items passed, every failing row on
the pending list; the planted R1 fault caught, the R6 fault pending (its row misses without it).
VREF is 1.2 V from an ideal source, at 1.2 V by the time VDD33 is (Using the macro).
The core and the tank are drawn and simulated as extracted (The drawn core); the other blocks
are schematics. Each frequency is corrected for the integration step (How a frequency is
measured). Die codes: the stand-in trim's three rounds with the tester's counts and the frozen
27 °C target offset (Trim). In brackets: the clean-clone run of 8c10796, all schematic, before
the core was drawn.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| accuracy (ppm) | ±1000 | −492.2…+364.0 (−400.6…+737.3) | −657.6…−429.1 (−485.4…−423.1) | −391.9…+874.6 (−450.8…+852.6) | met |
| accuracy_stretch (ppm, stretch) | ±500 | met | missed: −657.6 at −40 °C | missed: +874.6 at −40 °C | a stretch row: gates nothing |
| trim_above, fmax (MHz) | ≥ 824 | 889.21 (858.33) | 886.79 (839.92) | 894.01 (879.60) | met |
| trim_below, fmin (MHz) | ≤ 776 | 710.61 (708.08) | 679.52 (674.03) | 741.87 (744.34) | met |
| trim steps (ppm) | 0 … 300 | 48.1–239.9 | 78.4–278.6 | 97.4–432.8 | missed at ff_hot on the drawn core (carry 31→32; pending) |
| vctrl_monotonic | 0 | 0 in 20 samples | | | met |
| supply_shift (ppm) | ±150 | −0.7 (−40 °C), −2.8 (105 °C) | −0.5, −2.3 | −0.7, −2.4 | met |
| startup (µs) | ≤ 2 | 0.49 | 1.19 | 0.14 | met |
| own: startup_tail (ppm) | ±100 | +6.9 | −9.1 | +5.3 | met |
| supply_current (mA) | ≤ 5 | 3.41 | 2.35, not judged | 4.75, not judged | met (judged at tt) |
| model_error (ppm) | ±400 | no bench | | | pending: the model is not built |
| ldo_phase_margin (°, stretch) | ≥ 45 | 66.4 | 64.8 | 65.0 | met |
| bias_startup (µs, stretch) | ≤ 2 | 1.42 | 2.11 | 1.01 | missed at ss_cold (a stretch row: VDD18 reaches 1.75 V only at 1.88 µs there) |
| own: vdd18_peak (V) | ≤ 1.95 | 1.877 | 1.889 | 1.858 | met |
| own: ldo_ramp_peak (V) | ≤ 1.95 | 1.876 | 1.885 | 1.889 | met |
| own: ldo_pm_light / heavy (°) | ≥ 45 | 61.3 / 65.3 | 63.5 / 60.7 | 59.3 / 65.1 | met |
| own: tail_headroom (mV, least over a cycle) | ≥ 50 | 230.1–370.6 | 157.7–235.4 | 224.8–413.7 | met (the tail MT alone: no cascode) |
| own: vctrl_pivot (mV) | ≤ 3 | 0.25–10.0 in 20 samples | | | pending: the samples |
| own: vctrl / vg / va settle (ns) | ≤ 10 | 43.1 / 63.7 / 160.0 | 33.2 / 58.3 / 166.5 | 47.3 / 67.4 / 149.1 | pending |
| own: vctrl / vg / va phase margin (°) | ≥ 45 | 81.0 / 115.8 / 120.7 | 81.3 / 117.1 / 119.4 | 79.8 / 115.6 / 120.7 | met |
| own: unit_lsb_tt / _ss_cold / _ff_hot (array bench, AC) | 31 … 32.38 / 32.09 / 32.75 | 28.86 | 27.99 | 30.46 | pending (the tank alone no longer reads the oscillator's ratio: docs/failures.md, item 76) |

At the crossed corners (signoff/crossed.toml, same run; Trim): fmax 932.89 / 837.96 MHz and fmin
768.63 / 648.90 MHz at ss_cold_rclow / ff_hot_rchigh, met; steps −175.0…188.7 / 137.8…374.5 ppm,
missed (pending). The accuracy row there (the clean-clone CI run of d5c4d90, the same circuit
and codes): −587.3…+1188.3 ppm at ss_cold_rclow, missed at −40 °C (pending), and
−417.2…+909.1 at ff_hot_rchigh, met (Trim, Accuracy at the crossed corners). The drawn cells' own rows (same run): core_gneg 13.4…17.1 mS (at least 4.5),
tank_span 1.495…1.754 (at least 1.128), met.

What moved them (docs/failures.md, items 61–67). The pairs carried most of the oscillator's native
drift and more than its whole bow (Native drift, apportioned); the PMOS pair went from 2 × 160 to
2 × 48 µm, which lowers the tank's common mode by about 0.2 V, so the tail lost its cascode (the
tail MT keeps ≥ 164 mV of Vds − Vdsat at every accuracy point). Native drift with vctrl held: −70
/ −85 / −52 ppm/K at tt / ss_cold / ff_hot (−146 / −151 / −111), bow −634 / −188 / −578 ppm
(scratch drift-bench runs of this core). The vctrl block's slope span follows it (S 0.22–0.69
mV/K over the codes at every corner, 0.015 mV/K a code, linear within 0.0001 mV), from 20 µA
slope currents into a string about 1/20 of the old (R(31)·cf about 25 ns); the varactor sits at
vg − vctrl = +0.287 V at 27 °C (306 → 247 mV over −40…105 °C at tt); the stand-in aims 369.8 ppm
under 800 MHz (Trim). The swing holds within ±2.5 / ±2.2 / ±1.7 % over −40…105 °C with the
compensation acting (0.804–0.846 / 0.540–0.564 / 1.169–1.209 V). What is left of the curvature
is a cold-side lift at tt and ff_hot (+1010 and +1180 ppm at −40 °C over the 27 °C point, runs
aimed at 800 MHz before the target offset), which the offset centres: the stretch row (±500)
misses there. Start-up:
vctrl's string no longer holds the output for R·cf, its amplifiers' tails start with VDD18, and
the bias settles 0.21–0.23 µs after VDD18 reaches 1.75 V; ss_cold now settles 1.18 µs after the
ramp, and the last 20 periods lie within 11 ppm of the steady state read as the accuracy bench
reads it at every corner (own row startup_tail). bias_startup stays 2.11 µs at ss_cold, where the
ldo brings VDD18 to 1.75 V only 0.88 µs after the ramp's end (ldo bench ramp_t175_us 1.880 / 1.212
/ 0.787 µs). vctrl_pivot holds for the nominal dies at every corner now, but not in its 20 samples
(the bias block's ib_vctrl spread: pending). Mismatch dies (`make mismatch`, tt, seeds 1, 2, 3,
trimmed by the stand-in from their own readings, accuracy at 3.3 V): fcode/scode 339/16, 338/17, 335/17, worst errors −498.5, +616.7 and +538.3 ppm over −40…105 °C (seed 1: −498.5…−236.9; seeds 2 and 3 keep the cold-side lift: +616.7 and +538.3 at −40 °C), all three within the row. Supply
current: 3.41 mA at tt (limit 5 mA, judged at tt), 4.72 mA at ff_hot; the vctrl block draws
about 1.14 mA and the ldo 0.45 mA, over the architecture's block budgets (0.12 and 0.05 mA).

## The drawn core

`make layout` draws the cells core and tank with layout/draw_core.py (gdstk), checks them in
signoff/core.toml and signoff/tank.toml (Magic and KLayout DRC, Magic extraction and netgen LVS,
capacitance extraction), and writes the netlists that every bench now simulates (build/pex:
Magic's extraction, parallel fingers merged by layout/merge_parallel.py). Pictures:
docs/layout_core.png, docs/layout_tank.png (`$PYTHON_EXE layout/plot.py`).

- core (29.67 × 44.01 µm, 1305.8 µm²): the NMOS pair in one row `aabbbbaa` × 5 and the PMOS pair
  `abbaabbaab | baabbaabba` (exact common centroids, dummies at the ends), the tail MT in three
  rows of fingers with M1 in the middle finger and dummies, a p-tap ring round the NMOS devices
  and an n-tap ring round the PMOS well, tankp / tankn as mirrored met3+met4 straps to ports on
  met4. Wiring 320 fF, 52 fF on each tank node (the schematic's stand-in was 20 fF).
- tank (190,457 µm², the clean-clone CI run of 6f313da): the fine bits' MIM units in columns mirrored about the axis above the fine
  bank (one n-well per bit, p and n varactors mirrored, the bridge resistors' parallel chains
  with their joints tied); the coarse bits as 31 identical slices, each a unit cell of 12 MIM
  units a side with its own switch, pull-downs, poly and PMOS pulls below its two columns, a
  bit's slices side by side so that its switch-node wiring grows with its weight (22.8 fF a
  cell on every bit within 0.05 fF); the fixed MIMs (17.31 µm, centring the span for the crossed dies: Trim) and
  the two varactor branches (188 fingers each) beside them; dummy MIMs round the arrays tied to
  vss, a p-tap guard ring. Blocks other than core and tank are not drawn.
- DRC: core clean in both decks; tank clean in KLayout's deck, and in Magic's full rules but
  for licon.16 on every varactor gate, which the kit's rule gives any cap_var_lvt (a 'tool:' row;
  tests/test_layout_drc.py stands in). Neither deck has the implant rules psd.5a/b and nsd.5a/b
  (psdm and nsdm 0.125 µm round diff and tap): tests/test_layout_drc.py reads them on both drawn
  cells, clean. LVS matches both cells. Planted layout fault:
  tests/faults/core_m1_drain_open.patch (M1's diode link left out) fails the core's LVS.
- One row on each block alone: core_gneg (core_g bench: 15.6 / 17.1 / 13.4 mS at tt / ss_cold /
  ff_hot, at least 4.5) and tank_span (tank_c bench: C(1023)/C(0) 1.604 / 1.754 / 1.495, at least
  1.128) (the clean-clone CI run of 6f313da).
- What moved (docs/failures.md, items 69–78): the wiring moved the centre 5.5 % down (fixed MIM
  re-centred); the routed switch nodes broke the binary weights (the slices); the coarse unit cell
  went from 10 to 12 units; the stand-in's frozen 27 °C offset is −356.0 ppm (was −369.8). On the
  drawn tank the trim bench's carries hold at tt and ss_cold and miss at ff_hot (pending), and the
  array bench's AC unit_lsb no longer reads the oscillator's (R6 rows pending). The fixed MIMs
  were later re-sized for the crossed corners (Trim).

## Set-up

```
make typ     # the startup bench at tt: output frequency, VDD33 current, settle time
make layout  # draw core and tank, DRC and LVS in Magic, KLayout and netgen, extract them
make test    # pytest, the drawn cells, then every sign-off configuration in signoff/
```

Other targets: `make corners` (every bench at tt, ss_cold, ff_hot, and the block benches),
`make mismatch` (the vctrl bench, 20 fixed-seed samples, then three fixed-seed tt dies trimmed by the stand-in and read at six temperatures), `make drift` (the native drift apportioned at each corner and the tables of README, Native drift, apportioned), `make gmid` (gm/ID tables into
build/gmid), `make opstart` (rewrites the frequency benches' operating-point start values after a
cell changes), `make trim-standin` (rewrites trim/codes.spice from transistor runs), `make pex`
(the drawn cells' GDS and the extracted netlists that every bench simulates, which the simulating
targets make first). Each target stops with a message naming PDK_ROOT, ngspice or signoff when one
is missing. The layout needs Magic, netgen and KLayout (through signoff) and the gdstk module
(`.ci/run` installs what is missing); the PNGs in docs/ come from `$PYTHON_EXE layout/plot.py`,
a Python with the klayout module.

The project needs **signoff**, its sign-off tool (on PATH; `signoff help`). `make test` ends with its
verdict line; **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which CI prints; it is not a sign-off. The limits are the
specification's, in the locked signoff/texlo.limits.toml; the project's own rows (the design review's
guards) are in signoff/texlo.toml. The drawn cells have a configuration each, signoff/core.toml and
signoff/tank.toml (kind analog: Magic and KLayout DRC, netgen LVS, capacitance extraction, a planted
layout fault, and one row on the block alone); `make test` and CI run every configuration in
signoff/. Block benches for design work (bias, lco, clock, drift, drift_parts, branch_q) are in
benches/blocks.toml, run by `signoff sim benches/blocks.toml BENCH --corner C`; no row rests on
them, and they simulate the schematics (the drift and branch benches take the varactor branch
alone, which the drawn tank has no cell for). layout/extract.toml only extracts the drawn cells for
`make pex`.

## How a frequency is measured

Every frequency bench (accuracy, supply, trim, the drift block bench and the stand-in trim's
readings) runs the same way: the operating point is solved directly, starting Newton from
benches/opstart.inc (the macro's own operating point at tt, written by benches/opstart.py; without
it the iterations run away and the kit's varactor model overflows, an error that voids a run); a
1 ns current kick starts the tank; the transient runs 163 ns (180 ns on the trim bench and the
stand-in's readings, whose codes reach down to 649 MHz) at the maxstep of benches/tstep.inc, 7 ps,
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
docs/failures.md, item 60). The lco block bench (benches/blocks.toml) measures inside ngspice at
3.5 ps with 32-period windows and no correction (about −26 ppm); no row rests on it.

## Native drift, apportioned

Review D2. Runs (`make drift` on this circuit: schematic netlists, die codes, vctrl, vg and va
held at the vctrl block's 27 °C values): `signoff sim benches/blocks.toml drift_parts --corner C
--at temp=-40,0,27,85,105` at tt, ss_cold and ff_hot (benches/drift_parts.sp, one deck a
temperature; 307–334 CPU-seconds a corner on the first circuit), then `python3 benches/freq.py
drift_table build/drift` over their folders. Each deck runs two oscillators in one transient, read as every
frequency bench reads the tank: (a) as built (lco with its bias, the squarer and the divider's
load) and (b) the same tank, coil and squarer with the core replaced by an ideal limiter of no
capacitance, i = Imax·tanh(v/V0): Imax is (a)'s operating-point supply current at that
temperature, V0 = Imax/G with G the core's own small-signal negative conductance, and a loop
holds (b)'s swing equal to (a)'s (mean |v| over 5 ns). So (a) − (b) is the pairs' share
(their capacitance swept across threshold, the common mode they set, their limiting), at
equal swing. The parts of (b) are each part's change of susceptance from 27 °C, by AC at the
operating point (small signal, same held biases), over w·dB/dw of (b)'s passive tank; the
kit's MIM and the varactor's C carry no temperature term, so the array is the tank cell less the
two varactor branches, and the branch's share is its loss (gate resistor and the varactor's
series R). The rest of (b) is what the AC parts leave: the swing's change, the harmonic work
(Groszkowski) as the tank's Q changes, the parts' large-signal behaviour. A transient check of
the largest part at tt on the first circuit (the coil's resistance held at its 27 °C value by its
instance temperature, in (b), scratch copies of the decks at −40 and 105 °C) moved (b) by +2288 /
−3135 ppm against the AC share's +1926 / −2855 (chord −37.4 against −33.0 ppm/K): the coil's loss
also changes the harmonic work, which the table counts in the rest.

Parts (ppm from each variant's own 27 °C frequency; a part's figure is the shift its change from
27 °C gives (b)); chord over −40…105 °C, bow at 27 °C about the chord, curvature k of a quadratic
fit over the five points. The rows add up: (a) = pairs + (b), (b) = coil + array + squarer +
branch + rest.

| corner | part | -40 C | 0 C | 27 C | 85 C | 105 C | chord (ppm/K) | bow (ppm) | k (ppm/K²) |
|---|---|---|---|---|---|---|---|---|---|
| tt | as built (a) | +5121 | +1993 | +0 | -3838 | -5099 | -70.5 | -398 | +0.075 |
| tt | pairs: (a) - (b) | +3076 | +1090 | +0 | -1621 | -2045 | -35.3 | -710 | +0.135 |
| tt | limiter core (b) | +2045 | +903 | +0 | -2217 | -3055 | -35.2 | +312 | -0.060 |
| tt |   coil loss | +1996 | +866 | +0 | -2138 | -2962 | -34.2 | +295 | -0.056 |
| tt |   array | +52 | +19 | +0 | -30 | -37 | -0.6 | -11 | +0.002 |
| tt |   squarer | +8 | +5 | +0 | -13 | -18 | -0.2 | +4 | -0.001 |
| tt |   varactor branch loss | -95 | -43 | +0 | +114 | +160 | +1.8 | -23 | +0.004 |
| tt |   rest of (b): swing, harmonics, large signal | +84 | +56 | +0 | -150 | -198 | -1.9 | +47 | -0.010 |
| ss_cold | as built (a) | +5874 | +2340 | +0 | -4960 | -6702 | -86.7 | -63 | +0.013 |
| ss_cold | pairs: (a) - (b) | +2356 | +923 | +0 | -1809 | -2399 | -32.8 | -159 | +0.030 |
| ss_cold | limiter core (b) | +3518 | +1416 | +0 | -3151 | -4303 | -53.9 | +96 | -0.017 |
| ss_cold |   coil loss | +3271 | +1425 | +0 | -3536 | -4905 | -56.4 | +507 | -0.097 |
| ss_cold |   array | +68 | +26 | +0 | -43 | -52 | -0.8 | -13 | +0.002 |
| ss_cold |   squarer | -36 | -9 | +0 | +3 | +1 | +0.3 | +19 | -0.004 |
| ss_cold |   varactor branch loss | -35 | -16 | +0 | +44 | +62 | +0.7 | -10 | +0.002 |
| ss_cold |   rest of (b): swing, harmonics, large signal | +249 | -9 | +0 | +381 | +590 | +2.4 | -407 | +0.079 |
| ff_hot | as built (a) | +3880 | +1449 | +0 | -2671 | -3487 | -50.8 | -476 | +0.092 |
| ff_hot | pairs: (a) - (b) | +2990 | +985 | +0 | -1324 | -1587 | -31.6 | -875 | +0.170 |
| ff_hot | limiter core (b) | +890 | +464 | +0 | -1347 | -1900 | -19.2 | +399 | -0.078 |
| ff_hot |   coil loss | +1062 | +460 | +0 | -1128 | -1561 | -18.1 | +150 | -0.029 |
| ff_hot |   array | +23 | +4 | +0 | -6 | -7 | -0.2 | -9 | +0.002 |
| ff_hot |   squarer | +19 | +6 | +0 | -8 | -10 | -0.2 | -6 | +0.001 |
| ff_hot |   varactor branch loss | -43 | -20 | +0 | +57 | +82 | +0.9 | -15 | +0.003 |
| ff_hot |   rest of (b): swing, harmonics, large signal | -171 | +15 | +0 | -263 | -405 | -1.6 | +279 | -0.055 |

- The first circuit (PMOS pair 2 × 160 µm, cascoded tail; the same runs on it): as built −146.4 /
  −151.7 / −111.7 ppm/K at tt / ss_cold / ff_hot, bow −816 / +359 / −1412 ppm (k +0.149 / −0.075 /
  +0.271); the pairs −112.7 / −91.6 / −95.7 ppm/K (77 / 60 / 86 % of the chord) and more than the
  whole bow (−984 / +521 / −1729 ppm, k +0.18 / −0.11 / +0.33); the limiter core (b) −33.7 / −60.0
  / −16.0 ppm/K. That is why the PMOS pair was cut to 2 × 48 µm (docs/failures.md, item 62).
- Now the pairs carry −35 / −33 / −32 ppm/K, about half of the chord, and the bow −710 / −159 /
  −875 ppm (k +0.135 / +0.030 / +0.170): what curvature is left is still mostly theirs, and it
  differs by corner, so no fixed term cancels it at every corner (items 64 and 67).
- The coil's loss is nearly all of (b): −34 / −56 / −18 ppm/K, as the res corner moves its R
  (the share goes as R², so as 1/Q²). The array (−0.2…−0.8), the squarer (−0.2…+0.3) and the
  varactor branch's loss (+0.7…+1.8 ppm/K) are small.
- At ss_cold the rest of (b) bows −407 ppm (k +0.08): the swing falls 2.3 % from 27 to −40 °C and
  6.8 % to 105 °C with vctrl held, and the limiter needs 1.11 × the tail current at −40 °C; not
  apportioned further.

Each point (drift_parts: held biases; f (a), f (b) and swings from its transient; limiter / tail:
the current the limiter needs for (a)'s swing over (a)'s operating-point tail current; branch Q,
held: one branch by AC at the held bias and (b)'s frequency; branch loss: its share of the
passive tank's conductance). With the compensation acting: the accuracy bench at the die's codes
and 3.3 V (`signoff sim signoff/texlo.toml accuracy --corner C --at temp=-40,0,27,85,105 --at
vdd=3.3`: frequency error, swing, vg − vctrl over the windows) and the branch's Q at that
vg − vctrl and temperature, by AC at 800 MHz (`signoff sim benches/blocks.toml branch_q --corner
C --at temp=-40,0,27,85,105`, benches/branch_q.sp; Q read from its 10 mV grid):

| corner | T (°C) | f (a) (MHz) | f (b) (MHz) | swing (a) (V) | swing (b) (V) | limiter / tail | branch Q, held | branch loss (% of tank) | accuracy (ppm) | swing (V) | vg − vctrl (mV) | branch Q |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 803.567 | 816.929 | 0.825 | 0.826 | 1.153 | 11.59 | 17.4 | +737.7 | 0.822 | 306.4 | 12.22 |
| tt | 0 | 801.067 | 815.998 | 0.846 | 0.848 | 1.077 | 10.70 | 16.2 | +59.2 | 0.845 | 291.1 | 10.95 |
| tt | 27 | 799.473 | 815.262 | 0.844 | 0.846 | 1.027 | 10.19 | 15.5 | -271.9 | 0.846 | 280.2 | 10.25 |
| tt | 85 | 796.405 | 813.454 | 0.808 | 0.810 | 0.929 | 9.25 | 14.5 | -304.2 | 0.819 | 255.7 | 9.07 |
| tt | 105 | 795.397 | 812.772 | 0.790 | 0.792 | 0.901 | 8.97 | 14.2 | -138.2 | 0.804 | 247.0 | 8.76 |
| ss_cold | -40 | 804.120 | 817.147 | 0.548 | 0.546 | 1.106 | 9.04 | 13.0 | -423.0 | 0.540 | 314.1 | 9.36 |
| ss_cold | 0 | 801.294 | 815.436 | 0.563 | 0.562 | 1.033 | 8.68 | 11.6 | -423.1 | 0.562 | 295.7 | 8.73 |
| ss_cold | 27 | 799.423 | 814.282 | 0.561 | 0.559 | 0.986 | 8.46 | 10.9 | -438.5 | 0.564 | 282.7 | 8.43 |
| ss_cold | 85 | 795.458 | 811.717 | 0.535 | 0.533 | 0.905 | 8.04 | 9.7 | -441.5 | 0.549 | 253.9 | 8.26 |
| ss_cold | 105 | 794.065 | 810.778 | 0.523 | 0.521 | 0.885 | 7.91 | 9.3 | -483.0 | 0.541 | 243.7 | 8.27 |
| ff_hot | -40 | 802.639 | 822.431 | 1.175 | 1.187 | 1.014 | 17.07 | 18.4 | +852.7 | 1.168 | 302.2 | 18.15 |
| ff_hot | 0 | 800.695 | 822.081 | 1.207 | 1.220 | 0.957 | 15.69 | 17.2 | -9.0 | 1.201 | 287.3 | 16.19 |
| ff_hot | 27 | 799.537 | 821.699 | 1.213 | 1.226 | 0.924 | 14.89 | 16.5 | -328.3 | 1.209 | 276.7 | 15.04 |
| ff_hot | 85 | 797.401 | 820.593 | 1.193 | 1.205 | 0.858 | 13.45 | 15.5 | -349.8 | 1.195 | 252.8 | 12.94 |
| ff_hot | 105 | 796.748 | 820.138 | 1.178 | 1.190 | 0.837 | 13.02 | 15.2 | -167.4 | 1.182 | 244.1 | 12.31 |

With the compensation acting the branch's Q falls with temperature as vg − vctrl falls through
the varactor's transition (12.2 → 8.8 at tt, 9.4 → 8.3 at ss_cold, 18.2 → 12.3 at ff_hot), and
the swing holds within −5.0…0 % of its 27 °C value (the accuracy bench's swing; ±2.5 % about
its mean at every corner). The branch is 9–18 % of the tank's loss: the start-up margin it costs
was not won back in this round (review D2).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: ldo, bias, vctrl, core, tank, coil, squarer, div32; levels lco and texlo |
| benches/ | plain ngspice decks (startup, accuracy, trim, supply, vctrl, varactor, array, ldo; core_g and tank_c for the drawn cells' own rows; and, in blocks.toml, the block benches bias, bias_start, lco, clock, drift, drift_parts, branch_q), the fixtures macro800.inc (ldo + oscillator) and osc800.inc (bias, vctrl, lco, squarer), the code drivers codes.inc, the operating-point start values opstart.inc and opstart_ldo.inc with their generator opstart.py, and the post scripts freq.py and startup.py |
| layout/ | draw_core.py (gdstk: the cells core and tank), merge_parallel.py (parallel fingers of an extraction as one instance), extract.toml (the extraction-only configuration of `make pex`), plot.py (docs/layout_*.png) |
| gmid/ | sweep.py: gm/ID tables of nfet_01v8, pfet_01v8, their lvt flavours and g5v0d10v5 |
| trim/ | codes.spice (the dies' codes) and standin.py, its generator until the model's `make trim` exists |
| signoff/ | texlo.limits.toml (locked copy), texlo.toml (the locked corners), crossed.toml (the trim and accuracy rows at the crossed corners), parts/macro.toml (the cells and benches that both include), core.toml, tank.toml, pending |
| tests/ | pytest of the scripts (freq, gmid, standin, opstart, startup) and of the drawn cells' DRC where signoff's decks cannot serve (test_layout_drc.py: the tank's Magic rules, both cells' implant enclosure); faults/ holds planted bugs |
| docs/ | review.md (review findings and their guards), failures.md (design failures), layout_core.png and layout_tank.png |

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
neighbouring codes at 27 °C is kept. Each reading is a tester's count (review D6): CLK25 edges in
4096 periods of a 1 MHz reference, whole edges, so a reading moves in steps of 7.8125 kHz of tank
frequency (9.77 ppm); trim/codes.spice lists count and frequency. The 27 °C target is 800 MHz
offset by one frozen figure for every die, T27_OFFSET_PPM = −356.0 ppm: the middle of the typical
die's residual when trimmed to 800 MHz (−54.5…+766.6 ppm at 2.7 and 3.6 V over −40…105 °C,
accuracy bench, `signoff sim` run on the drawn core and tank of be71e7d with codes 272/17), as the
architecture's model offsets the target (review R10). The stand-in trims five dies, one a corner:
tt, ss_cold and ff_hot (dies 0–2) and the crossed corners of signoff/crossed.toml (dies 3 and 4,
below). Codes (fcode/scode): 436/16, 339/20, 565/17, 774/29, 150/28. The stand-in has no model:
it reads the slope from 27 and 85 °C and sets no second-order term (review D1).

**Trim range at the crossed corners.** At the locked corners the transistors' and the passives'
shifts offset each other (ss with res and cap high, ff with res and cap low); the specification's
ranges also allow them crossed, where they add. signoff/crossed.toml runs the locked trim rows at
ss_cold_rclow (ss transistors, −40 °C, 2.7 V, res and cap low) and ff_hot_rchigh (ff, 105 °C,
3.6 V, res and cap high), each a die trimmed from its own readings. The fixed MIM sets the span's
centre for those two dies (spice/tank.spice): 17.31 µm plates, so that code 0 reaches 824 MHz at
ff_hot_rchigh and code 1023 776 MHz at ss_cold_rclow with about equal margins. Trim bench
(`signoff sim`, one corner a run, this tree; in brackets the tree of be71e7d, fixed plates 19.14 µm):

| corner | fmax (MHz) | fmin (MHz) | steps (ppm) | greatest step |
|---|---|---|---|---|
| tt | 889.21 (852.7) | 710.61 (690.7) | 48.1–239.9 | 511→512 |
| ss_cold | 886.79 (845.9) | 679.52 (660.1) | 78.4–278.6 | 0→1 |
| ff_hot | 894.01 (860.5) | 741.87 (722.2) | 97.4–432.8 (414 at 31→32) | 31→32; 511→512 362.6 |
| ss_cold_rclow | 932.89 (stand-in reading 893.9 at 27 °C, slope code 16: the bench's operating point did not converge at −40 °C then; docs/failures.md, item 81) | 768.63 (746.5 at 27 °C) | −175.0…188.7 | 0→1; carries 31→32 … 255→256 negative |
| ff_hot_rchigh | 837.96 (801.23) | 648.90 (630.99) | 137.8–374.5 (130.7–352.8) | 31→32 |

fmax and fmin hold at all five. The carries do not: a carry step is (unit_lsb − 31) fine LSBs,
and the coarse unit reads 31.68 / 31.66 / 33.06 / 30.82 / 32.19 fine LSBs at the five corners, so
ff_hot (31→32) and ff_hot_rchigh (31→32) step over 300 ppm and ss_cold_rclow steps backwards at
four carries (docs/failures.md, items 75, 79, 80), pending. A smaller fixed MIM raises every step
in ppm by the tank's lower capacitance at its code (about 8 % at code 0).

**Accuracy at the crossed corners.** signoff/crossed.toml also holds the locked accuracy row at
the two crossed dies, at their committed codes (the clean-clone CI run of d5c4d90; `signoff sim`
runs gave the same figures):

| corner | die codes | accuracy (ppm, −40…105 °C, 2.7 and 3.6 V) | at −40 °C | status |
|---|---|---|---|---|
| ss_cold_rclow | 774/29 | −587.3…+1188.3 | +1186.3 / +1188.3 | missed (pending) |
| ff_hot_rchigh | 150/28 | −417.2…+909.1 | +908.8 / +909.1 | met |

The residual's bow differs by die: a quadratic fit over the six temperatures gives k = +0.087 /
−0.040 / +0.141 / +0.202 / +0.155 ppm/K² at tt / ss_cold / ff_hot / ss_cold_rclow / ff_hot_rchigh,
and from each die's own 27 °C point the five residuals span 1818 ppm (−224 at ss_cold … +1594 at
ss_cold_rclow, both at −40 °C). The row's ±1000 less the ±120 of where a fine code lands in its
step leaves 1760, and the frozen target offset centres tt's residual, about 265 ppm above the
middle of the five. Two causes were measured: the frequency's sensitivity to the tail current
differs by die and in sign (largest where res low raises both ib_core and the coil's Q: swing
1.20 V at ss_cold_rclow against 0.51 at ss_cold), and the compensation's own curvature grows with
the slope a die needs. Three attempts (a lower tail TC with a higher varactor bias and a wider
slope span; the TC between the two crossed dies' best; the offset centred on the five dies) moved
the miss between the dies and did not close the row (docs/failures.md, items 82–86).

`make mismatch` also trims three tt dies with the kit's mismatch drawn from fixed seeds 1, 2, 3
(`python3 trim/standin.py --seeds 1,2,3`: each trimmed from its own readings, as above) and reads
each at the accuracy row's six temperatures at 3.3 V; build/trim/mismatch/dies.txt lists them, and
a die outside ±1000 ppm is listed as such (Results).

## Run times

CPU-minutes of each bench in the clean-clone CI run of f559986 (`HOME=$(mktemp -d) CI=true bash
.ci/run` in a fresh clone with the shared folder beside it, nothing else running, 8 cores: `make
test` 2928 s; user time of the whole run 12353.0 s = 205.9 CPU-minutes, `/usr/bin/time` around
`.ci/run`). A bench's figure is the sum of its runs' times from their folders (run.sp to run.log,
one ngspice thread a run; they add up to 205.2). Beside it, the clean-clone run of d5c4d90 (the
same circuit, same method and machine).

| bench | runs | f559986: minutes a run (mean) | f559986: CPU-minutes | d5c4d90: CPU-minutes | budget |
|---|---|---|---|---|---|
| accuracy | 36 (3 corners × 12 points) | 0.77 | 27.8 | 27.5 | ≤ 1.5 a point |
| supply | 6 (3 corners × 2 temperatures, 4 points each) | 2.72 | 16.3 | 19.3 | ≤ 1.5 a point |
| trim | 3 (14 codes each) | 10.96 | 32.9 | 37.5 | ≤ 10 a corner |
| trim, crossed corners (signoff/crossed.toml) | 2 | 10.58 | 21.2 | 21.6 | ≤ 10 a corner |
| accuracy, crossed corners (signoff/crossed.toml) | 24 (2 corners × 12 points) | 0.73 | 17.5 | 19.3 | ≤ 1.5 a point |
| startup | 3 runs of 3.2 µs at 5 ps, each with its steady-state reading (6 folders) | 23.8 a run | 71.4 | 89.8 | ≤ 20 a run |
| vctrl | 23 (20 mismatch samples at tt, 3 corners) | 0.78 | 18.0 | 20.3 | |
| array, ldo, core_g, tank_c | 12 | under 0.1 | 0.1 | 0.1 | |
| planted faults (R1 on ldo, R6 on array) | 4 | under 0.1 | 0.1 | 0.1 | |
| whole run | | 48.8 minutes (`.ci/run`), `make test` 2928 s | 205.9 | 236.2 | ≤ 150 CPU-minutes, ≤ 30 minutes on 8 cores |

The run is 55.9 CPU-minutes over the budget's 150 and about 19 minutes over its 30 on 8 cores
(pending: run-time-budget). The extracted core and tank made every oscillator run slower than on
the schematic, the crossed corners' trim bench adds 21.2 and their accuracy row 17.5. The same
circuit's runs vary from run to run on this machine: the three startup runs took 71.4 here, 89.8
in the run of d5c4d90 and 74.6 in that of 6f313da; that spread was not looked into. On a 2-core
machine the run would take about 103 minutes of simulation; signoff runs the configurations one
after another, and the three startup runs (about 24 minutes each) set texlo's end. The frequency
benches keep the method of the run-cost
issue (docs/failures.md, items 58–60): every figure corrected for the trapezoidal rule's error at
7 ps, two 16-period windows from 120 ns; the trim bench an operating point a code, the startup run
5 ps. The varactor bench is not run by `signoff run` (no row uses it); `make corners` runs it.
