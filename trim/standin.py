#!/usr/bin/env python3
"""Stand-in trim: writes trim/codes.spice from transistor runs until the model's `make trim` exists.

For each die (the corner whose `die` parameter selects it: tt -> 0, ss_cold -> 1, ff_hot -> 2,
and the crossed corners of signoff/crossed.toml: ss_cold_rclow -> 3, ff_hot_rchigh -> 4)
it does what a production tester can do with frequency readings alone, in three rounds of
readings that run in parallel (one ngspice thread each):

1. At 27 C and VDD33 = 3.3 V, slope code mid-span (16): readings at frequency codes 0 and 1023.
   The tank capacitance is linear in the code, so 1/f^2 interpolates the code c1 for the target.
2. At code c1, slope codes 8 and 24, at both 27 C and 85 C. The slope code whose 85 C frequency
   equals its 27 C frequency (a flat 27..85 C chord) is interpolated. v_ctrl should pivot at
   27 C, but its pivot moves with the MOS corner and with mismatch (review R8), so the 27 C
   readings at two slope codes also tell how far the chosen slope code moves f(27 C); the
   frequency code is corrected for it (c2).
3. At 27 C with the chosen slope code: code c2, then its neighbour toward the target; the nearer of
   the two to the target is kept (review R9: final nearest-of-two). Where both lie on one side, the
   nearer is kept and the readings are listed.

Every reading is taken as a tester takes it (review D6): the count of CLK25 edges (the tank over
32) in 4096 periods of a 1 MHz tester reference, as the search logic counts in its final
comparison (architecture, Trim, model and logic), so a reading moves in steps of one count,
32/4.096 ms = 7.8125 kHz of tank frequency (9.77 ppm). The count is the whole number of edges
(floor); the stand-in works on count x 7.8125 kHz and the header lists count and frequency.

It uses no parameter of the die beyond those readings, and one frozen figure for every die: the
27 C target is offset by T27_OFFSET_PPM to centre the residual over temperature (the offset that
centres the typical die's residual). The model (architecture: Trim, model and logic) will
replace this: it offsets the 27 C target from its equations and sets the slope code from a
frozen parameter set, which this stand-in does not (it reads the slope from 27 and 85 C).

Each reading is one ngspice run of benches/macro800.inc at the corner's process, res and cap,
with the kit header built here; the frequency comes from benches/freq.py. Runs of one die are
sequential; the dies run in parallel (one ngspice thread each).

    python3 trim/standin.py [--dies 0,1,2,3,4] [--out trim/codes.spice] [--work build/trim]
"""
import argparse
import concurrent.futures as cf
import datetime
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from freq import MeasureError, measure  # noqa: E402

F_TARGET = 800e6
# The 27 C target, offset to centre the residual over -40..105 C (architecture, Trim, model and
# logic: the model offsets the 27 C target; review R10). One frozen figure for every die: the
# middle of the typical (tt) die's residual when trimmed to 800 MHz, -54.5..+766.6 ppm over the
# row's six temperatures at 2.7 and 3.6 V (accuracy bench, signoff sim run on the drawn core and
# tank of the issue "The drawn core", codes 272/17 from this script with the offset at 0; README,
# Trim). On the schematic it was -369.8 (-198.8..+938.4 at 3.6 V, codes 336/16).
T27_OFFSET_PPM = -356.0
F_TRIM = F_TARGET * (1 + T27_OFFSET_PPM * 1e-6)
SCODE_MID = 16
SCODE_PROBES = (8, 24)
T_SEARCH = 27.0
T_SLOPE = 85.0
# A reading's two 16-period windows must agree within the architecture's 20 ppm, as a bench's
# figure must (review C9: the first stand-in accepted 500 ppm while the macro still drifted).
READ_AGREE_PPM = 20.0
V_TESTER = 3.3
# the tester's count window: 4096 periods of its 1 MHz reference; CLK25 is the tank over 32
T_COUNT = 4096 / 1e6
DIVIDE = 32


def tester_count(f_tank):
    """CLK25 edges counted in the tester's window: whole edges only."""
    return math.floor(f_tank / DIVIDE * T_COUNT)


def count_freq(count):
    """The tank frequency that a count stands for."""
    return count * DIVIDE / T_COUNT


# The dies: one a corner, the locked corners' (tt, ss_cold, ff_hot: dies 0..2) and the crossed
# corners' of signoff/crossed.toml (transistors against passives: dies 3 and 4).
CORNER_FILES = ("signoff/texlo.limits.toml", "signoff/crossed.toml")


