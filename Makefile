# whittlestep build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists arrays main test clean

all: netlists cosim layout

# Python packages that the benches and tests import
setup:
	python3 -m pip install --quiet numpy scipy pytest

arrays:
	python3 scripts/write_arrays.py

# Whole oscillator at the typical corner, with its progress every 5 ns
main: setup all
	python3 scripts/main_job.py

# Unit tests beside the drawn array's short configuration, then the whole
# oscillator on every core. The oscillator's rows start the benches in the
# order of the locked limits, so the tuning runs, the longest serial chain,
# get a core from the start only when every core is free for them. No more
# ngspice processes than cores run at once.
test: setup all
	signoff run -j 3 signoff/fine_array.toml > build/fine_array.log 2>&1 & array=$$!; \
	    python3 -m pytest -q tests; tests_status=$$?; \
	    wait $$array; array_status=$$?; \
	    cat build/fine_array.log; \
	    test $$tests_status -eq 0 || exit 1; \
	    signoff run -j $$(nproc) signoff/whittlestep.toml; status=$$?; \
	    test $$status -eq 0 && test $$array_status -eq 0

netlists: $(NETLISTS) build/netlists/fine_core.spice

# Netlist each leaf schematic as a subcircuit. xschem exits 1 with no netlist
# where HOME has no .xschem folder, so the folder is made first.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(dir $@) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

clean:
	rm -rf build

# Decoder co-simulation library for d_cosim
# vlnggen names the library after the first source ending in .v, so the
# wrapper is copied under that name. Verilator orders the ports of the model
# by width, and the pin lists in benches/include/decoder_cosim.inc follow that
# order, so the build stops if it changes. d_cosim resolves a relative library
# path from the folder ngspice runs in, so the model card written here holds
# the absolute path and is included by the fragment.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/decoder_cosim.so
COSIM_CARD := $(COSIM_DIR)/decoder_cosim.model
COSIM_PORTS := in,8,0 row0,15,0 row1,15,0 row2,15,0 row3,15,0 row4,15,0 row5,15,0 row6,15,0 row7,14,0
# Clock-to-output delay of the co-simulated registers
COSIM_DELAY := 100p

.PHONY: cosim

cosim: $(COSIM_LIB) $(COSIM_CARD)

$(COSIM_LIB): rtl/decoder.sv rtl/decoder_cosim.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/decoder_cosim.sv $(COSIM_DIR)/decoder_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath rtl/decoder.sv) decoder_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@ports="$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM_DIR)/decoder_cosim_obj_dir/inputs.h \
	    $(COSIM_DIR)/decoder_cosim_obj_dir/outputs.h | tr '\n' ' ')"; \
	    test "$$ports" = "$(COSIM_PORTS) " || { echo "unexpected port order: $$ports"; rm -f $@; exit 1; }

$(COSIM_CARD): $(COSIM_LIB) Makefile
	printf '%s\n' '* decoder d_cosim card' \
	    '.model decoder_cosim d_cosim simulation="$(abspath $(COSIM_LIB))" delay=$(COSIM_DELAY)' > $@

# Capacitance map of one fine unit over bias, swing and corner. It takes about
# 4 minutes on 3 cores and stays outside CI.
.PHONY: unit-map

unit-map: build/netlists/fine_unit.spice
	python3 -m whittlestep.unit_map

# Fine array core: layout drawn by Magic with the kit's device generators,
# and its LVS schematic (the unit subcircuit followed by the core)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-image

layout: build/gds/fine_core.gds build/netlists/fine_core.spice

build/gds/fine_core.gds: layout/fine_core.tcl
	@mkdir -p build/gds build/magic
	cd build/magic && FINE_CORE_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > fine_core.log 2>&1 \
	    || { tail -20 fine_core.log; exit 1; }
	@grep "^fine_core:" build/magic/fine_core.log
	@test -s $@

build/netlists/fine_core.spice: build/netlists/fine_unit.spice spice/fine_core.spice
	cat $^ > $@

layout-image: build/gds/fine_core.gds
	$(KLAYOUT_PYTHON) scripts/layout_image.py $< doc/img/fine_core.png

# Shortest bench of each block at the crossings of the supply, temperature
# and passive ranges. It takes about 15 minutes on 3 cores and stays outside CI.
.PHONY: crossings

crossings: netlists
	python3 scripts/crossings.py

# Supply pushing of the whole oscillator at every corner, as CI runs it,
# about 8 CPU-minutes a corner
.PHONY: pushing

pushing: all
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/whittlestep.toml pushing --corner $$corner --out build/signoff/pushing_$$corner || exit 1; \
	done

# Operating point of the core at coarse 0 and 63 at every corner, as CI
# runs it, about 25 s a corner
.PHONY: oppoint

oppoint: all
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/whittlestep.toml oppoint --corner $$corner --out build/signoff/oppoint_$$corner || exit 1; \
	done

# Fine array sweep on the 4 ps grid against a 1 ps control, codes 0 to 32
# at tt on the schematic. It takes about 10 CPU-minutes and stays outside CI.
ARRAY_CONTROL_COMMON ?= 0.6

.PHONY: array-control

array-control: build/netlists/fine_core.spice
	python3 scripts/array_control.py --common $(ARRAY_CONTROL_COMMON)

# Run-in of the block runs: the bank copies and the array at codes 0, 64
# and 127 read after run-ins of 1 to 16 ns at tt on the schematic. It takes
# about 10 CPU-minutes and stays outside CI.
BLOCKS_COMMON ?= 0.6

.PHONY: blocks-run-in

blocks-run-in: build/netlists/fine_core.spice build/netlists/coarse_cell.spice
	python3 scripts/blocks_run_in.py --common $(BLOCKS_COMMON)

# One block run at tt on the schematic: the seven bank copies, the 64-code
# steps and the array range. It takes about 3 CPU-minutes and stays outside CI.
.PHONY: blocks-reading

blocks-reading: build/netlists/fine_core.spice build/netlists/coarse_cell.spice
	python3 scripts/blocks_reading.py --common $(BLOCKS_COMMON)

# Frequency settling after a kick at every corner. It takes about 10 minutes
# a corner and stays outside CI.
.PHONY: settling

settling: all
	for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/whittlestep.toml settling --corner $$corner --out build/signoff/settling_$$corner || exit 1; \
	done
