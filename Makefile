ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/murdel.toml

# The benches run python3 from PATH, so the project's own environment goes first.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
RANGE ?= hi

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
COSIM := build/cosim/dwa_cosim.so

ifeq ($(RANGE),hi)
RANGE_LO := 0
else ifeq ($(RANGE),lo)
RANGE_LO := 1
else
$(error RANGE must be hi or lo, not '$(RANGE)')
endif

.PHONY: all netlist cosim typ corners sine transfer trim-map mc dac-ramp test layout model check-model dwa flow datasheet ci-budget power clean

all: netlist cosim

# PYTHON ENVIRONMENT
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# NETLISTS
netlist: $(NETLISTS) build/integ1.spice

# xschem wants a writable ~/.xschem, and parallel runs keep their undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# The drawn core is signed off as one cell, so its schematic carries its leaves with it.
CORE_LEAVES := build/xschem/ota1.spice build/xschem/rin.spice build/xschem/dac1_unit.spice

build/integ1.spice: $(CORE_LEAVES) spice/integ1.spice
	cat $(CORE_LEAVES) spice/integ1.spice > $@

# DWA CO-SIMULATION LIBRARY
# vlnggen names its library after the first argument ending in .v, and Verilator reads
# .v files as SystemVerilog by default, so the sources are copied under that suffix.
cosim: $(COSIM)

$(COSIM): rtl/dwa.sv rtl/dwa_cosim.sv
	@mkdir -p build/cosim
	rm -rf build/cosim/work && mkdir -p build/cosim/work
	cp rtl/dwa_cosim.sv build/cosim/work/dwa_cosim.v
	cp rtl/dwa.sv build/cosim/work/dwa.v
	cd build/cosim/work && ngspice vlnggen dwa_cosim.v dwa.v > vlnggen.log 2>&1
	@test -f build/cosim/work/dwa_cosim.so || { cat build/cosim/work/vlnggen.log >&2; echo "error: vlnggen built no library" >&2; exit 1; }
	cp build/cosim/work/dwa_cosim.so $@

# BENCHES
# The benches run on the extracted integ1 core. SCHEMATIC=1 runs them on its schematic, which
# takes about a third of the time.
SCHEMATIC ?=
ifneq ($(filter-out 1,$(SCHEMATIC)),)
$(error SCHEMATIC must be 1 or unset, not '$(SCHEMATIC)')
endif
VIEW := $(if $(SCHEMATIC),--schematic,)
CORE := $(if $(SCHEMATIC),,build/layout/integ1.mag)
RUN_SUFFIX := $(if $(SCHEMATIC),_schematic,)

typ: netlist cosim $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) dc --corner tt $(VIEW)

corners: netlist cosim $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) dc --at range_lo=$(RANGE_LO) $(VIEW)

# TONE ON TRANSISTORS
# N=2048 is a quick look; the record is N=8192. RELTOL and MAX_STEP set the simulator's tolerance
# (default 1e-4 and 25 ns; the dc bench's 1e-3 and 50 ns moved the SNDR by 1.5 dB).
N ?= 2048
AMP ?= -3
CORNER ?= tt
RELTOL ?=
MAX_STEP ?=
TOLERANCES := $(if $(RELTOL),--at reltol=$(RELTOL),) $(if $(MAX_STEP),--at max_step=$(MAX_STEP),)
TOLERANCE_SUFFIX := $(if $(RELTOL),_reltol$(RELTOL),)$(if $(MAX_STEP),_step$(MAX_STEP),)
sine: netlist cosim $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) sine --corner $(CORNER) --at range_lo=$(RANGE_LO) --at clocks=$(N) --at amp=$(AMP) \
		$(TOLERANCES) $(VIEW) -j 1 --out build/sine/$(CORNER)_$(RANGE)_$(N)$(RUN_SUFFIX)$(TOLERANCE_SUFFIX)

