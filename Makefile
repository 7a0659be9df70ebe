# husvec build and checks

BUILD := build
export PDK_ROOT ?= /opt/pdk
COSIM := $(BUILD)/cosim/husvec_cal.vvp
MODEL := $(BUILD)/model/husvec.osdi
LAYOUT := $(BUILD)/layout/balun.gds $(BUILD)/layout/integrator_core.gds
MERGED := $(BUILD)/merged/balun.spice $(BUILD)/merged/integrator_core.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all layout layout-plots sim restart ramp lo-timing clock-phases settling crossings model-mc plots check test clean

all: $(COSIM) $(MODEL) $(LAYOUT) $(MERGED)

# calibration logic for d_cosim
$(COSIM): rtl/husvec_cal.sv benches/cosim/husvec_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s husvec_cal_cosim benches/cosim/husvec_cal_cosim.sv rtl/husvec_cal.sv

# signal path model
$(MODEL): model/husvec.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# drawn blocks, with the resistor layers that Magic leaves out of the GDS
layout: $(LAYOUT)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl tools/resistor_layers.py
	$(MAGIC) layout/$*.tcl
	LAYOUT_IN=$(BUILD)/layout/$*/$*_magic.gds LAYOUT_RHIGH=$(BUILD)/layout/$*/rhigh.txt LAYOUT_OUT=$@ \
		klayout -zz -r tools/resistor_layers.py

# extracted netlist with each device's fingers merged, for the whole-circuit benches
$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds signoff/%.toml tools/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh tools/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

layout-plots: $(LAYOUT)
	LAYOUT_CELL=balun klayout -zz -r tools/layout_plot.py
	LAYOUT_CELL=integrator_core klayout -zz -r tools/layout_plot.py

# whole-circuit calibration at typical
sim: all
	signoff sim signoff/husvec.toml cal --corner tt --samples 0

# calibration restarted after the minimum en-low time, and started from a supply ramp
restart: all
	HUSVEC_CAL_CASE=restart signoff sim signoff/husvec.toml cal --corner tt --samples 0 --out $(BUILD)/restart

# The ramp runs at RAMP_CORNERS, each a target of its own, so that make -j3 ramp runs them side by
# side. RAMP_EN_DELAY moves en from 600 ns after the supply is valid.
RAMP_CORNERS ?= tt slow fast
RAMP_EN_DELAY ?= 600
RAMP_CAL_RUNS := $(foreach corner,$(RAMP_CORNERS),ramp.$(corner))
.PHONY: $(RAMP_CAL_RUNS)
ramp: $(RAMP_CAL_RUNS)
$(RAMP_CAL_RUNS): all
	HUSVEC_CAL_CASE=ramp HUSVEC_EN_DELAY=$(RAMP_EN_DELAY) signoff sim signoff/husvec.toml cal \
		--corner $(word 2,$(subst ., ,$@)) --samples 0 --out $(BUILD)/ramp/$(RAMP_EN_DELAY)/$(word 2,$(subst ., ,$@))

