# Sulwick wake-up receiver baseband: build, benches and tests.
# Netlists are built from the xschem leaves into build/xschem/ (never committed).
# `make BENCH` runs one bench at one corner while designing (CORNER=tt by default).

SHELL   := /bin/bash
ROOT    := $(abspath .)
CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/sulwick.toml
LEAVES  := bias envdet opamp pga_core comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := gain loop thd noise decode34 decode14 powerup supply
BLOCK_BENCHES := bias_dc envdet_tran opamp_ac pga_ac comparator_dc

.PHONY: all netlists demo test signoff $(BENCHES) $(BLOCK_BENCHES) clean

all: netlists

netlists: $(NETLISTS)

# One xschem run per leaf; each writes build/xschem/<leaf>.spice as a .subckt.
# A hierarchical leaf (pga_core holds opamp) is netlisted with its children inside.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(ROOT)/build/xschem -N $*.spice xschem/$*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*" >&2; exit 1; }

# One bench at one corner, for designing: make gain CORNER=ss_cold
$(BENCHES) $(BLOCK_BENCHES): netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
