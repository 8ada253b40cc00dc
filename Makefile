# Liaison build, simulation and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
BENCH ?= carrier
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined

.PHONY: all transmitter sim test pytest signoff spiceinit clean

all: transmitter

# whole transmitter at the typical corner
transmitter:
	signoff sim signoff/liaison.toml carrier ook --corner tt

# one bench at one corner, while designing
sim:
	signoff sim signoff/liaison.toml $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNED); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ngspice start-up file for running a bench by hand from benches/
spiceinit: benches/.spiceinit

benches/.spiceinit:
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' \
	  "setcs sourcepath = ( \$$sourcepath $(KIT_MODELS) )" > $@

clean:
	rm -rf build benches/.spiceinit benches/*.txt