# shortest bench of each block at the crossings of the supply, temperature and passive ranges
# Each run is a target of its own, so that make -j8 crossings runs them side by side.
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := core cmfb offset_loop startup servo detector detector_search noise
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossings.$(bench).$(corner)))
.PHONY: $(CROSSING_RUNS)
crossings: $(CROSSING_RUNS)
$(CROSSING_RUNS): all
	@bench=$(word 2,$(subst ., ,$@)); corner=$(word 3,$(subst ., ,$@)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
		--out $(BUILD)/crossings/$$bench-$$corner > $(BUILD)/crossings-$$bench-$$corner.log 2>&1; \
	status=$$?; grep -E "^($$bench $$corner:|row )" $(BUILD)/crossings-$$bench-$$corner.log; \
	[ $$status -eq 0 ] || { tail -n 5 $(BUILD)/crossings-$$bench-$$corner.log; exit 1; }

# calibration runs over the values of one stimulus variable: variable, values, corner, folder
define cal_runs
	@for value in $(2); do \
		command="$(1)=$$value signoff sim signoff/husvec.toml cal --corner $(3) --samples 0 --out $(BUILD)/$(4)/$$value"; \
		echo "$$command"; \
		eval "$$command" || exit 1; \
	done
endef

# calibration at tt, slow and fast with the LO 20 ns before en, 100 ns after en, and through a restart
# Each run is a target of its own, so that make -j9 lo-timing runs them side by side.
LO_TIMING_RUNS := $(foreach corner,tt slow fast,$(foreach case,lo_early lo_late lo_restart,lo-timing.$(corner).$(case)))
.PHONY: $(LO_TIMING_RUNS)
lo-timing: $(LO_TIMING_RUNS)
$(LO_TIMING_RUNS): all
	HUSVEC_CAL_CASE=$(word 3,$(subst ., ,$@)) signoff sim signoff/husvec.toml cal --corner $(word 2,$(subst ., ,$@)) \
		--samples 0 --out $(BUILD)/lo_timing/$(word 2,$(subst ., ,$@))/$(word 3,$(subst ., ,$@))

# comparator input 93 ns after each code step of the search against its value 1 us after it,
# the four steps in parallel
SETTLING_CORNERS ?= tt
settling: all
	@for corner in $(SETTLING_CORNERS); do \
		for step in 1 2 3 4; do \
			echo "HUSVEC_SETTLING_STEP=$$step signoff sim benches/settling.toml settling --corner $$corner"; \
			HUSVEC_SETTLING_STEP=$$step signoff sim benches/settling.toml settling --corner $$corner --samples 0 \
				--out $(BUILD)/settling/$$corner-$$step > $(BUILD)/settling-$$corner-$$step.log 2>&1 & \
		done; \
		wait; \
		for step in 1 2 3 4; do \
			grep -E "^settling $$corner: .*error_mv=" $(BUILD)/settling-$$corner-$$step.log || { tail -n 5 $(BUILD)/settling-$$corner-$$step.log; exit 1; }; \
		done; \
	done

# start-up from a 1 ns and a 10 us supply ramp at tt, slow and fast, each run a target of its own
$(BUILD)/ramps/startup_1ns.sp: benches/startup.sp
	mkdir -p $(dir $@)
	sed -e 's/^\.param tramp=.*/.param tramp=1n/' $< > $@

$(BUILD)/ramps/startup_10us.sp: benches/startup.sp
	mkdir -p $(dir $@)
	sed -e 's/^\.param tramp=.*/.param tramp=10u/' -e 's/^tran 0.5n 2u /tran 0.5n 12u /' -e 's/at=1.5u/at=11.5u/' $< > $@

RAMP_RUNS := $(foreach corner,tt slow fast,$(foreach ramp,1ns 10us,startup-ramps.$(ramp).$(corner)))
.PHONY: startup-ramps $(RAMP_RUNS)
startup-ramps: $(RAMP_RUNS)
$(RAMP_RUNS): all $(BUILD)/ramps/startup_1ns.sp $(BUILD)/ramps/startup_10us.sp
	@ramp=$(word 2,$(subst ., ,$@)); corner=$(word 3,$(subst ., ,$@)); \
	signoff sim benches/ramps.toml startup_$$ramp --corner $$corner --samples 0 \
		--out $(BUILD)/ramps/$$ramp-$$corner > $(BUILD)/ramps/$$ramp-$$corner.log 2>&1; \
	status=$$?; grep -E "^startup_$$ramp $$corner:" $(BUILD)/ramps/$$ramp-$$corner.log; \
	[ $$status -eq 0 ] || { tail -n 5 $(BUILD)/ramps/$$ramp-$$corner.log; exit 1; }

# calibration at typical with the clock at four phases of the LO
clock-phases: all
	$(call cal_runs,HUSVEC_CLOCK_PHASE,0 0.25 0.5 0.75,tt,clock_phases)

# datasheet plots from named runs, by default the last sign-off run and the runs below
PLOT_SPEC ?= $(BUILD)/signoff/husvec/spec
PLOT_RUN ?= sign-off run of $(shell git rev-parse --short HEAD)
PLOT_CAL ?= $(BUILD)/cal_trace
PLOT_CAL_RUN ?= cal bench, tt, $(shell cat $(PLOT_CAL)/commit 2>/dev/null)
PLOT_MODEL ?= $(BUILD)/model-mc/samples.csv
PLOT_MODEL_RUN ?= model-mc, tt, $(shell git rev-parse --short HEAD)
plots:
	tclsh tools/plots.tcl $(PLOT_SPEC)/sweep/tt "sweep bench, tt, $(PLOT_RUN)" doc/plots
	tclsh tools/plot_noise.tcl $(PLOT_SPEC) "$(PLOT_RUN)" doc/plots
	@if [ -f $(PLOT_CAL)/spec/cal/tt/cal_trace.txt ]; then \
		echo "tclsh tools/plot_cal.tcl $(PLOT_CAL)/spec/cal/tt"; \
		tclsh tools/plot_cal.tcl $(PLOT_CAL)/spec/cal/tt "$(PLOT_CAL_RUN)" doc/plots || exit 1; \
	else \
		echo "no calibration trace in $(PLOT_CAL), cal_trace.png not redrawn (make cal-trace)"; \
	fi
	@if [ -f $(PLOT_MODEL) ]; then \
		echo "tclsh tools/plot_model.tcl $(PLOT_MODEL)"; \
		tclsh tools/plot_model.tcl $(PLOT_MODEL) "$(PLOT_MODEL_RUN)" doc/plots || exit 1; \
	else \
		echo "no $(PLOT_MODEL), model_imbalance.png not drawn (make model-mc)"; \
	fi

# calibration at typical that keeps its trace for the datasheet
.PHONY: cal-trace
cal-trace: all
	signoff sim signoff/husvec.toml cal --corner tt --samples 0 --out $(PLOT_CAL)
	git describe --always --dirty > $(PLOT_CAL)/commit

# model calibration over 200 mismatch samples at typical, with their table for the datasheet
MODEL_MC_JOBS ?= 4
model-mc: all
	signoff sim signoff/husvec.toml model --corner tt --samples 200 -j $(MODEL_MC_JOBS) --out $(BUILD)/model-mc/run
	tclsh tools/model_samples.tcl $(BUILD)/model-mc/run/spec/model $(BUILD)/model-mc/samples.csv

# measurement tests
test:
	tclsh tests/all.tcl

# sign-off of every configuration
check: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		/usr/bin/time -f "signoff run $$config: %U s user CPU, %S s system, %e s wall" \
			signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD) spec

# calibration logic bench in Icarus and Verilator, and its reset test in Icarus
.PHONY: logic reset
logic:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic /usr/bin/time -f "logic bench: %U s user CPU, %S s system, %e s wall" \
		tclsh benches/logic.tcl | tee $(BUILD)/logic/logic.out
	grep -qx "failures = 0" $(BUILD)/logic/logic.out

reset:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic /usr/bin/time -f "reset test: %U s user CPU, %S s system, %e s wall" \
		tclsh benches/reset.tcl | tee $(BUILD)/logic/reset.out
	grep -qx "unknown_outputs = 0" $(BUILD)/logic/reset.out

# stock flow on the calibration logic, routed and timed at slow and fast
.PHONY: flow
flow:
	mkdir -p $(BUILD)/flow
	/usr/bin/time -f "flow: %U s user CPU, %S s system, %e s wall" \
		tclsh flow/run.tcl | tee $(BUILD)/flow/flow.out
	grep -qE "^setup_slack_ns = [0-9]" $(BUILD)/flow/flow.out
	grep -qE "^hold_slack_ns = [0-9]" $(BUILD)/flow/flow.out
	grep -qx "violations = 0" $(BUILD)/flow/flow.out
