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
BENCHES := gain loop thd noise decode34 decode14 decode34_hi decode14_lo powerup supply settle_on nosettle rangeswitch traffic traffic75 traffic25 overload overload5 carrier75 model_thd
BLOCK_BENCHES := bias_dc envdet_tran opamp_ac pga_ac comparator_dc pga_hd dcpath

.PHONY: all deps netlists model demo test check results crossings spans spots sweeps plots mismatch traffic-mismatch resolution tolerance signoff $(BENCHES) $(BLOCK_BENCHES) clean

all: netlists model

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

# Verilog-A model of the chain
model: build/model/sulwick.osdi

build/model/sulwick.osdi: model/sulwick.va
	@mkdir -p build/model
	openvaf $< -o $@

# One bench at one corner, for designing: make gain CORNER=ss_cold
$(BENCHES) $(BLOCK_BENCHES): netlists layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Python packages that the measurement code, its tests and the demo import.
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The main job: the whole chain decodes the pattern at typical in both ranges; writes build/demo/decode_tt.png.
demo: deps netlists layout
	$(PYTHON) -m sulwick.demo

# Each block's shortest bench once at the crossing corners (bench/crossings.toml), outside CI.
# One run folder a job; eight jobs at once. Results: build/crossings/*.log, recorded in doc/crossings.md.
CROSS_CORNERS := ff_lv_hot ff_lv_cold ss_rc_low ff_rc_high
CROSS_BENCHES := bias_dc envdet_tran pga_ac comparator_dc decode34
crossings: deps netlists
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P 8 -L 1 sh -c 'signoff sim bench/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; head -n 1 build/crossings/$$0.$$1.log'

# Each range's ends after traffic long enough for steady state (bench/spans.toml), outside CI.
# Results: build/spans.log, recorded in doc/spans.md.
spans: deps netlists layout
	signoff run bench/spans.toml > build/spans.log 2>&1; tail -n 30 build/spans.log

# 30 mismatch samples of the offsets and the hysteresis at each corner (bench/mismatch.toml), outside CI.
# Results: build/mismatch.log, recorded in doc/mismatch.md.
mismatch: deps netlists layout
	signoff run bench/mismatch.toml > build/mismatch.log 2>&1; tail -n 30 build/mismatch.log

# 75 % traffic under 30 mismatch samples at ff_hot (bench/traffic_mismatch.toml), outside CI.
# Results: build/traffic-mismatch.log, recorded in doc/mismatch.md.
traffic-mismatch: deps netlists layout
	signoff run bench/traffic_mismatch.toml > build/traffic-mismatch.log 2>&1; tail -n 30 build/traffic-mismatch.log

# Each carrier-resolved bench at its tstep and at half of it, at every corner (bench/resolution.toml), outside CI.
# Results: build/resolution.log, recorded in doc/resolution.md.
resolution: deps netlists layout
	signoff run bench/resolution.toml > build/resolution.log 2>&1; tail -n 30 build/resolution.log

# carrier75 with ngspice's default tolerances at tt and ff_hot (bench/tolerance.toml), outside CI.
# Results: build/tolerance.log, recorded in doc/resolution.md.
tolerance: deps netlists layout
	signoff run bench/tolerance.toml > build/tolerance.log 2>&1; tail -n 30 build/tolerance.log

