CORNER ?= tt
SEEDS ?= 20
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist core sim psr code0 readout crossings test measure-tests signoff pending layout logic flow cal cal-run model model-records datasheet clean

all: netlist

CORE_SOURCES = cells/int2.spice cells/pair.spice cells/transconductor.spice cells/follower.spice cells/divider.spice cells/inverter.spice cells/nor2.spice

netlist: build/channel.spice build/core.spice

build/channel.spice: xschem/channel.sch $(wildcard xschem/*.sym) xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh

# the drawn core is integrator 2 flattened without its estimated wire loads, which its
# extraction replaces; cells/core.spice is its committed copy
build/core.spice: $(CORE_SOURCES) scripts/flatten.tcl Makefile
	mkdir -p build
	tclsh scripts/flatten.tcl -drop 'xw*' $@ core int2 $(CORE_SOURCES)

core: build/core.spice
	cp build/core.spice cells/core.spice

sim: netlist
	$(SIGNOFF) sim signoff/biquad.toml bandpass thd --corner $(CORNER) -j $(JOBS)

psr: netlist
	$(SIGNOFF) sim signoff/biquad.toml psr -j $(JOBS)

code0: netlist layout
	mkdir -p runs
	$(SIGNOFF) sim runs/records.toml code0 --corner $(CORNER) -j $(JOBS) --out build/signoff/records | tee runs/code0_$(CORNER).txt

readout: netlist layout
	mkdir -p runs
	$(SIGNOFF) sim runs/records.toml readout --corner $(CORNER) -j $(JOBS) --out build/signoff/records | tee runs/readout_$(CORNER).txt
	grep -h "^current" build/signoff/records/spec/readout/$(CORNER)/run.log >> runs/readout_$(CORNER).txt

crossings:
	mkdir -p runs build
	@status=0; commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	$(SIGNOFF) sim runs/crossings.toml startup loop transfer ladder comparator_offset dac_steps \
	  --corner ss_1v8,ff_1v4,ss_passives_low,ff_passives_high -j $(JOBS) \
	  --out build/signoff/crossings > build/crossings.log 2>&1 || status=1; \
	{ echo "Schematic runs of signoff sim runs/crossings.toml on commit $$commit: ss_1v8 is ss at 1.8 V and 0 C with res and cap high, ff_1v4 is ff at 1.4 V and 70 C with res and cap low, ss_passives_low is ss at 1.4 V and 0 C with res and cap low, ff_passives_high is ff at 1.8 V and 70 C with res and cap high."; \
	  cat build/crossings.log; } > runs/crossings.txt; \
	cat runs/crossings.txt; exit $$status

measure-tests:
	tclsh tests/run.tcl

signoff: netlist layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-tests signoff pending

layout: build/core.spice
	mkdir -p build/layout
	rm -f build/layout/core.gds
	cp build/core.spice build/layout/core_schematic.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png 800

# reset test and self-checking bench of the calibration logic in Icarus, each printing its count
LOGIC_DIR = $(or $(SIGNOFF_DIR),build/logic)

logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp rtl/cal_engine.sv tests/logic/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset.vvp
	iverilog -g2012 -o $(LOGIC_DIR)/bench.vvp rtl/cal_engine.sv model/biquad.sv tests/logic/cal_engine_tb.sv
	vvp -n $(LOGIC_DIR)/bench.vvp +params=tests/cases/model_nominal.params

# the stock flow on the calibration logic, to routing, into build/flow or SIGNOFF_DIR
flow:
	bash flow/run.sh

# the model bench at one corner, and its table of every code
MODEL_DIR = build/signoff/model/spec/model/$(CORNER)

# the table is printed whether or not every code meets its row
model: netlist layout
	@status=0; \
	$(SIGNOFF) sim signoff/biquad.toml model --corner $(CORNER) --out build/signoff/model || status=1; \
	cat $(MODEL_DIR)/table.txt; exit $$status

# tones at every code and a long run at code 0 on the parameters of the model bench, outside CI
model-records:
	-$(MAKE) model
	test -s $(MODEL_DIR)/model.params
	vvp -n $(MODEL_DIR)/model.vvp +params=$(MODEL_DIR)/model.params +out=$(MODEL_DIR)/tones.txt +mode=tone
	vvp -n $(MODEL_DIR)/model.vvp +params=$(MODEL_DIR)/model.params +out=$(MODEL_DIR)/settle.txt +mode=settle +span=65536 +first=0 +last=0
	mkdir -p runs
	{ echo "Model records at $(CORNER): full-scale (5 uA) tones at 250 Hz x (code + 1), 2048 periods after the settling, and a 5 uA kick at code 0 followed by 65536 periods, on the parameters that signoff sim signoff/biquad.toml model --corner $(CORNER) extracted from block runs (extracted core) on commit $$(git describe --always --dirty)."; \
	  tclsh scripts/records.tcl tones=$(MODEL_DIR)/tones.txt settle=$(MODEL_DIR)/settle.txt amplitude=5e-6; } > runs/model_$(CORNER).txt
	cat runs/model_$(CORNER).txt


# plots of the datasheet from the last whole run of signoff/biquad.toml
datasheet:
	mkdir -p build/datasheet
	tclsh scripts/datasheet.tcl spec=build/signoff/biquad/spec out=doc work=build/datasheet

# the calibration once on transistors, the engine in Icarus through d_cosim
build/cal/cal_cosim.vvp: rtl/cal_engine.sv benches/cal_cosim.sv
	mkdir -p build/cal
	iverilog -g2012 -o $@ benches/cal_cosim.sv rtl/cal_engine.sv

cal-run: netlist layout build/cal/cal_cosim.vvp
	mkdir -p runs
	commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	/usr/bin/time -f "user time %U s, wall time %e s" -o build/cal/time.txt \
	  $(SIGNOFF) sim runs/records.toml cal_run --corner $(CORNER) --out build/signoff/records > build/cal/sim.txt; \
	  status=$$?; { echo "cal_run at $(CORNER), commit $$commit, extracted core"; \
	  cat build/cal/sim.txt build/cal/time.txt; } > runs/cal_run_$(CORNER).txt; \
	  grep -h "^strobe\|^trim_found\|^done_at\|^offset_after_na" build/signoff/records/spec/cal_run/$(CORNER)/run.log >> runs/cal_run_$(CORNER).txt; \
	  cat runs/cal_run_$(CORNER).txt; exit $$status

# the cal bench over SEEDS mismatch samples at one corner, and its table of seeds
CAL_DIR = build/signoff/cal/spec/cal

# the table is printed whether or not every seed meets its row
cal: netlist layout
	@status=0; \
	$(SIGNOFF) sim signoff/biquad.toml cal --corner $(CORNER) --samples $(SEEDS) -j $(JOBS) --out build/signoff/cal || status=1; \
	tclsh scripts/seeds.tcl folder=$(CAL_DIR) corner=$(CORNER) || status=1; exit $$status

clean:
	rm -rf build
