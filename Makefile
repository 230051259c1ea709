CORNER ?= tt
SEEDS ?= 20
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

.PHONY: all netlist sim psr code0 readout test measure-tests signoff pending layout cal model clean

all: netlist

netlist: build/channel.spice

build/channel.spice: xschem/channel.sch $(wildcard xschem/*.sym) xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh

sim: netlist
	$(SIGNOFF) sim signoff/biquad.toml bandpass thd --corner $(CORNER) -j $(JOBS)

psr: netlist
	$(SIGNOFF) sim signoff/biquad.toml psr -j $(JOBS)

code0: netlist
	mkdir -p runs
	$(SIGNOFF) sim signoff/biquad.toml code0 --corner $(CORNER) -j $(JOBS) | tee runs/code0_$(CORNER).txt

readout: netlist
	mkdir -p runs
	$(SIGNOFF) sim signoff/biquad.toml readout --corner $(CORNER) -j $(JOBS) | tee runs/readout_$(CORNER).txt
	grep -h "^current" build/signoff/biquad.sim.readout/spec/readout/$(CORNER)/run.log >> runs/readout_$(CORNER).txt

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
