# narkick: netlists, benches and the sign-off run.
#   make            netlists, then the typical cold start (signoff sim ... coldstart --corner tt)
#   make test       what CI runs: everything built, `signoff run` on signoff/core.toml and signoff/narkick.toml,
#                   the pending list, the time
#   make layout     the core's layout (layout/core.tcl in Magic) -> build/layout/core.gds
#   make model      the real-number model (model/, Verilator) -> build/model/; make model-check: its closed-form checks
#   make pytest     narkick/'s tests (tests/, pytest from build/venv: .ci/run installs it, or `make venv`)
#   make block B=ring CORNER=tt TEMP=27 VDD=0.3 [WITH="ring"]   one block bench (bench/block/B.sp) in its own run folder
#   make plots      datasheet plots (outside CI): bench/plots.toml's benches, one at a time (-j 2), then doc/plots.py -> doc/*.png
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS := ring pump psc core sw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CORNER ?= tt
TEMP ?= 27
VDD ?= 0.3

.PHONY: all netlist block test clean layout crossings model model-check model-example pytest venv plots

# CI: every netlist and the core's layout, the whole sign-off run of each configuration (the drawn core alone,
# then the whole IP), the pending list and the run's time (DR13). The verdict is signoff's last line; `signoff
# run` exits non-zero on FAIL or ERROR, and so does this target (it runs both before it fails).
CONFIGS := signoff/core.toml signoff/narkick.toml
test: netlist layout model model-check pytest
	@start=$$(date +%s); rc=0; \
	for c in $(CONFIGS); do \
	  t0=$$(date +%s); echo "== signoff run $$c"; \
	  signoff run $$c || rc=1; \
	  echo "time: $$(( $$(date +%s) - t0 )) s for signoff run $$c"; echo; \
	done; \
	echo "== signoff/pending (rows and parts not met or not built yet)"; cat signoff/pending; \
	echo; echo "CI time: $$(( $$(date +%s) - start )) s for signoff run on $(CONFIGS)"; \
	exit $$rc

# ---- Python: narkick/ (measurement code) and its tests; pytest pinned in requirements-test.txt, in build/venv
VENV ?= build/venv
venv:
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q -r requirements-test.txt
pytest:
	@test -x $(VENV)/bin/python || { echo "no $(VENV): run make venv (pytest from requirements-test.txt)"; exit 1; }
	$(VENV)/bin/python -m pytest -q tests

# ---- the real-number model (model/): Verilator 5, `real` signals; figures as `name = number` lines
#   build/model/Vtb_narkick  one case: +params=FILE +case=coldstart|handover|d2 [+set=name:value,...]
#   build/model/Vtb_checks   the closed-form checks (tests/cases/model_*.txt): PASS/FAIL a case, non-zero on a FAIL
#   make model-example       model/params_tt.txt: the 50 pF hand-over and cold start, the 10 nF cold start, the
#                            10 nF hand-over at D2
# Builds run one at a time, their C++ on one core (-j 1), with Verilator's own optimisation flags only.
VERILATOR ?= verilator
MODEL_SRC := model/narkick_params.sv model/narkick.sv
model: build/model/Vtb_narkick build/model/Vtb_checks
build/model/V%: model/%.sv $(MODEL_SRC) model/narkick_dut.svh
	@mkdir -p build/model
	$(VERILATOR) --binary --timing -j 1 +incdir+model -Mdir build/model/$* --top-module $* -o V$* $(MODEL_SRC) $< \
	  >build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }
	cp build/model/$*/V$* $@
model-check: build/model/Vtb_checks
	build/model/Vtb_checks +verilator+quiet +dir=tests/cases
# the 10 nF runs keep C_B and C_L at 2 % of C_STO, as on the 50 pF benches (the d2 case sets them itself)
model-example: build/model/Vtb_narkick
	@for a in "+case=handover" "+case=coldstart" "+case=coldstart +set=c_sto_f:10e-9,c_b_f:200e-12,c_l_f:200e-12" \
	  "+case=d2"; do \
	  echo "== build/model/Vtb_narkick +params=model/params_tt.txt $$a"; \
	  build/model/Vtb_narkick +verilator+quiet +params=model/params_tt.txt $$a || exit 1; done

all: netlist
	signoff sim signoff/narkick.toml coldstart --corner tt

netlist: $(NETLISTS)

# core is hand-written SPICE, one cell a file (spice/core/: rsel, dref, det1, det2, and core over them); its
# netlist is those files in that order, so that it carries the subcircuits the core instantiates.
CORE_CELLS := rsel dref det1 det2 core
build/netlist/core.spice: $(CORE_CELLS:%=spice/core/%.spice)
	@mkdir -p build/netlist
	cat $^ > $@
	@grep -q '^\.subckt core ' $@ || { echo "netlist $@ has no .subckt core"; exit 1; }
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# one block bench; WITH="ring" adds other cells' netlists that the bench uses. The run folder's .spiceinit is
# signoff's (ngbehavior=hsa: without it pfet_01v8_lvt conducted up to 1.74x more at fs, notes/failures.md).
block: build/netlist/$(B).spice $(WITH:%=build/netlist/%.spice)
	@d=build/block/$(B)-$(CORNER)-$(TEMP)-$(VDD); mkdir -p $$d; \
	printf '* models, temperature and supply for this run (written by make block)\n.lib "%s" %s\n.temp %s\n.param vdd=%s\n' \
	  "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" $(CORNER) $(TEMP) $(VDD) > $$d/corner.spice; \
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > $$d/.spiceinit; \
	cat build/netlist/$(B).spice $(WITH:%=build/netlist/%.spice) > $$d/cells.spice; \
	cd $$d && ngspice -b $(CURDIR)/bench/block/$(B).sp > run.log 2>&1; rc=$$?; \
	grep -E '^[a-z_0-9]+ *= ' run.log; grep -iE 'error|abort' run.log; exit $$rc

# the core's layout: layout/core.tcl draws it in Magic from the kit's device cells -> build/layout/core.mag, core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout; rm -f build/layout/*.mag build/layout/core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null >core.log 2>&1; \
	  test -s core.gds || { cat core.log; exit 1; }

clean:
	rm -rf build spec

# the layout's picture for the README and datasheet (committed; made by layout/png.py from the built GDS)
PYTHON_EXE ?= python3
doc/core_layout.png: build/layout/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 900 820

# the crossing runs (outside CI; results in doc/crossings.md): each block's shortest sign-off bench at the corners
# of bench/crossings.toml, one run folder each under build/signoff/crossings.sim.BENCH
crossings: netlist layout
	@rc=0; for b in det dethold strapmid startup pump drain; do \
	  echo "== signoff sim bench/crossings.toml $$b"; signoff sim bench/crossings.toml $$b -j 2 || rc=1; done; exit $$rc

plots: netlist layout
	@venv=build/venv-doc; \
	{ test -x $$venv/bin/python || python3 -m venv $$venv; } && $$venv/bin/pip install -q -r requirements-doc.txt || exit 1; \
	rc=0; for b in coldstart_wave trips pump_iv startup; do \
	  args=$$($$venv/bin/python doc/plots.py --args $$b) || exit 1; t0=$$(date +%s); \
	  echo "== signoff sim bench/plots.toml $$b $$args -j 2"; \
	  signoff sim bench/plots.toml $$b $$args -j 2 || rc=1; \
	  echo "time: $$(( $$(date +%s) - t0 )) s for $$b"; done; \
	$$venv/bin/python doc/plots.py || rc=1; exit $$rc
