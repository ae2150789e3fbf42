CONFIG := signoff/tetlo.toml
BENCHES := osc tune ccnf negres loop noise closein model
BENCH ?= osc
CORNER ?= tt

.PHONY: all typical sim test check-netlist signoff lock clean block crossings closein-peak layout extract png

all: test typical

# every bench at typical in one call, without the mismatch samples; it exits non-zero
# while any row misses at tt, the open items of signoff/pending among them
typical: extract
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

# one bench at one corner
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

check-netlist:
	tclsh scripts/check_netlist.tcl netlist/*.spice

# the whole sign-off, as ci runs it
signoff: extract
	signoff run $(CONFIG)
	signoff run signoff/tetlo_core.toml

# the shortest benches at the crossings of the ranges, outside ci
CROSSINGS := ss_cold_1v9 ff_hot_1v7 ff_cold_1v9 ff_hot_1v7_high ss_cold_1v9_low ss_hot_1v7_high
CROSSING_BENCHES := negres tune osc
crossings: extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/tetlo.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$corner.$$bench.log 2>&1; \
	    grep -E '^row |error' build/crossings/$$corner.$$bench.log || true; \
	  done; \
	done

# close-in phase noise at the peak vco gain (tt, vtune 0.7 V), outside ci
closein-peak: extract
	signoff sim $(CONFIG) closein --corner tt --at vtune=0.7 --samples 0

lock:
	signoff lock

clean:
	rm -rf build

# a block deck by hand: make block DECK=tune CORNER=ss_cold
DECK ?= tune
block:
	tclsh scripts/header.tcl $(CORNER) build/hand
	SPICE_USERINIT_DIR=build/hand ngspice -b benches/block/$(DECK).spice

# the drawn core: build/layout/tetlo_core.gds and .mag
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tetlo_core.tcl > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@test -s build/layout/tetlo_core.gds || { tail -20 build/layout.log; exit 1; }

# the extracted core with its parallel fingers merged, for the whole-circuit benches
extract: layout
	signoff extract signoff/tetlo_core.toml tetlo_core > build/extract.log 2>&1 \
	  || { tail -20 build/extract.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/tetlo_core.spice build/layout/tetlo_core.merged.spice

# picture of the drawn core for the docs
png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/tetlo_core.gds \
	  -rd png=doc/tetlo_core.png -rd width=900 -rd height=1200 \
	  -rd caption="tetlo_core, make png at $$(git rev-parse --short HEAD)"

# doc/datasheet.md and its plots from build/signoff: make datasheet RUN="signoff run on commit abc1234"
.PHONY: datasheet
datasheet:
	tclsh scripts/datasheet.tcl -build build/signoff "$(RUN)"

# the band calibration logic placed and routed by the openroad flow, in build/flow
.PHONY: flow
flow:
	tclsh flow/run.tcl
