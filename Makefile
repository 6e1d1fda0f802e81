#-----------------------------------------------------------------------
# Makefile
# Build targets of the metboost IP
#-----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
comma    := ,
space    := $(empty) $(empty)
BUILD    := build
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup logic logic-bench mixed probes layout flow model-sweep startup-plot load-curve datasheet-plots test pytest signoff regulation crossings skip-reference clean
all: logic probes layout mixed

# ------------------------------------------------------------ set-up
# Python packages that the project imports; the EDA tools and signoff
# come with the machine.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ------------------------------------------------------------ tests
# Generated files are rebuilt from source and must equal the committed ones.
test: setup
	$(MAKE) -B all
	git diff --exit-code -- spice/pump_ctrl.spice spice/pump_ctrl_mixed.spice
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole, all at once, so that the short drawn
# block's run fills the cores that the long whole-circuit runs leave idle
# at their end. signoff exits non-zero on FAIL or ERROR; the logs and the
# pending list are printed either way.
signoff:
	mkdir -p $(BUILD)
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------ main job
# The typical regulation run at 20 uA, with a plot of VHV, ph1 and a pump node.
REGULATION_RUN := $(BUILD)/signoff/metboost.sim.regulation/spec/regulation/tt_rload_375000.0

regulation: setup all
	signoff sim signoff/metboost.toml regulation --corner tt --at rload=375e3 --samples 0
	$(PYTHON) -m metboost.plot $(REGULATION_RUN) doc/regulation_tt.png

# ------------------------------------------------------------ datasheet curves
# Outside CI. Start-up at the three corners, and supply current and
# efficiency against load at tt from the transistors and the model.
STARTUP_RUNS := $(BUILD)/signoff/metboost.sim.startup/spec/startup
LOAD_RUNS    := $(BUILD)/signoff/metboost.sim.regulation/spec/regulation
MODEL_TT_RUN := $(BUILD)/signoff/metboost.sim.model_stage/spec/model_stage/tt

startup-plot: setup all
	signoff sim signoff/metboost.toml startup -j 3 --corner tt,ss_cold,ff_hot --samples 0
	$(PYTHON) -m metboost.curves startup $(STARTUP_RUNS) doc/startup.png

load-curve: setup all
	signoff sim signoff/metboost.toml regulation -j 4 --corner tt --samples 0 \
	    --at rload=1.5e6,750e3,375e3,250e3
	signoff sim signoff/metboost.toml model_stage --corner tt --samples 0
	$(PYTHON) -m metboost.curves load $(LOAD_RUNS) $(MODEL_TT_RUN) doc/load_curve.png

datasheet-plots: regulation startup-plot load-curve model-sweep layout

# ------------------------------------------------------------ crossings
# Outside CI. The regulation bench at 20 uA, the stress bench and each
# block's shortest bench, once at each crossing of benches/crossings.toml.
# A bench that fails is kept in the logs, and doc/crossings.rst records
# every figure.
CROSSINGS        := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_rc_high,ff_hot_rc_low,ss_cold_high
CROSSING_BENCHES := stress clock_phases comparator_delay divider_lag \
                    discharge_fall pump_ctrl_tran pump_drive

