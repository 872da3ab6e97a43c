# Tulvane build

BLOCKS := ref_buffer ring_enable dco_core divider bbpd monitor_counter out_buffer
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export PDK := ihp-sg13g2

.PHONY: all netlists logic synth sta layout layout-plot plots setup coldstart test check signoff pending clean

all: netlists logic synth

netlists: $(NETLISTS)

# xschem needs its user folder; parallel starts want the in-memory undo
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*_*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >$@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }

logic: build/logic/tulvane_ctrl.vvp

build/logic/tulvane_ctrl.vvp: $(RTL) benches/tulvane_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tulvane_ctrl_cosim -o $@ $^

# synthesis onto sg13g2_stdcell: no loops, no latches
synth: build/logic/synth_stat.txt

build/logic/synth_stat.txt build/logic/tulvane_ctrl_synth.v &: $(RTL) flow/synth_check.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth_check.tcl

# static timing of the synthesised netlist, no wires, at the slow and fast Liberty corners
STA_CORNERS := slow_1p08V_125C fast_1p32V_m40C

sta: $(STA_CORNERS:%=build/sta/%.rpt)
	$(PYTHON) flow/sta_check.py build/sta $(STA_CORNERS) | tee build/sta/summary.txt

build/sta/%.rpt: build/logic/tulvane_ctrl_synth.v flow/tulvane_ctrl.sdc flow/sta.tcl
	@mkdir -p $(@D)
	CORNER=$* NETLIST=$< REPORT=$@ sta -no_init -no_splash -exit flow/sta.tcl >build/sta/$*.log 2>&1 \
	  || { cat build/sta/$*.log; rm -f $@; exit 1; }

# the DCO core's layout, from KLayout's Python module and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/dco_core.gds build/netlist/dco_core_lvs.spice

# every device size comes from the schematic's netlist
build/layout/dco_core.gds: layout/dco_core.py build/netlist/dco_core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/dco_core.py $@ \
	  --netlist build/netlist/dco_core.spice

# LVS refuses ideal elements, so it compares the drawn core with the schematic less its wire estimates
build/netlist/dco_core_lvs.spice: build/netlist/dco_core.spice
	sed '/^C_wire_/d' $< >$@

layout-plot: layout/dco_core.py build/netlist/dco_core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/dco_core.py \
	  build/layout/dco_core.gds --netlist build/netlist/dco_core.spice --png doc/plots/dco_core_layout.png

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# main job: the cold start at typical, every block on transistors
coldstart: all
	$(PYTHON) benches/coldstart.py --ratio 18 --fine-periods 10

# block and design-review benches at typical; longer than CI allows, results recorded in the README
BENCHES := ref_buffer ring_enable dco_core_tune divider bbpd monitor_counter out_buffer restart reset_in_tracking \
  model_bench loop monitor bbpd_offset fine_bank track_carry
.PHONY: benches $(BENCHES)
benches: $(BENCHES)
$(BENCHES): all
	@mkdir -p runs
	$(PYTHON) benches/$@.py | tee runs/$@.txt

# the restart bench takes its codes from the DCO bench's tuning curve
restart: dco_core_tune

# the loop model alone, on the committed typical DCO table
.PHONY: model
model:
	$(PYTHON) -m model.figures tests/cases/dco_table_typical.json --restart-error-ps -51.27 --step-response

# DCO tuning curves at the slow and fast corners, for the plot
.PHONY: tuning_corners
tuning_corners: all
	$(PYTHON) benches/dco_core_tune.py --corner slow --curve-only
	$(PYTHON) benches/dco_core_tune.py --corner fast --curve-only

# the carry bench on the extracted core at three corners, one at a time (about an hour of CPU)
.PHONY: track_carry_extracted
track_carry_extracted: all layout
	@mkdir -p runs
	signoff extract signoff/dco_core.toml dco_core
	for corner in typical slow fast; do \
	  $(PYTHON) benches/track_carry.py --corner $$corner --netlist build/extracted/dco_core.spice \
	    --run-dir runs/track_carry_extracted_$$corner | tee runs/track_carry_extracted_$$corner.txt || exit 1; \
	done

# transistor loop at N = 9, 13 and 18 at every corner, one run at a time (several hours)
.PHONY: loop_sweep
loop_sweep: all
	@mkdir -p runs/loop
	$(PYTHON) benches/loop.py --sweep | tee runs/loop/sweep.txt

# shortest bench of every block at the four corner crossings, two at a time
.PHONY: crossings
crossings: all
	@mkdir -p runs
	$(PYTHON) benches/crossings.py | tee runs/crossings.txt

# plots for the README, from the last DCO bench runs at three corners and the cold start
plots:
	$(PYTHON) doc/plots/plot_tuning.py runs/dco_core/tuning_curve_slow.csv runs/dco_core/tuning_curve_typical.csv \
	  runs/dco_core/tuning_curve_fast.csv doc/plots/tuning_curve.png
	$(PYTHON) doc/plots/plot_lock.py runs/coldstart/coldstart.raw doc/plots/lock_transient.png

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn DCO core first; a failure of either fails the target
signoff: all layout
	signoff run signoff/dco_core.toml; status=$$?; signoff run signoff/tulvane.toml || status=1; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: sta test pending signoff

clean:
	rm -rf build runs spec
