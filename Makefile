# Susmon: `make` builds everything and prints the typical-corner table; `make test` tests and signs off.
SHELL := bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LEAVES := susmon_bias susmon_stage1 susmon_stage2 susmon_stage3 susmon_feedback susmon_driver susmon_ready
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The rows' benches, run side by side at the typical corner by `make table` in one signoff sim (mismatch
# samples left out there).
TABLE_BENCHES := transfer settle loop psrr offset supply noise gain startup poweron rangestep ctrlstart dpi stability model logic reset

.PHONY: all setup netlists layout model logic reset flow layout-png plots ripple table design-benches leaf-benches crossings sizing test pytest signoff pending clean
# Set up the tools, netlist the leaf cells, draw the core, build the model and the controller, print the table.
all: setup netlists layout model logic table

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip==25.2
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

netlists: $(NETLISTS) build/netlist/susmon_core.spice
build/netlist/%.spice: xschem/%.sch xschem/netlist.sh
	bash xschem/netlist.sh $* build/netlist

# The schematic of the drawn core, for LVS and for the rows' benches: the seven leaf netlists that xschem
# writes and the hand-written top level netlist/susmon_core.spice, one after the other (assembled here,
# not edited).
build/netlist/susmon_core.spice: netlist/susmon_core.spice $(NETLISTS)
	{ echo "* susmon_core and its seven leaves, assembled by make from build/netlist/susmon_*.spice and netlist/susmon_core.spice"; \
	  cat $(NETLISTS) netlist/susmon_core.spice; } > $@

# The drawn core: layout/susmon_core.tcl, run by Magic in batch, writes build/gds/susmon_core.gds; its
# picture doc/layout.png is drawn from the GDS by layout/render.py with KLayout's Python module.
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/gds/susmon_core.gds
build/gds/susmon_core.gds: layout/susmon_core.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/susmon_core.tcl > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	test -s $@
layout-png: build/gds/susmon_core.gds
	$(PYTHON_EXE) layout/render.py build/gds/susmon_core.gds doc/layout.png

# The behavioural model susmon_amp, compiled by OpenVAF for ngspice's OSDI; the model bench fits its
# parameters at each corner.
model: build/model/susmon_amp.osdi
build/model/susmon_amp.osdi: model/susmon_amp.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	test -s $@

# The range controller (logic/susmon_ctrl.sv) compiled by Icarus for ngspice's d_cosim: the benches in
# which the controller acts (rangestep, ctrlstart) load build/logic/susmon_ctrl_cosim.vvp, so every target
# that runs them needs it (where ngspice cannot open it, it warns and runs on with the outputs undriven).
logic: build/logic/susmon_ctrl_cosim.vvp
build/logic/susmon_ctrl_cosim.vvp: logic/susmon_ctrl.sv logic/susmon_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s susmon_ctrl_cosim $^

# The controller's reset test in Icarus (signoff's bench reset runs logic/reset.sh, which compiles it here):
# random asynchronous inputs and resets, X or Z outputs counted.
reset:
	bash logic/reset.sh
build/logic/susmon_ctrl_reset_tb.vvp: logic/susmon_ctrl.sv logic/susmon_ctrl_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s susmon_ctrl_reset_tb $^

# The controller on the stock OpenROAD flow (sky130hd, slow and fast corners), built in build/flow; prints
# each corner's slack, the routing violations, the cells and their area.
flow: setup
	bash logic/flow.sh

# One bench at the typical corner each, as signoff simulates it: its figures ("BENCH tt...: name=value,
# ...") and its rows' lines, not a verdict. A bench that prints no figures, or a run that gave no value,
# stops make.
table: setup netlists layout logic
	@out=$$(signoff sim signoff/susmon.toml $(TABLE_BENCHES) --corner tt --samples 0 --out build/signoff/table 2>&1) || true; \
	if grep -qE "not measured|gave no value|SIGNOFF ERROR" <<<"$$out"; then echo "$$out"; echo "a bench failed at tt"; exit 1; fi; \
	for bench in $(TABLE_BENCHES); do \
	  if ! grep -qE "^$$bench tt[ :]" <<<"$$out"; then echo "$$out"; echo "bench $$bench failed at tt"; exit 1; fi; \
	  echo "== $$bench at tt"; grep -E "^$$bench tt[ :]" <<<"$$out"; \
	done; \
	echo "== rows at tt"; grep -E "^row " <<<"$$out"

# The datasheet's plots (doc/plot_*.png): the benches they read, each run once at tt on the extracted
# core by signoff sim, then doc/plots.py, which draws from the run folders and names the run.
PLOT_BENCHES := transfer settle loop psrr startup noise model
plots: setup netlists layout model
	for bench in $(PLOT_BENCHES); do signoff sim signoff/susmon.toml $$bench --corner tt --samples 0 > /dev/null; done
	$(PY) doc/plots.py "signoff sim signoff/susmon.toml BENCH --corner tt --samples 0 on the extracted core, $$(date -u +%F) (make plots)"

