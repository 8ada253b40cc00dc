# Liaison build, simulation and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
LONE_MIM_SIZES ?= 25 14 22.2 22 21.06 18.6 13.1
BENCH ?= carrier
RUN ?= build/signoff/liaison
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_cold_low_cap,ff_hot_high_cap
CROSSING_BENCHES := startup trim trim_no_overlap carrier ook wake powerdown settle bias_block trim_block prescaler
# NETLIST=--schematic runs the crossings on the core's schematic in place of its layout
NETLIST ?=

.PHONY: all transmitter layout model fcal-flow picture pin-map lone-mim sim crossings long calibrate sweeps plots test pytest signoff \
	pending bench-times spiceinit clean

all: transmitter

# whole transmitter at the typical corner
transmitter: layout model
	signoff sim signoff/liaison.toml carrier ook --corner tt

# drawn core and the whole macro with its LEF abstract
CORE_SCRIPTS := layout/core.tcl layout/colpitts.tcl layout/tail.tcl layout/trim_bank.tcl layout/match.tcl

layout: build/layout/core.gds build/layout/liaison.gds

build/layout/core.gds: $(CORE_SCRIPTS)
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl < /dev/null
	test -s $@

build/layout/liaison.gds: layout/liaison.tcl layout/shapes.tcl layout/bias.tcl layout/driver.tcl layout/trim_gates.tcl \
  layout/prescaler.tcl layout/tap.tcl $(CORE_SCRIPTS)
	mkdir -p build/layout
	$(MAGIC) layout/liaison.tcl < /dev/null
	test -s $@
	test -s build/layout/liaison.lef

# envelope model for ngspice
model: build/model/liaison.osdi

build/model/liaison.osdi: model/liaison.va
	mkdir -p build/model
	openvaf $< -o $@

# calibration logic through the stock OpenROAD flow, with its slack at the slow and fast corners
fcal-flow:
	$(PYTHON) -m liaison.fcal_flow

# layout picture for the documents
picture: layout
	$(KLAYOUT_PYTHON) layout/render.py build/layout/core.gds doc/core_layout.png \
	  build/layout/liaison.gds doc/macro_layout.png

# macro outline and pin table in the datasheet, from the LEF
pin-map: layout
	$(PYTHON) -m liaison.pin_map --lef build/layout/liaison.lef --spice cells/liaison.spice \
	  --datasheet doc/datasheet.md --commit $$(git rev-parse --short HEAD)

# MIM overlap of lone units as Magic extracts it, and its area and edge coefficients
lone-mim:
	mkdir -p build/lone_mim
	LONE_MIM_DIR=build/lone_mim LONE_MIM_SIZES="$(LONE_MIM_SIZES)" $(MAGIC) layout/lone_mim.tcl \
	  < /dev/null > build/lone_mim/magic.log 2>&1
	grep '^lone_mim' build/lone_mim/magic.log
	grep -q '^lone_mim area_ff_per_um2' build/lone_mim/magic.log

# one bench at one corner, while designing
sim: layout model
	signoff sim signoff/liaison.toml $(BENCH) --corner $(CORNER)

# shortest bench of each block at the crossings of the specification's ranges
crossings: layout model
	@status=0; signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings $(NETLIST) || status=1; \
	$(PYTHON) crossings/table.py build/crossings $(if $(NETLIST),schematic,extracted) \
	  "make crossings$(if $(NETLIST), NETLIST=$(NETLIST))" || status=1; \
	exit $$status

# records too long for CI, on the envelope model: pseudo-random patterns, the spectrum and
# calibrations at 32.768 kHz
long: layout model
	$(PYTHON) -m liaison.long

# a calibration on the extracted macro at tt with 8 MHz and WINDOW 6, outside CI; its first
# STEPS decisions of five
STEPS ?= 2
calibrate: layout model
	$(PYTHON) -m liaison.long --macro $(STEPS)

# transistor sweeps for the datasheet: every trim code, power against supply and temperature,
# and the load pull of the antenna
sweeps: layout model
	$(PYTHON) -m liaison.sweeps

# datasheet curves and tables from the named runs
plots:
	$(PYTHON) -m liaison.plots

test: layout model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, then the open items, which signoff run does not print
# The three run side by side, because the core's and the macro's checks fit in the idle cores of
# the transmitter's planted faults; each prints its log when all are done.
signoff:
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(SIGNED); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNED); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@printf '\n== Open items (signoff/pending)\n'
	@cat signoff/pending

# minutes of one core per bench of the last signoff run (RUN= another output folder)
bench-times:
	$(PYTHON) -m liaison.bench_times $(RUN)

# ngspice start-up file for running a bench by hand from benches/
spiceinit: benches/.spiceinit

benches/.spiceinit:
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' \
	  "setcs sourcepath = ( \$$sourcepath $(KIT_MODELS) )" > $@

clean:
	rm -rf build benches/.spiceinit benches/*.txt
