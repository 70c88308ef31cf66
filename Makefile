# TEXLO: crystal-less 25 MHz reference clock macro for SKY130.
# Every simulation runs through `signoff sim` (one bench, one corner) or `signoff run` (all).
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/texlo.toml
CORNERS := tt ss_cold ff_hot
# the crossed corners (signoff/crossed.toml): one locked corner's transistors with the other's passives
CROSSED := ss_cold_rclow ff_hot_rchigh
CROSSED_BENCHES := trim accuracy
JOBS    ?= $(shell nproc)
BENCHES := startup accuracy trim supply vctrl varactor array ldo
BLOCKS  := bias lco clock drift

# every sign-off configuration in signoff/ (the locked limits file is included, not run)
RUNS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help tools typ corners mismatch drift gmid opstart trim-standin pex layout test pytest signoff clean

help:
	@echo "make typ        the startup bench at tt: output frequency, VDD33 current, settle time"
	@echo "make corners    every bench (sign-off and block benches) at tt, ss_cold and ff_hot, and"
	@echo "                the trim and accuracy benches at the crossed corners ss_cold_rclow and ff_hot_rchigh"
	@echo "make mismatch   the vctrl bench over 20 fixed-seed mismatch samples at tt, then three"
	@echo "                fixed-seed tt dies trimmed by the stand-in and read at six temperatures"
	@echo "make drift      the native drift apportioned (drift_parts) and the varactor branch's Q at"
	@echo "                five temperatures, each corner, and the README's tables from them"
	@echo "make gmid       gm/ID tables of the kit's devices into build/gmid"
	@echo "make layout     draw core and tank (layout/draw_core.py, GDS in build/layout), check DRC"
	@echo "                and LVS in Magic, KLayout and netgen, and extract them into build/extracted"
	@echo "make test       pytest of the scripts, the layout, then every sign-off configuration"
	@echo "make opstart    rewrite the frequency benches' operating-point start values (after a cell changes)"
	@echo "make trim-standin  rewrite trim/codes.spice from transistor runs (stand-in for make trim),"
	@echo "                the five dies: tt, ss_cold, ff_hot and the two crossed corners"

tools:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: the sky130A kit under it is needed"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT=$$PDK_ROOT has no sky130A kit"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH: it runs every bench"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH: the project's sign-off tool is needed"; exit 1; }

typ: pex
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# each bench and corner into its own folder (a sim empties its --out first), its printed
# figures and rows into build/corners/BENCH-CORNER.txt
corners: pex
	@mkdir -p build/corners
	@set -e; for b in $(BENCHES); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c -j $(JOBS) --out build/signoff/corners/$$b-$$c \
	    | tee build/corners/$$b-$$c.txt; done; done
	@set -e; for b in $(CROSSED_BENCHES); do for c in $(CROSSED); do \
	  $(SIGNOFF) sim signoff/crossed.toml $$b --corner $$c -j $(JOBS) --out build/signoff/corners/$$b-$$c \
	    | tee build/corners/$$b-$$c.txt; done; done
	@set -e; for b in $(BLOCKS); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim benches/blocks.toml $$b --corner $$c -j $(JOBS) --out build/signoff/corners/$$b-$$c \
	    | tee build/corners/$$b-$$c.txt; done; done

mismatch: pex
	@mkdir -p build/corners
	$(SIGNOFF) sim $(CONFIG) vctrl --corner tt --samples 20 -j $(JOBS) --out build/signoff/mismatch \
	  | tee build/corners/mismatch-vctrl-tt.txt
	$(PYTHON) trim/standin.py --seeds 1,2,3 --jobs $(JOBS) | tee build/corners/mismatch-dies-tt.txt

# the drift apportioned (review D2): drift_parts, branch_q and the accuracy bench at 3.3 V at five
# temperatures, each corner into its own folder; freq.py drift_table prints the README's tables
DRIFT_T := -40,0,27,85,105
drift: pex
	@mkdir -p build/drift
	@set -e; for c in $(CORNERS); do \
	  $(SIGNOFF) sim benches/blocks.toml drift_parts --corner $$c --at temp=$(DRIFT_T) -j $(JOBS) \
	    --out build/drift/drift_parts-$$c > build/drift/drift_parts-$$c.txt; \
	  $(SIGNOFF) sim benches/blocks.toml branch_q --corner $$c --at temp=$(DRIFT_T) -j $(JOBS) \
	    --out build/drift/branch_q-$$c > build/drift/branch_q-$$c.txt; \
	  $(SIGNOFF) sim $(CONFIG) accuracy --corner $$c --at temp=$(DRIFT_T) --at vdd=3.3 -j $(JOBS) \
	    --out build/drift/accuracy-$$c > build/drift/accuracy-$$c.txt; done
	$(PYTHON) benches/freq.py drift_table build/drift

gmid: tools
	$(PYTHON) gmid/sweep.py

opstart: pex
	$(PYTHON) benches/opstart.py

trim-standin: pex
	$(PYTHON) trim/standin.py

# the drawn cells: GDS (build/layout), Magic's extraction (build/extracted, by the extraction-only
# configuration layout/extract.toml), and the netlists that signoff simulates, parallel fingers
# merged (build/pex); `make layout` then runs signoff's drawn checks on each cell's configuration
DRAWN := core tank
pex: tools
	$(PYTHON) layout/draw_core.py $(DRAWN)
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	@mkdir -p build/pex
	@set -e; for c in $(DRAWN); do \
	  $(PYTHON) layout/merge_parallel.py build/extracted/$$c.spice build/pex/$$c.spice; done

layout: pex
	@set -e; for c in $(DRAWN); do $(SIGNOFF) run signoff/$$c.toml --only drc,lvs,pex; done

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration runs whatever the others give; the target fails if any run failed
signoff: pex
	@rc=0; for c in $(RUNS); do $(SIGNOFF) run $$c || rc=1; done; exit $$rc

test: pytest signoff

clean:
	rm -rf build spec
