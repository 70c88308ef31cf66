"""benches/opstart.py: one start value where the dies agree, an expression of die where not."""
import opstart

CORNERS = {0: {"vdd": 3.3}, 1: {"vdd": 2.7}, 3: {"vdd": 2.7}}


def test_same_value_for_every_die_is_one_value():
    vals = {k: {"xbias.n1": 0.5 + 1e-4 * k} for k in CORNERS}
    assert opstart.by_die("xbias.n1", vals, CORNERS) == "v(xbias.n1)=0.5"


def test_values_that_differ_select_by_die_with_die_0_last():
    vals = {0: {"vctrl": 0.9}, 1: {"vctrl": 0.85}, 3: {"vctrl": 0.854}}
    assert opstart.by_die("vctrl", vals, CORNERS) == \
        "v(vctrl)={die == 1 ? 0.85 : die == 3 ? 0.854 : 0.9}"


def test_ldo_nodes_above_vdd18_follow_the_supply():
    # the same drop below VDD33 at every die: one offset from vsup
    vals = {k: {"xldo.en": CORNERS[k]["vdd"] - 0.04} for k in CORNERS}
    assert opstart.by_die("xldo.en", vals, CORNERS) == "v(xldo.en)={vsup-0.04}"
    vals[3]["xldo.en"] -= 0.1
    assert opstart.by_die("xldo.en", vals, CORNERS) == \
        "v(xldo.en)={die == 1 ? vsup-0.04 : die == 3 ? vsup-0.14 : vsup-0.04}"