crossings: all
	mkdir -p $(BUILD)/crossings
	-signoff sim benches/crossings.toml regulation -j 4 --corner $(CROSSINGS) \
	    --at rload=375e3 --samples 0 > $(BUILD)/crossings/regulation.log 2>&1 & \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 4 --corner $(CROSSINGS) \
	    --samples 0 > $(BUILD)/crossings/blocks.log 2>&1; \
	wait
	grep -h "^[a-z_]* [a-z_]*:" $(BUILD)/crossings/*.log

# Outside CI. The skip flops against a want edge between clock edges, with
# a 0.01 ns step, as the reference for the flop events of design note 4.8.
skip-reference: all
	signoff sim benches/crossings.toml pump_ctrl_skip --corner tt,ff_hot --samples 0

# ------------------------------------------------------------ model sweep
# Outside CI. The model's stage benches at each process, at 1.62, 1.8 and
# 1.98 V and at -40, 27 and 105 C, into a table and a plot for the
# datasheet.
SWEEP_CORNERS := $(foreach p,tt ss ff,$(foreach v,1v62 1v80 1v98,$(foreach t,m40 27 105,$(p)_$(v)_$(t))))
SWEEP_RUNS    := $(BUILD)/signoff/sweep.sim.model_stage/spec/model_stage

model-sweep: all
	mkdir -p $(BUILD)/sweep
	signoff sim benches/sweep.toml model_stage -j 8 --samples 0 \
	    --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) > $(BUILD)/sweep/model_stage.log 2>&1
	$(PYTHON) -m metboost.sweep $(SWEEP_RUNS) doc/model_sweep.rst doc/model_sweep.png

# ------------------------------------------------------------ stress probes
# The stress bench includes the probes from build/, where every build
# makes them afresh from the netlists.
probes: $(BUILD)/stress_probes.inc

$(BUILD)/stress_probes.inc: $(filter-out spice/pump_ctrl.spice,$(wildcard spice/*.spice)) spice/pump_ctrl.spice metboost/stress.py
	mkdir -p $(BUILD)
	$(PYTHON) -m metboost.stress probes $(sort $(wildcard spice/*.spice)) > $@.tmp
	mv $@.tmp $@

# ------------------------------------------------------------ layout
# klayout.db comes with the EDA tools' Python, not with requirements.txt.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CHAIN_GDS      := $(BUILD)/gds/pump_chain.gds

layout: $(CHAIN_GDS)

$(CHAIN_GDS) doc/pump_chain.png &: layout/pump_chain.py
	mkdir -p $(dir $(CHAIN_GDS))
	$(KLAYOUT_PYTHON) layout/pump_chain.py $(CHAIN_GDS) doc/pump_chain.png

# ------------------------------------------------------------ logic
CELLS         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_LIBERTY  := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_BUILD    := $(BUILD)/pump_ctrl
CTRL_NETLIST  := $(CTRL_BUILD)/pump_ctrl.v
CTRL_CDL      := $(CTRL_BUILD)/pump_ctrl.cdl

logic: spice/pump_ctrl.spice

# The model testbench and the reset test on the RTL and the gate netlist.
# It fails on any mismatch or unknown output.
logic-bench: logic
	$(PYTHON) -m metboost.logic --check

# abc hangs when TMPDIR is a long path, so Yosys gets /tmp.
$(CTRL_NETLIST): rtl/pump_ctrl.sv scripts/synth_pump_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp LIBERTY=$(CELL_LIBERTY) RTL=$< NETLIST=$@ \
	    yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_pump_ctrl.tcl

$(CTRL_CDL): $(CTRL_NETLIST) scripts/write_pump_ctrl_cdl.tcl
	PDK_ROOT=$(PDK_ROOT) LIBERTY=$(CELL_LIBERTY) NETLIST=$< CDL=$@ \
	    openroad -no_init -no_splash -exit scripts/write_pump_ctrl_cdl.tcl \
	    > $(CTRL_BUILD)/write_cdl.log
	test -s $@

spice/pump_ctrl.spice: $(CTRL_CDL)
	{ echo "* Generated by 'make spice/pump_ctrl.spice' from rtl/pump_ctrl.sv (Yosys, OpenROAD write_cdl); do not edit"; \
	  echo "*-----------------------------------------------------------------------"; \
	  echo "* pump_ctrl.spice"; \
	  echo "* Park, skip gate and ready flag on sky130_fd_sc_hd"; \
	  echo "*-----------------------------------------------------------------------"; \
	  cat $<; } > $@

# ------------------------------------------------------------ mixed-mode view
# The whole-circuit regulation runs take pump_ctrl with its skip flops as
# XSPICE models, inside a copy of the top cell that names that view.
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
MIXED_TOP  := $(BUILD)/metboost_mixed.spice

mixed: spice/pump_ctrl_mixed.spice $(MIXED_TOP)

spice/pump_ctrl_mixed.spice: spice/pump_ctrl.spice metboost/mixed.py
	$(PYTHON) -m metboost.mixed $< $(CELL_SPICE) $(CELL_LIBERTY) > $@.tmp
	mv $@.tmp $@

$(MIXED_TOP): spice/metboost.spice
	mkdir -p $(BUILD)
	{ echo "* Generated by 'make mixed' from spice/metboost.spice; do not edit"; \
	  sed -e 's/^\.subckt metboost /.subckt metboost_mixed /' \
	      -e 's/ pump_ctrl$$/ pump_ctrl_mixed/' \
	      -e 's/^\.ends metboost$$/.ends metboost_mixed/' $<; } > $@.tmp
	test $$(grep -c 'metboost_mixed\|pump_ctrl_mixed$$' $@.tmp) = 3
	mv $@.tmp $@

# ------------------------------------------------------------ flow
# The kit's stock OpenROAD flow on the logic, then its slack at the slow
# and fast corners, one at a time.
flow:
	$(PYTHON) -m metboost.flow $(BUILD)/flow

clean:
	rm -rf $(BUILD)
