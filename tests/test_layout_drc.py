"""The tank's Magic DRC, read where signoff's drc item cannot serve it (signoff/pending,
tank:drc:tank/licon.16, a 'tool:' row).

Magic's full rules (sky130A.tech, style drc(full)) flag "All taps must be contacted (licon.16)" on
the gate of every cap_var_lvt, the kit generator's own varactor too: the varactor's gate area
(poly over n+ tap in an n-well) is one of the rule's tap types and can carry no contact. So
signoff's drc item fails on the tank whatever is drawn. This test stands in for it: Magic's full
rules on the drawn tank find nothing but licon.16, every error box inside a varactor gate (poly
over tap, read from the same GDS) and every gate flagged, and no licon.16 anywhere else. KLayout's deck is still
judged by signoff (its drc item names only Magic's licon.16).

Neither deck that signoff runs has the implant rules psd.5a/b and nsd.5a/b (psdm and nsdm enclose
diff and tap by 0.125 um, butting edges exempt): Magic reads the implants into its device types,
and the kit's KLayout deck (sky130A_mr.drc) checks only the implants' own width and spacing. The
last test reads them on both drawn cells.
"""
import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw_core  # noqa: E402

LICON16 = "All taps must be contacted (licon.16)"


def magic_drc(gds, cell, work):
    """{rule: [(x0, y0, x1, y1) um]} from Magic's full rules on the cell of a GDS."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not shutil.which("magic"):
        pytest.fail("Magic or PDK_ROOT is missing: the tank's DRC cannot be read")
    rc = os.path.join(pdk, "sky130A/libs.tech/magic/sky130A.magicrc")
    tcl = os.path.join(work, "drc.tcl")
    with open(tcl, "w") as f:
        f.write(f"""gds read {gds}
load {cell}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{ puts "BOX|$why|$b" }}
}}
puts "SCALE|[cif scale out]"
puts "DONE"
quit -noprompt
""")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl], cwd=work,
                       capture_output=True, text=True, timeout=900)
    out = r.stdout + r.stderr
    if "DONE" not in out:
        pytest.fail("Magic did not finish the DRC run:\n" + out[-2000:])
    scale = float(re.search(r"^SCALE\|([0-9.eE+-]+)$", out, re.M).group(1))
    errs = {}
    for m in re.finditer(r"^BOX\|(.+)\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)$", out, re.M):
        box = tuple(int(v) * scale for v in m.groups()[1:])
        errs.setdefault(m.group(1), []).append(box)
    return errs


def varactor_gates(cell):
    """Bounding boxes of the varactor gates: poly over tap, inside an n-well."""
    flat = cell.copy("flat").flatten()

    def layer(name):
        lay, dt = draw_core.L[name]
        return [p for p in flat.polygons if p.layer == lay and p.datatype == dt]
    gates = gdstk.boolean(gdstk.boolean(layer("poly"), layer("tap"), "and"),
                          layer("nwell"), "and")
    return [tuple(g.bounding_box()[0]) + tuple(g.bounding_box()[1]) for g in gates]


def inside(box, outer, tol=0.01):
    return (box[0] >= outer[0] - tol and box[1] >= outer[1] - tol
            and box[2] <= outer[2] + tol and box[3] <= outer[3] + tol)


def test_tank_magic_drc_only_varactor_gates(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    tank = draw_core.draw_tank(lib)
    gds = str(tmp_path / "tank.gds")
    lib.write_gds(gds)
    gates = varactor_gates(tank)
    assert gates, "no varactor gate found in the drawn tank"
    errs = magic_drc(gds, "tank", str(tmp_path))
    other = {k: len(v) for k, v in errs.items() if k != LICON16}
    assert not other, f"Magic finds other errors in the tank: {other}"
    boxes = errs.get(LICON16, [])
    stray = [b for b in boxes if not any(inside(b, g) for g in gates)]
    assert not stray, f"licon.16 off the varactor gates: {stray[:5]}"
    # Magic may cut one gate's error region into more than one box
    hit = {i for b in boxes for i, g in enumerate(gates) if inside(b, g)}
    assert len(hit) == len(gates), (
        f"{len(boxes)} licon.16 boxes hit {len(hit)} of {len(gates)} varactor gates")


SDM_ENC = 0.125          # psd.5a/b, nsd.5a/b: implant enclosure of diff and tap


def layers(cell, *names):
    flat = cell.copy("flat").flatten()
    return [[p for p in flat.polygons if (p.layer, p.datatype) == draw_core.L[n]] for n in names]


@pytest.mark.parametrize("name", ["core", "tank"])
def test_implant_encloses_diff_and_tap(name):
    """Every diff and tap lies under psdm or nsdm, and the implant reaches 0.125 um past it
    (square measure) except where it butts active of the other implant."""
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = {"core": draw_core.draw_core, "tank": draw_core.draw_tank}[name](lib)
    diff, tap, psdm, nsdm = layers(cell, "diff", "tap", "psdm", "nsdm")
    active = gdstk.boolean(diff, tap, "or")
    assert active, f"no diff or tap in the drawn {name}"
    bare = gdstk.boolean(active, gdstk.boolean(psdm, nsdm, "or"), "not")
    assert not bare, f"{name}: {len(bare)} areas of diff or tap under no implant"
    misses = {}
    for imp, own, other in (("psdm", psdm, nsdm), ("nsdm", nsdm, psdm)):
        act = gdstk.boolean(active, own, "and")
        butt = gdstk.offset(gdstk.boolean(active, other, "and"), SDM_ENC, join="miter")
        ring = gdstk.offset(act, SDM_ENC - 0.001, join="miter", tolerance=100)
        bad = gdstk.boolean(gdstk.boolean(ring, own, "not"), butt, "not")
        if bad:
            misses[imp] = [tuple(round(v, 3) for v in p.bounding_box()[0] + p.bounding_box()[1])
                           for p in bad[:5]]
    assert not misses, f"{name}: implant short of 0.125 um round diff or tap at {misses}"
