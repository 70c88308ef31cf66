"""gmid/sweep.py: the sweep deck names the device, its lengths and the kit corner."""
import sweep


def test_deck_sweeps_each_length():
    d = sweep.deck("nfet_01v8", "n", 0.9, 1.8, [0.15, 0.5], "/kit/sky130.lib.spice", "tt", 27, "/tmp/r")
    assert ".lib /kit/sky130.lib.spice tt" in d
    assert "sky130_fd_pr__nfet_01v8" in d
    assert d.count("alterparam lp=") == 2
    assert "dc vg 0 1.8 0.01" in d


def test_pmos_sweeps_negative():
    d = sweep.deck("pfet_01v8", "p", 0.9, 1.8, [0.15], "/kit/lib", "tt", 27, "/tmp/r")
    assert "vd d 0 -0.9" in d
    assert "dc vg 0 -1.8 -0.01" in d


def test_every_device_of_the_plan_is_swept():
    names = {d[0] for d in sweep.DEVICES}
    assert {"nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"} <= names