# Decode spot runs at 35, 45 and 60 mV in both ranges at each corner (bench/spots.toml), outside CI.
# One run folder for each range and corner; four jobs at once. Results: build/spots/*.log, recorded in doc/spots.md.
SPOT_CORNERS := tt ss_cold ss_hot ff_hot
spots: deps netlists layout
	@mkdir -p build/spots
	@for b in decode34 decode14; do for c in $(SPOT_CORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim bench/spots.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/spots/$$0.$$1 > build/spots/$$0.$$1.log 2>&1; status=$$?; \
	    grep -E "^(decode|row)" build/spots/$$0.$$1.log; exit $$status'

# The model's long records at each corner (sulwick/sweep.py), outside CI: each corner's fit by the model_thd
# bench, three at once; then, three ngspice runs at once, margins against traffic duty, recovery against
# burst length, the amplitude sweep and recovery against burst amplitude, each margin beside the transistor
# row of the same corner in the signoff run folders TRANSISTORS (default: that of make signoff).
# A fit that fails leaves its corner out; the sweep then says so and fails after writing the rest.
# Results: build/sweeps/records/sweep.csv and transistors.csv, four plots in doc/plots/, and
# doc/model-records.md, which the sweep writes.
TRANSISTORS ?= build/signoff/sulwick
sweeps: deps netlists layout model
	@mkdir -p build/sweeps
	@for c in tt ss_cold ss_hot ff_hot; do echo $$c; done | \
	  xargs -P 3 -I{} sh -c 'rm -rf build/sweeps/fit.{}; signoff sim $(CONFIG) model_thd --corner {} --samples 0 -j 1 \
	    --out build/sweeps/fit.{} > build/sweeps/fit.{}.log 2>&1; tail -n 2 build/sweeps/fit.{}.log' || true
	$(PYTHON) -m sulwick.sweep build/sweeps --out build/sweeps/records -j 3 --plots doc/plots \
	  --doc doc/model-records.md $(foreach d,$(TRANSISTORS),--transistors $(d))

# Datasheet curves at typical into doc/plots/ by sulwick/plots.py; decode_tt.png comes from make demo.
# One run folder a bench under build/plots/, three ngspice runs at once. plot_loop is in bench/plots.toml.
PLOT_RUNS := signoff/sulwick.toml:thd signoff/sulwick.toml:noise signoff/sulwick.toml:overload bench/plots.toml:plot_loop
plots: deps netlists layout
	@mkdir -p build/plots
	@for run in $(PLOT_RUNS); do echo "$${run%%:*} $${run#*:}"; done | \
	  xargs -P 3 -L 1 sh -c 'signoff sim $$0 $$1 --corner tt --samples 0 --out build/plots/$$1 \
	    > build/plots/$$1.log 2>&1 || { cat build/plots/$$1.log; exit 1; }; head -n 1 build/plots/$$1.log'
	$(PYTHON) -m sulwick.plots --runs build/plots --out doc/plots --corner tt

# The results tables of README.md and doc/datasheet.md from the report.json of the last signoff runs
# (make check or make signoff) in RESULTS (default build/signoff).
RESULTS ?= build/signoff
results: deps
	$(PYTHON) -m sulwick.results --run signoff/pga_core.toml $(RESULTS)/pga_core/report.json \
	  --run signoff/sulwick.toml $(RESULTS)/sulwick/report.json README.md doc/datasheet.md

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model
	signoff run $(CONFIG)

# What CI runs: the tests, signoff run on every configuration in signoff/, then the pending list
# (printed whatever came before). SIGNOFF OPEN exits 0 (all that fails is pending); FAIL and ERROR,
# or a last line that is not a verdict, fail the check.
check: deps netlists layout model
	@set -u; fail=0; \
	$(PYTHON) -m pytest -q tests || fail=1; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config > $$log 2>&1; status=$$?; cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || fail=1 ;; *) fail=1 ;; esac; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending || fail=1; \
	exit $$fail

# Layout of pga_core drawn by layout/pga_core.tcl in Magic into build/layout/ (GDS and .mag);
# its picture for the datasheet by layout/render_png.py (KLayout) into doc/plots/.
.PHONY: layout layout-png
layout:
	magic -dnull -noconsole -rcfile $${PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core.tcl </dev/null
	@test -s build/layout/pga_core.gds || { echo "magic wrote no build/layout/pga_core.gds" >&2; exit 1; }

# Pictures of the xschem leaves into doc/schematics/ (xschem's SVG export drawn by Pillow).
.PHONY: schematics-png
schematics-png: deps
	$(PYTHON) xschem/export_png.py doc/schematics

layout-png: layout
	klayout -zz -r layout/render_png.py -rd gds=build/layout/pga_core.gds -rd png=doc/plots/pga_core_layout.png

clean:
	rm -rf build
