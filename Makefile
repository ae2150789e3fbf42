CONFIG := signoff/tetlo.toml
BENCHES := osc tune ccnf negres loop noise
BENCH ?= osc
CORNER ?= tt

.PHONY: all typical sim test check-netlist signoff lock clean block

all: test typical

# every bench at typical, without the mismatch samples
typical:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

check-netlist:
	tclsh scripts/check_netlist.tcl netlist/*.spice

# the whole sign-off, as ci runs it
signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build

# a block deck by hand: make block DECK=tune CORNER=ss_cold
DECK ?= tune
block:
	tclsh scripts/header.tcl $(CORNER) build/hand
	SPICE_USERINIT_DIR=build/hand ngspice -b benches/block/$(DECK).spice