# Long records of serializer ripple on AVDD on the behavioural model, and the first 5 us of each on the
# extracted core beside it, at every corner and photocurrent: writes doc/ripple.md and
# doc/ripple_spectrum.png (36 min on one core in the run that doc/ripple.md records).
ripple: setup netlists layout model
	$(PY) -m model.ripple

# The design benches (no rows), each at the corner where its budget binds.
design-benches: setup netlists layout
	signoff sim signoff/susmon.toml tail --corner ss_cold --samples 0
	signoff sim signoff/susmon.toml ceiling --corner ss_hot --at iph=40u --samples 0
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/susmon.toml olpsrr --corner $$corner --at iph=40u --samples 0; done
	$(MAKE) --no-print-directory leaf-benches

# The second range's leaves on their own: both at tt with 1.8 V supplies, then the switch-gate driver at
# every corner with AVDD and VCCD of 1.62 and 1.98 V each, and the bias-ready detector at every corner
# with AVDD of 1.62 and 1.98 V (the datasheet's section on the driver and the ready detector quotes
# them).
leaf-benches: setup netlists
	signoff sim signoff/susmon.toml driver --corner tt --samples 0 --at vccd=1.8
	signoff sim signoff/susmon.toml ready --corner tt --samples 0
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/susmon.toml driver --corner $$corner --samples 0 --at vdd=1.62,1.98 --at vccd=1.62,1.98; done
	for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/susmon.toml ready --corner $$corner --samples 0 --at vdd=1.62,1.98; done

# Each block's shortest bench at the crossings of the operating ranges (outside CI), recorded in
# doc/crossings.md with the date.
crossings: setup netlists layout logic
	$(PY) crossings/record.py --jobs 3

# The DPI tool's loop-gain tables: Cm1, Cm2 and Cf at tt; Cm2 and Rz at ff_hot, where the RNMC pole pair
# is least damped; in range 2, Cf2 at tt and ff_hot. The headers load the models as signoff does, and the
# kit's standard cells that buffer the switch inputs.
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# ngspice's start-up lines as signoff sets them for sky130 (HSPICE-compatible parameters, no fatal model
# check: the kit's nshort bins fail it at ff 85 C for the 3 um fingers of the force switches)
DPI_SIZE = SPICE_USERINIT_DIR=$(CURDIR)/build/sizing $(PY) -m dpi size $(LEAVES:%=--leaves build/netlist/%.spice) --core netlist/susmon_core.spice
sizing: setup netlists
	mkdir -p build/sizing/tt build/sizing/ff_hot build/sizing/tt_r2 build/sizing/ff_hot_r2
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/sizing/.spiceinit
	printf '.lib %s/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8 vccd=1.8\n.include %s\n' "$(KIT)" "$(STDCELLS)" > build/sizing/tt/header.spice
	{ printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n'; \
	  for f in continuous/parameters_fet_ff continuous/parameters_res_low continuous/parameters_cap_low \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/ff corners/ff/specialized_cells \
	    rescap/res_low__cap_low rescap/res_low__cap_low__lin; do printf '.include %s/%s.spice\n' "$(KIT)" $$f; done; \
	  printf '.temp 85\n.param vdd=1.98 vccd=1.98\n.include %s\n' "$(STDCELLS)"; } > build/sizing/ff_hot/header.spice
	$(DPI_SIZE) --iph 0,40u --header build/sizing/tt/header.spice --dir build/sizing/tt \
	  --vary 'Cm1=c.xdut.xcm1*:0.83,1,1.17' --vary 'Cm2=c.xdut.xcm2*:0.8,1,1.2' --vary 'Cf=c.xdut.xfb.xcf*:0.82,1,1.18' \
	  | tee build/sizing/tt/table.md
	$(DPI_SIZE) --iph 0,40u --header build/sizing/ff_hot/header.spice --dir build/sizing/ff_hot \
	  --vary 'Cm2=c.xdut.xcm2*:0.8,1,1.2' --vary 'Rz=r.xdut.xrz*:0.8,1,1.2' \
	  | tee build/sizing/ff_hot/table.md
	for c in tt ff_hot; do \
	  $(DPI_SIZE) --range 2 --iph 0,8u --header build/sizing/$$c/header.spice --dir build/sizing/$${c}_r2 \
	    --vary 'Cf2=c.xdut.xfb.xc2u*:0.714,0.857,1,1.143' | tee build/sizing/$${c}_r2/table.md; done

# The unit tests, signoff on every configuration in signoff/, and the pending list.
test: pytest signoff pending

pytest: setup netlists logic
	$(PY) -m pytest -q

signoff: setup netlists layout model logic
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build spec $(VENV)
