CORNER ?= tt
SEEDS ?= 20
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

.PHONY: all netlist sim psr test measure-tests signoff pending layout cal model clean

all: netlist

netlist: build/channel.spice

build/channel.spice: xschem/channel.sch $(wildcard xschem/*.sym) xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh

sim: netlist
	$(SIGNOFF) sim signoff/biquad.toml bandpass thd --corner $(CORNER) -j $(JOBS)

psr: netlist
	$(SIGNOFF) sim signoff/biquad.toml psr -j $(JOBS)

measure-tests:
	tclsh tests/run.tcl

signoff: netlist
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-tests signoff pending

layout cal model:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
