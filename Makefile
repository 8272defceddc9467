# poisevtc make flow

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
HOME ?= /tmp
CORNER ?= tt
CONFIG := signoff/poisevtc.toml
CONFIGS := $(CONFIG) signoff/vtc_core.toml
CELLS := bias ota cmfb fbnet sampler vtc_core arbiter clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
SIM = signoff sim $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUNS = build/signoff/poisevtc.sim
RECORDS := benches/records.toml
RECORD_RUNS := build/records
JOBS ?= 4
COMMIT = $(shell git describe --always --dirty --abbrev=7)
VERILATOR := verilator --binary --timing -Wall -j 2
MODEL_STIMULUS := tests/cases/model_stimulus.txt
MODEL_GARBLED := tests/cases/model_stimulus_garbled.txt

.PHONY: all netlist topcheck sim mc trim model model-test model-fits model-codes model-linearity layout test test-tcl signoff clean drift sensitivity codes conversion

all: netlist

netlist: $(NETLISTS)

# Make the leaf netlists from their schematics
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# The top level netlists its leaves too
build/xschem/poisevtc.spice: $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym)

# Check the drawn top level against the simulated deck
topcheck: build/xschem/poisevtc.spice
	tclsh tcl/topcheck.tcl spice/poisevtc.spice build/xschem/poisevtc.spice

# Run the stepped ramp and show each sample
sim: netlist
	$(SIM) ramp --corner $(CORNER)
	@grep -h -E '^(step|sign_level|conversion_errors|gain|linearity|buffer_gain|track_error|power|reference_start)' $(RUNS).ramp/spec/ramp/$(CORNER)/run.log $(RUNS).ramp/spec/ramp/$(CORNER)/post.log

# Run the fixed-seed mismatch samples of the offset bench
mc: netlist
	$(SIM) offset --corner tt

# Run the production trim at one corner
trim: netlist
	$(SIM) trim --corner $(CORNER)
	@grep -h -E '^(code|trim_code|gain|linearity|step)' $(RUNS).trim/spec/trim/$(CORNER)/command.log

# Fit the model at one corner and compare its gain with the transistors
model: netlist layout
	$(SIM) model --corner $(CORNER)
	@grep -h -E '^[a-z_0-9]+ = ' $(RUNS).model/spec/model/$(CORNER)/command.log

# Fit the model at tt, ss and ff where no fit is kept yet
model-fits: netlist layout
	@for corner in tt ss ff; do \
		[ -f build/model/$$corner/poisevtc_params.svh ] || $(SIM) model --corner $$corner || exit 1; \
	done

# Gain at every trim code, on the model
model-codes: model-fits
	tclsh tcl/model_records.tcl codes tt ss ff

# 501-point sweep over plus and minus 250 mV at the model's trim code, on the model
model-linearity: model-fits
	tclsh tcl/model_records.tcl linearity tt ss ff

# Build the model testbench and the runner that the fit drives, with the tt example
build/model/tb/poisevtc_tb: model/poisevtc.sv model/poisevtc_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --Mdir build/model/tb --top-module poisevtc_tb -o poisevtc_tb $^ > build/model/tb.log 2>&1 \
		|| { cat build/model/tb.log; exit 1; }

build/model/example/poisevtc_params.svh: model/poisevtc_params_tt.svh
	@mkdir -p build/model/example
	cp $< $@

build/model/run/poisevtc_run: model/poisevtc.sv model/poisevtc_run.sv build/model/example/poisevtc_params.svh
	$(VERILATOR) +incdir+build/model/example --Mdir build/model/run --top-module poisevtc_run -o poisevtc_run \
		model/poisevtc.sv model/poisevtc_run.sv > build/model/run.log 2>&1 || { cat build/model/run.log; exit 1; }

# Run the model testbench, then the runner on a short stimulus and on a garbled one
model-test: build/model/tb/poisevtc_tb build/model/run/poisevtc_run
	build/model/tb/poisevtc_tb
	build/model/run/poisevtc_run +stimulus=$(MODEL_STIMULUS) > build/model/stimulus.log 2>&1 \
		|| { cat build/model/stimulus.log; echo "error: the model runner failed on $(MODEL_STIMULUS)"; exit 1; }
	@cat build/model/stimulus.log
	@count=$$(grep -cvE '^[[:space:]]*(#|$$)' $(MODEL_STIMULUS)); \
	lines=$$(grep -c '^conversion [0-9]* code ' build/model/stimulus.log); \
	grep -qx "conversions = $$count" build/model/stimulus.log && [ "$$lines" -eq "$$count" ] \
		|| { echo "error: the runner printed $$lines of $$count conversions"; exit 1; }
	@if build/model/run/poisevtc_run +stimulus=$(MODEL_GARBLED) > build/model/garbled.log 2>&1; then \
		echo "error: the model runner accepted $(MODEL_GARBLED)"; exit 1; fi
	@grep -q 'line 3 is not' build/model/garbled.log \
		|| { cat build/model/garbled.log; echo "error: the model runner failed on $(MODEL_GARBLED) for another reason"; exit 1; }
	@echo "model-test: the runner refused $(MODEL_GARBLED) at its line 3"