# DC TRANSFER
# -0.9 to +0.9 of full scale in steps of 0.1, both ranges, about 40 CPU-minutes a run.
TRANSFER_CORNERS ?= tt,ss_hot,ff_hot
transfer: netlist cosim $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) transfer --corner $(TRANSFER_CORNERS) --at range_lo=0,1 $(VIEW) \
		--out build/transfer$(RUN_SUFFIX)

# TRIM MAP
# The map comes from transistor runs, so it is rerun after any change to the loop.
JOBS ?= 1
trim-map: netlist cosim $(VENV)/installed
	$(PYTHON) -m tools.trim_map --jobs $(JOBS)

mc: netlist $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) offset match --samples 30 $(VIEW)

# DAC UNITS ON A SUPPLY RAMP
# Both ramp lengths, with the selects following vdd and held at 0. An extracted corner takes
# about 2 CPU-minutes, most of it in the 1 us ramp.
DAC_RAMP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_fast_rc,ff_slow_rc
dac-ramp: netlist $(CORE) $(VENV)/installed
	signoff sim $(CONFIG) dac_ramp --corner $(DAC_RAMP_CORNERS) --at ramp=1e-6,1e-3 --at select=0,1 \
		$(VIEW) -j 1 --out build/dac_ramp$(RUN_SUFFIX)

test: netlist cosim $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# LAYOUT
# Magic runs in batch with no input, so a Tcl error ends the run, and the size line that the
# script prints last shows that it got to the end.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integ1.mag netlist $(VENV)/installed
	signoff run signoff/integ1.toml

build/layout/integ1.mag: layout/integ1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/integ1.tcl < /dev/null > magic.log 2>&1
	@grep -q '^integ1 ' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; echo "error: Magic did not finish integ1" >&2; rm -f $@; exit 1; }

# ERROR-AND-NOISE MODEL
# The bench characterises the blocks at the corner, runs the trim procedure on the model's own
# loop and prints the tone figures of both ranges. CODE= fixes the trim code, NOISE=0 leaves
# the input-referred noise out, as in a transistor run.
CODE ?=
NOISE ?= 1
model: netlist $(CORE) $(VENV)/installed
	$(PYTHON) benches/model_report.py --range '$(RANGE)' --amp '$(AMP)' --corner '$(CORNER)' \
		--code '$(CODE)' --noise '$(NOISE)' $(VIEW)

# The planted Rz fault's own test: the model at tt on the schematic core must reach row
# sndr_hi's 78 dB.
check-model: netlist $(VENV)/installed
	$(PYTHON) benches/model_report.py --range hi --corner tt --noise 0 --schematic --at-least 78

# DWA LOGIC
dwa: $(VENV)/installed
	signoff sim $(CONFIG) dwa_tb dwa_reset -j 1 --out build/dwa

# DWA THROUGH THE STOCK FLOW
flow:
	bash flow/dwa.sh

# DATASHEET
# RUN names the sign-off run whose folders SIGNOFF holds (murdel/ and integ1/), for example
# RUN="CI of 1a2b3c4". The model's plots rerun the model from that run's parameter files.
# MODEL, with MODEL_RUN naming it, takes the model's parameter files from another run of the
# model bench, for when the model no longer reads the sign-off's own.
SIGNOFF ?= build/signoff
RUN ?=
MODEL ?=
MODEL_RUN ?=
datasheet: $(VENV)/installed
	$(PYTHON) tools/datasheet.py --signoff '$(SIGNOFF)' --run '$(RUN)' --model '$(MODEL)' --model-run '$(MODEL_RUN)'

# CPU TABLE OF A SIGN-OFF RUN
# Writes the table of seconds per bench and corner into doc/ci_budget.rst, from the same
# folders as the datasheet.
ci-budget:
	python3 tools/ci_budget.py --signoff '$(SIGNOFF)' --run '$(RUN)'

# Mean supply current of each block at tt with the clock running, written to doc/power.csv
power: netlist $(VENV)/installed
	$(PYTHON) benches/power.py

clean:
	rm -rf build/xschem build/cosim build/signoff build/work build/layout build/extracted build/model build/dwa build/flow build/trim_runs
