NGSPICE ?= ngspice
PYTHON ?= python3
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

CTRL_SO := build/rtl/santrimsar_ctrl.so

.PHONY: rtl cosim logic test

rtl: $(CTRL_SO)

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

cosim: $(CTRL_SO)
	mkdir -p build/cosim
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/ctrl_cosim.sp > build/cosim/ctrl_cosim.sp
	cd build/cosim && $(NGSPICE) -b ctrl_cosim.sp > ctrl_cosim.log 2>&1
	grep -E '^[a-z_0-9]+ = ' build/cosim/ctrl_cosim.log
	grep -q '^cosim_failures = 0$$' build/cosim/ctrl_cosim.log

logic:
	verilator --lint-only -Wall -Wno-DECLFILENAME rtl/santrimsar_ctrl.sv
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