def corners():
    out = {}
    for name in CORNER_FILES:
        with open(os.path.join(ROOT, name), "rb") as f:
            cfg = tomllib.load(f)
        for c in cfg["corner"]:
            k = int(c["params"]["die"])
            if k in out and out[k]["name"] != c["name"]:
                raise SystemExit(f"standin: die {k} is both {out[k]['name']} and {c['name']} ({name})")
            out.setdefault(k, c)
    return out


def kit_header(corner, pdk_root, seed=None):
    """The kit's models at the corner's process, res and cap; with a seed, the kit's mismatch
    switched on and drawn from that seed (as signoff draws a mismatch sample)."""
    base = os.path.join(pdk_root, "sky130A/libs.tech/combined")
    proc = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap", ""), "nom")
    rc = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    for f in (f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", f"corners/{proc}.spice",
              f"corners/{proc}/specialized_cells.spice", f"rescap/res_{rc[0]}__cap_{rc[1]}.spice",
              f"rescap/res_{rc[0]}__cap_{rc[1]}__lin.spice"):
        path = os.path.join(base, f)
        if not os.path.exists(path):
            raise SystemExit(f"standin: kit file {path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def cell_netlists(cells_file=None):
    """The leaf cells as the sign-off run simulates them, and the `.include` paths of the decks
    that they replace. From `cells_file` when given (a run folder's cells.spice: the netlist that
    signoff simulated in that run); otherwise each [[cell]] of signoff/parts/macro.toml: for a cell
    that has a layout, the netlist that signoff simulates for it (its `extracted` key:
    build/pex/NAME.spice, which `make layout` writes), else Magic's build/extracted/NAME.spice;
    its schematic for a cell that has none. A drawn cell with no extracted netlist stops the run:
    the schematic never stands in for it."""
    with open(os.path.join(ROOT, "signoff/parts/macro.toml"), "rb") as f:
        cfg = tomllib.load(f)
    skip = tuple(f"$ROOT/{c['schematic']}" for c in cfg["cell"])
    if cells_file is not None:
        if not os.path.exists(cells_file):
            raise SystemExit(f"standin: {cells_file} is missing: no cells to simulate")
        return open(cells_file).read(), skip
    parts = []
    for c in cfg["cell"]:
        if c.get("layout"):
            path = os.path.join(ROOT, c.get("extracted")
                                or os.path.join("build/extracted", c["name"] + ".spice"))
            if not os.path.exists(path):
                raise SystemExit(f"standin: {path} is missing: the cell {c['name']} is drawn; "
                                 "run `make layout` (it extracts the drawn cells) first")
        else:
            path = os.path.join(ROOT, c["schematic"])
        parts.append(f"* {c['name']}: {os.path.relpath(path, ROOT)}\n" + open(path).read())
    return "\n".join(parts), skip


def inline(path, skip=()):
    """A fixture's text with its `.include $ROOT/...` lines replaced by the files they name, as
    signoff flattens a deck (ngspice itself does not read $ROOT); includes whose path holds one
    of the words in `skip` are left out."""
    out = []
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if len(parts) == 2 and parts[0].lower() == ".include" and parts[1].startswith("$ROOT/"):
                if any(w in parts[1] for w in skip):
                    continue
                out.append(inline(os.path.join(ROOT, parts[1][len("$ROOT/"):]), skip))
            else:
                out.append(ln.replace("$ROOT", ROOT).rstrip("\n"))
    return "\n".join(out)


def spiceinit(pdk_root):
    """The kit's own ngspice start-up settings (its spinit: HSPICE-compatible parsing, which
    changes the macro's frequency by thousands of ppm against ngspice's defaults), and one thread
    a run (the dies run side by side), as the benches run."""
    path = os.path.join(pdk_root, "sky130A/libs.tech/ngspice/spinit")
    if not os.path.exists(path):
        raise SystemExit(f"standin: the kit's ngspice start-up file {path} is missing")
    lines = [ln.strip() for ln in open(path) if ln.strip() and not ln.lstrip().startswith("*")]
    return "\n".join(["set num_threads=1"] + lines) + "\n"


def deck(corner, header, temp, vdd, fcode=None, scode=None, cells_file=None):
    """The accuracy bench's circuit (benches/macro800.inc and the code drivers) at one point, with
    the codes given, or with the die's trimmed codes (trim/codes.spice) when fcode is None; the
    leaf cells as cell_netlists() gives them (extracted where drawn)."""
    cells, skip = cell_netlists(cells_file)
    fixture = cells + "\n" + inline(os.path.join(ROOT, "benches/macro800.inc"), skip)
    codes = inline(os.path.join(ROOT, "benches/codes.inc"))
    p = corner["params"]
    if fcode is None:
        what, pcodes = "the die's trimmed codes", inline(os.path.join(ROOT, "trim/codes.spice"))
    else:
        what, pcodes = f"fcode {fcode}, scode {scode}", f".param fcode={fcode} scode={scode}"
    return "\n".join([
        f"* stand-in trim reading: die {p['die']} ({corner['name']}), {temp} C, {vdd} V, {what}",
        header, f".temp {temp}",
        f".param vdd={vdd} vref={p['vref']} vdd18={p['vdd18']} die={p['die']}",
        pcodes,
        fixture, codes,
        ".control", "option method=trap", "set wr_singlescale", 'echo "$&tstep" > tstep.txt',
        # 180 ns, as the trim bench: a reading at code 1023 needs 51 ns at 649 MHz (die 4)
        "save tankp tankn", "tran $&tstep 180n 120n $&tstep",
        "wrdata tank_acc.txt v(tankp)-v(tankn) v(tankp)+v(tankn)",
        ".endc", ".end", ""])


def run_deck(run, text):
    """One ngspice run of a deck in the folder `run` (the kit's start-up settings beside it);
    stops with an error when ngspice fails or prints one."""
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(spiceinit(os.environ["PDK_ROOT"]))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "run.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or "rror" in r.stdout + r.stderr:
        raise SystemExit(f"standin: ngspice failed in {run} (see run.log)")


def steady_frequency(corner_name, temp, vdd, run, cells_file):
    """The tank frequency (Hz) of the die of corner `corner_name` at its trimmed codes, read as
    the accuracy bench reads it (the same circuit, operating point, kick, windows and step
    correction), in the folder `run`, on the cells of `cells_file` (the startup run's own
    cells.spice). For the startup bench's post script: the steady state that the start-up must
    reach."""
    pdk = os.environ.get("PDK_ROOT") or sys.exit("standin: PDK_ROOT is not set")
    byname = {c["name"]: c for c in corners().values()}
    if corner_name not in byname:
        raise SystemExit(f"standin: no corner {corner_name} in {' or '.join(CORNER_FILES)}")
    c = byname[corner_name]
    run_deck(run, deck(c, kit_header(c, pdk), temp, vdd, cells_file=cells_file))
    try:
        return measure(os.path.join(run, "tank_acc.txt"), agree_ppm=READ_AGREE_PPM)["f"]
    except MeasureError as e:
        raise SystemExit(f"standin: {e}")


class Die:
    """One die: its corner, its kit header (with a mismatch seed for a sampled die) and a folder
    of readings under `work`, named `name`."""
    def __init__(self, corner, header, work, name=None):
        self.c, self.header = corner, header
        self.work = os.path.join(work, name or f"die{corner['params']['die']}")
        os.makedirs(self.work, exist_ok=True)
        self.log = []
        self.n = 0

    def bench(self, temp, vdd, fcode, scode):
        """The accuracy bench's figure (Hz, not quantized) at one point and codes."""
        run = os.path.join(self.work, f"t{temp:g}_v{vdd:g}_c{fcode}_s{scode}")
        text = deck(self.c, self.header, temp, vdd, fcode, scode)
        old = os.path.join(run, "run.sp")
        # A reading of an earlier call is reused only when its deck is this one, cells included
        # (a reading left by an earlier circuit once came back as if new).
        if not (os.path.exists(os.path.join(run, "done")) and os.path.exists(old)
                and open(old).read() == text):
            if os.path.exists(os.path.join(run, "done")):
                os.remove(os.path.join(run, "done"))
            run_deck(run, text)
            open(os.path.join(run, "done"), "w").close()
        try:
            return measure(os.path.join(run, "tank_acc.txt"), agree_ppm=READ_AGREE_PPM)["f"]
        except MeasureError as e:
            raise SystemExit(f"standin: {e}")

    def read(self, temp, fcode, scode):
        """A tester's reading at VDD33 = 3.3 V: the count, as the frequency it stands for."""
        self.n += 1
        n = tester_count(self.bench(temp, V_TESTER, fcode, scode))
        fr = count_freq(n)
        self.log.append((temp, fcode, scode, n, fr))
        return fr


def interp_code(f0, f1023, target=F_TRIM):
    """Code for the target from readings at 0 and 1023, tank C (1/f^2) linear in the code."""
    if not f1023 <= target <= f0:
        raise SystemExit(f"standin: 800 MHz lies outside the array: f(0) {f0/1e6:.3f}, "
                         f"f(1023) {f1023/1e6:.3f} MHz")
    c0, c1, ct = 1 / f0 ** 2, 1 / f1023 ** 2, 1 / target ** 2
    return 1023 * (ct - c0) / (c1 - c0)


def code_step_ppm(f0, f1023, code):
    """Frequency change of one code at `code`, in ppm (negative: f falls with the code)."""
    c0, c1 = 1 / f0 ** 2, 1 / f1023 ** 2
    cap = c0 + (c1 - c0) * code / 1023
    return -0.5 * (c1 - c0) / 1023 / cap * 1e6


def line(points):
    """Slope and intercept of the line through two (x, y) points."""
    (x1, y1), (x2, y2) = points
    k = (y2 - y1) / (x2 - x1)
    return k, y1 - k * x1


def pick_scode(probes27, probes85):
    """Slope code whose 85 C frequency equals its 27 C one, from readings [(scode, f), (scode, f)]
    at each temperature, at one frequency code; clamped to 0..31."""
    k27, b27 = line(probes27)
    k85, b85 = line(probes85)
    if k85 == k27:
        raise SystemExit("standin: the slope code does not move the 85 C frequency against 27 C")
    s = (b27 - b85) / (k85 - k27)
    return min(31, max(0, int(round(s))))


def rounds(dies, pool, last=3):
    """The rounds of readings over all dies, up to `last`; returns {die: (fcode, scode)}.
    With last=1 the codes are round 1's: the interpolated frequency code at slope code 16."""
    def batch(jobs):
        futs = {key: pool.submit(dies[key[0]].read, *args) for key, args in jobs.items()}
        return {key: f.result() for key, f in futs.items()}

    r1 = batch({(k, c): (T_SEARCH, c, SCODE_MID) for k in dies for c in (0, 1023)})
    c1 = {k: min(1023, max(0, int(round(interp_code(r1[k, 0], r1[k, 1023]))))) for k in dies}
    if last == 1:
        return {k: (c1[k], SCODE_MID) for k in dies}
    if last == 2:
        # one more 27 C reading at c1; interpolate again between c1 and the end that brackets
        # 800 MHz with it (the array is not exactly linear in 1/f^2)
        rc = batch({(k,): (T_SEARCH, c1[k], SCODE_MID) for k in dies})
        out = {}
        for k in dies:
            fc = rc[k,]
            lo, flo = (c1[k], fc) if fc >= F_TRIM else (0, r1[k, 0])
            hi, fhi = (1023, r1[k, 1023]) if fc >= F_TRIM else (c1[k], fc)
            frac = interp_code(flo, fhi) / 1023
            out[k] = (min(1023, max(0, int(round(lo + (hi - lo) * frac)))), SCODE_MID)
        return out
    r2 = batch({(k, t, sc): (t, c1[k], sc) for k in dies for t in (T_SEARCH, T_SLOPE)
                for sc in SCODE_PROBES})
    scode, c2 = {}, {}
    for k in dies:
        p27 = [(sc, r2[k, T_SEARCH, sc]) for sc in SCODE_PROBES]
        p85 = [(sc, r2[k, T_SLOPE, sc]) for sc in SCODE_PROBES]
        scode[k] = pick_scode(p27, p85)
        k27, b27 = line(p27)
        f_at = k27 * scode[k] + b27  # f(27 C) at code c1 with the chosen slope code
        err_ppm = (f_at - F_TRIM) / F_TRIM * 1e6
        step = code_step_ppm(r1[k, 0], r1[k, 1023], c1[k])
        c2[k] = min(1023, max(0, c1[k] + int(round(-err_ppm / step))))
    # c2, then its neighbour toward the target (the frequency falls with the code): the nearer
    # of the two is kept (the first stand-in always read c2 + 1, and kept c2 109 ppm under the
    # target at tt where c2 - 1 lay nearer)
    r3 = batch({(k, c2[k]): (T_SEARCH, c2[k], scode[k]) for k in dies})
    nb = {k: min(1023, max(0, c2[k] + (1 if r3[k, c2[k]] > F_TRIM else -1))) for k in dies}
    nb = {k: (c if c != c2[k] else (c2[k] + 1 if c2[k] < 1023 else c2[k] - 1)) for k, c in nb.items()}
    r3.update(batch({(k, nb[k]): (T_SEARCH, nb[k], scode[k]) for k in dies}))
    out = {}
    for k in dies:
        got = {c: f for (kk, c), f in r3.items() if kk == k}
        best = min(got, key=lambda c: abs(got[c] - F_TRIM))
        out[k] = (best, scode[k])
    return out


def write_codes(path, results, logs, last=3):
    dies = sorted(results)
    fexpr = " : ".join(f"die == {k} ? {results[k][0]}" for k in dies[:-1]) + f" : {results[dies[-1]][0]}"
    sexpr = " : ".join(f"die == {k} ? {results[k][1]}" for k in dies[:-1]) + f" : {results[dies[-1]][1]}"
    lines = [
        "* generated by trim/standin.py (a stand-in from transistor runs; the model's `make trim` will replace it)",
        f"* written {datetime.date.today().isoformat()}; readings: temperature, fcode, scode, CLK25 edges "
        "in 4096 us (the tester's count), the tank MHz it stands for",
    ]
    lines.append(f"* target at 27 C: {F_TRIM / 1e6:.4f} MHz (800 MHz {T27_OFFSET_PPM:+.1f} ppm, T27_OFFSET_PPM: "
                 "the same for every die)")
    if last in (1, 2):
        lines.append(f"* rounds 1{'-2' if last == 2 else ''} only: the frequency code interpolated at 27 C "
                     "with slope code 16; no slope code was chosen (no 85 C reading)")
    for k in dies:
        lines.append(f"* die {k}: fcode {results[k][0]}, scode {results[k][1]}")
        for t, c, s, n, f in logs[k]:
            lines.append(f"*   {t:5.1f} C  fcode {c:4d}  scode {s:2d}  {n:6d}  {f / 1e6:.4f} MHz")
    lines += [f".param fcode = {{{fexpr}}}", f".param scode = {{{sexpr}}}", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description="stand-in trim codes from transistor runs")
    ap.add_argument("--dies", default="0,1,2,3,4")
    ap.add_argument("--out", default=os.path.join(ROOT, "trim/codes.spice"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build/trim"))
    ap.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    ap.add_argument("--rounds", type=int, choices=(1, 2, 3), default=3,
                    help="1: the 27 C code at slope code 16 from codes 0 and 1023; 2: refined by "
                         "one more 27 C reading (no slope reading in either)")
    ap.add_argument("--seeds", default="",
                    help="mismatch dies instead: trim the tt die under each of these fixed mismatch "
                         "seeds, then read its accuracy at the row's six temperatures (3.3 V); "
                         "trim/codes.spice is not written")
    a = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT") or sys.exit("standin: PDK_ROOT is not set")
    allc = corners()
    if a.seeds:
        return mismatch_dies(allc[0], pdk, [int(x) for x in a.seeds.split(",")], a)
    want = [int(x) for x in a.dies.split(",")]
    dies = {k: Die(allc[k], kit_header(allc[k], pdk), a.work) for k in want}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        results = rounds(dies, pool, a.rounds)
    write_codes(a.out, results, {k: d.log for k, d in dies.items()}, a.rounds)
    for k, (fc, sc) in sorted(results.items()):
        print(f"die {k}: fcode {fc}, scode {sc} ({dies[k].n} readings)")


ACC_TEMPS = (-40, 0, 27, 55, 85, 105)
ACC_LIMIT_PPM = 1000.0


def mismatch_dies(corner, pdk, seeds, a):
    """Review D4: dies of the tt corner with the kit's mismatch drawn from fixed seeds, each
    trimmed as a tester trims (its own readings only), then read as the accuracy bench reads
    (3.3 V, the row's six temperatures). Prints each die's codes and errors; a die outside the
    row's +-1000 ppm is listed as such. Exit 0: the figures are printed, not judged here."""
    work = os.path.join(a.work, "mismatch")
    dies = {s: Die(corner, kit_header(corner, pdk, s), work, f"seed{s}") for s in seeds}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        codes = rounds(dies, pool)
        futs = {(s, t): pool.submit(dies[s].bench, t, V_TESTER, *codes[s])
                for s in seeds for t in ACC_TEMPS}
        f = {k: v.result() for k, v in futs.items()}
    lines = []
    for s in seeds:
        err = [(f[s, t] - F_TARGET) / F_TARGET * 1e6 for t in ACC_TEMPS]
        worst = max(err, key=abs)
        lines.append(f"mismatch die seed {s} (tt): fcode {codes[s][0]}, scode {codes[s][1]}; ferr_ppm "
                     + " ".join(f"{t}C {e:+.1f}" for t, e in zip(ACC_TEMPS, err))
                     + f"; worst {worst:+.1f}" + ("" if abs(worst) <= ACC_LIMIT_PPM else
                                                   " (outside the accuracy row's +-1000 ppm)"))
    with open(os.path.join(work, "dies.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