# Trim each process at 27 C, then measure the gain at its code from -40 to 85 C
drift: netlist layout
	@echo "drift: production trim at 27 C at tt, ss and ff"
	signoff sim $(RECORDS) trim --corner tt,ss,ff --at temp=27 -j $(JOBS) --out $(RECORD_RUNS)/trim
	@echo "drift: reference current of the bias"
	signoff sim $(CONFIG) biasdc --corner tt,ss,ff --at temp=-40,27,85 -j $(JOBS) --out $(RECORD_RUNS)/biasdc
	@set -e; for process in tt ss ff; do \
		code=$$(tclsh benches/records.tcl code $(RECORD_RUNS)/trim $$process); \
		echo "drift: gain at $$process, code $$code"; \
		echo "signoff sim $(RECORDS) gain --corner $$process --at code=$$code --at temp=-40,27,85 -j $(JOBS) --out $(RECORD_RUNS)/gain_$$process"; \
		signoff sim $(RECORDS) gain --corner $$process --at code=$$code --at temp=-40,27,85 -j $(JOBS) --out $(RECORD_RUNS)/gain_$$process; \
	done
	tclsh benches/records.tcl drift $(RECORD_RUNS) build/drift.txt $(COMMIT)
	python3 doc/plot_drift.py build/drift.txt doc/gain_drift.png

# Move one condition at a time at tt and code 12
sensitivity: netlist layout
	signoff sim $(RECORDS) gain --corner tt --at rsource=0,100,1000 -j $(JOBS) --out $(RECORD_RUNS)/rsource
	signoff sim $(RECORDS) gain --corner tt --at vcm_in=0.8,0.9,1.0 -j $(JOBS) --out $(RECORD_RUNS)/vcm_in
	signoff sim $(RECORDS) gain --corner tt --at track_time=240n,250n,260n -j $(JOBS) --out $(RECORD_RUNS)/track_time
	signoff sim $(RECORDS) gain --corner tt --at vdd=1.62,1.8,1.98 -j $(JOBS) --out $(RECORD_RUNS)/vdd
	tclsh benches/records.tcl sensitivity $(RECORD_RUNS)

# Measure the gain at a few trim codes at tt
codes: netlist layout
	signoff sim $(RECORDS) gain --corner tt --at code=0,8,16,24,31 -j $(JOBS) --out $(RECORD_RUNS)/code
	tclsh benches/records.tcl codes $(RECORD_RUNS)

# Run one conversion at +100 mV and draw it
conversion: netlist layout
	signoff sim $(RECORDS) conversion --corner tt -j 1 --out $(RECORD_RUNS)/conversion
	@cat $(RECORD_RUNS)/conversion/spec/conversion/tt/post.log
	python3 doc/plot_conversion.py $(RECORD_RUNS)/conversion/spec/conversion/tt/conversion.txt doc/conversion.png $(COMMIT)

# Draw vtc_core, check it with Magic's full rules and extract it
layout:
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/check.tcl > check.log 2>&1 || { tail -20 check.log; exit 1; }
	@grep -E '^(layout:|drc|capacitance)' build/layout/check.log
	@grep -q '^drc errors = 0$$' build/layout/check.log || { echo "error: Magic found DRC errors, see build/layout/check.log"; exit 1; }

test-tcl:
	tclsh tests/run.tcl

# Sign off the macro and the drawn core, fail if either fails, and report the CPU time of each
#
# times must run in this shell, not in a command substitution, to see the
# children's time.
signoff: netlist layout
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		times > build/cpu_before.txt; \
		signoff run $$config || status=1; \
		times > build/cpu_after.txt; \
		tclsh tcl/cpu_report.tcl build/signoff/$$name "$$(tail -1 build/cpu_before.txt)" "$$(tail -1 build/cpu_after.txt)" || status=1; \
	done; \
	exit $$status

test: netlist topcheck layout test-tcl model-test signoff

clean:
	rm -rf build
