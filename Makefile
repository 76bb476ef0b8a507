NGSPICE ?= ngspice
PYTHON ?= python3
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

CTRL_SO := build/rtl/santrimsar_ctrl.so
TRIM_SO := build/trim/trim_stimulus.so

.PHONY: rtl cosim logic test

rtl: $(CTRL_SO) $(TRIM_SO)

# vlnggen takes its shim from the first sourcepath entry that has one
$(CTRL_SO): rtl/santrimsar_ctrl.sv rtl/cosim/verilator_shim.cpp
	rm -rf build/rtl
	mkdir -p build/rtl/shim
	cp rtl/cosim/verilator_shim.cpp build/rtl/shim/
	ln -s $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp build/rtl/shim/
	ln -s ../../rtl/santrimsar_ctrl.sv build/rtl/santrimsar_ctrl.v
	echo 'set sourcepath = ( $(CURDIR)/build/rtl/shim $(NGSPICE_SCRIPTS) )' > build/rtl/.spiceinit
	cd build/rtl && $(NGSPICE) -b vlnggen -- --top-module santrimsar_ctrl -Wno-DECLFILENAME \
		santrimsar_ctrl.v > vlnggen.log 2>&1 || true
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

# the trim bench holds the controller and its stimulus in one library
$(TRIM_SO): benches/trim_stimulus.sv rtl/santrimsar_ctrl.sv rtl/cosim/verilator_shim.cpp
	rm -rf build/trim
	mkdir -p build/trim/shim
	cp rtl/cosim/verilator_shim.cpp build/trim/shim/
	ln -s $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp build/trim/shim/
	ln -s ../../benches/trim_stimulus.sv build/trim/trim_stimulus.v
	ln -s ../../rtl/santrimsar_ctrl.sv build/trim/santrimsar_ctrl.v
	echo 'set sourcepath = ( $(CURDIR)/build/trim/shim $(NGSPICE_SCRIPTS) )' > build/trim/.spiceinit
	cd build/trim && $(NGSPICE) -b vlnggen -- --top-module trim_bench -Wno-DECLFILENAME \
		trim_stimulus.v santrimsar_ctrl.v > vlnggen.log 2>&1 || true
	test -f $@ || { cat build/trim/vlnggen.log; exit 1; }

cosim: $(CTRL_SO)
	mkdir -p build/cosim
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/ctrl_cosim.sp > build/cosim/ctrl_cosim.sp
	cd build/cosim && $(NGSPICE) -b ctrl_cosim.sp > ctrl_cosim.log 2>&1
	grep -E '^[a-z_0-9]+ = ' build/cosim/ctrl_cosim.log
	grep -q '^cosim_failures = 0$$' build/cosim/ctrl_cosim.log

logic:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/santrimsar_ctrl.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module trim_bench benches/trim_stimulus.sv rtl/santrimsar_ctrl.sv
	$(PYTHON) tests/logic/run_logic.py --check

test: logic cosim
	$(PYTHON) -m pytest -q tests

.PHONY: flow

flow:
	$(PYTHON) benches/flow.py

.PHONY: convert ramp

convert: $(CTRL_SO)
	signoff sim signoff/santrimsar.toml convert --corner typical --samples 0

RAMP_RUN := build/signoff/santrimsar.sim.ramp/spec/ramp/typical
ramp: $(CTRL_SO)
	signoff sim signoff/santrimsar.toml ramp --corner typical --samples 0
	$(PYTHON) benches/ramp_report.py $(RAMP_RUN) \
		--command "signoff sim signoff/santrimsar.toml ramp --corner typical --samples 0"

.PHONY: crossings crossing-runs

CROSSINGS := slow_hot fast_hot_low slow_passives_low fast_passives_high
BENCHES ?= decide sample trim startup convert
JOBS ?= 2
TIME ?= /usr/bin/time

# decide's row sweeps both temperature ends at every corner, so each crossing is pinned to its own
temp_slow_hot := 85
temp_fast_hot_low := 85
temp_slow_passives_low := -40
temp_fast_passives_high := 85

crossing_command = signoff sim benches/crossings.toml $(1) --corner $(2)$(if $(filter decide,$(1)), --at temp=$(temp_$(2))) \
	--samples 0 -j 1 --out build/crossings/$(2)/$(1)
crossing_run = $(call crossing_command,$(notdir $(1)),$(patsubst %/,%,$(dir $(1))))

crossings: rtl
	rm -rf build/crossings
	$(MAKE) -j$(JOBS) crossing-runs
	$(PYTHON) benches/crossings_report.py benches/crossings.toml build/crossings doc/crossings.rst

crossing-runs: $(foreach bench,$(BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(corner)/$(bench).status))

# a run that misses a row or fails still leaves its status for the report
build/crossings/%.status:
	mkdir -p $(@D)
	echo '$(call crossing_run,$*)' > build/crossings/$*.command
	$(TIME) -f '%U %S' -o build/crossings/$*.time $(call crossing_run,$*) > build/crossings/$*.log 2>&1; \
		echo $$? > $@
