# Nagsteer build and sign-off
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= /tmp/nagsteer-pip-cache

.PHONY: all signoff swcore test pytest seq flow array layout extracted crossings margin-samples

all: signoff

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $(PY)

signoff: $(PY) extracted flow
	signoff run signoff/nagsteer.toml

# Four runs at a time: an ngspice run of the drawn core takes 3.5 to 5 GB, and eight at once ran
# the machine out of memory.
swcore: $(PY) layout
	signoff run signoff/swcore.toml -j 4

pytest: $(PY)
	$(PY) -m pytest -q measure/tests

# The sequencer's Icarus bench (RTL), and its flow: routed on sky130hd, checked, and written as
# SPICE into build/flow/nagsteer_seq.spice for the top level
seq:
	bash tb/run.sh build/seq
	@grep -q "^seq_failures = 0$$" build/seq/sim.log && grep -q "^reset_unknown = 0$$" build/seq/sim.log

flow:
	bash flow/run.sh build/flow

test: pytest seq flow swcore signoff

# cells/nagsteer_array.spice is generated; rerun after editing the generator.
array:
	python3 cells/gen_array.py > cells/nagsteer_array.spice

# Draw the switch core into a clean build/layout; Magic's own log is build/layout/draw.log.
layout:
	rm -rf build/layout build/extracted
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/nagsteer_swcore.tcl > draw.log 2>&1
	@if grep -q "^Error" build/layout/draw.log || ! test -s build/layout/nagsteer_swcore.mag; then tail -n 20 build/layout/draw.log; exit 1; fi
	@echo "layout: wrote build/layout/nagsteer_swcore.mag"

# Extract the drawn core and merge its parallel fingers: the netlist every nagsteer bench runs.
extracted: layout
	signoff extract signoff/swcore.toml
	python3 layout/merge_fingers.py build/extracted/nagsteer_swcore.spice build/layout/nagsteer_swcore.merged.spice

# Run each block's shortest bench once at the crossings of the specification's ranges (outside CI);
# the logs land in build/crossings.
CROSSINGS := x_ss_hv_cold x_ff_lv_hot x_ff_hv_cold x_ss_rc_low x_ff_rc_high
CROSSING_BENCHES := startup fullscale margin latch dtiming zout powerdown glitch wakeup tails
crossings: $(PY) extracted
	rm -rf build/crossings
	mkdir -p build/crossings
	for config in nagsteer swcore; do \
	  { echo 'include = "signoff/'$$config'.toml"'; echo 'name = "crossings-'$$config'"'; cat benches/crossings.corners; } > build/crossings/$$config.toml; \
	done
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench $$corner"; \
	    signoff sim build/crossings/nagsteer.toml $$bench --corner $$corner --out build/crossings/run.$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 & \
	  done; \
	  signoff sim build/crossings/swcore.toml swspread --corner $$corner --out build/crossings/run.swspread.$$corner > build/crossings/swspread.$$corner.log 2>&1 & \
	  wait; \
	done
	grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.log

# Run the margin bench over the 30 mismatch samples at ss_hot once (outside CI); the table lands in
# build/margin. MARGIN_CONFIG names the configuration it extends.
MARGIN_CONFIG ?= signoff/nagsteer.toml
margin-samples: $(PY) extracted
	rm -rf build/margin
	mkdir -p build/margin
	{ echo 'include = "$(MARGIN_CONFIG)"'; echo '[[spec]]'; \
	  echo 'name = "margin_samples"'; echo 'figure = "margin.margin_min_mv"'; echo 'min = 100.0'; \
	  echo 'unit = "mV"'; echo 'samples = 30'; echo 'corners = ["ss_hot"]'; \
	  echo 'reason = "the corner with the least headroom, once outside CI"'; \
	  echo 'about = "smallest vds - vdsat of the current path, worst of 30 mismatch samples"'; } > build/margin/margin.toml
	signoff sim build/margin/margin.toml margin --corner ss_hot --samples 30 -j $(MARGIN_JOBS) --out build/margin/run > build/margin/margin.log 2>&1 || { tail -n 20 build/margin/margin.log; exit 1; }
	grep "margin" build/margin/margin.log
MARGIN_JOBS ?= 4
