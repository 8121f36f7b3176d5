CELLS := tacref_core tacref_ota tacref_rnet tacref_rout tacref_bias tacref_startup
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/tacref.toml
CORE_CONFIG := signoff/core.toml
PEX_CONFIG := signoff/pex.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
SEEDS ?= 40
JOBS ?= 8

# the signoff corner that carries each process, with its resistor and capacitor skew
corner_name = $(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_hot,$(CORNER)))

.PHONY: all netlist layout drc lvs pex png datasheet sim mc crossings model trim test signoff clean

OSDI := build/model/tacref.osdi

all: netlist layout $(OSDI)

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/netlist.sh
	bash xschem/netlist.sh $* build/netlist

xschem/tacref_rnet.sch xschem/tacref_rout.sch &: xschem/resistor_strings.py
	python3 xschem/resistor_strings.py

layout: build/layout/tacref_core.gds

# magic carries on at its prompt after a script error, so stdin is closed and the GDS is checked
build/layout/tacref_core.gds: layout/tacref_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tacref_core.tcl < /dev/null
	test -s $@

$(OSDI): model/tacref.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the fit and its comparison with the transistors at one corner, over -40 to 125 C
model: netlist layout $(OSDI)
	signoff sim $(CONFIG) model --corner $(corner_name) --at vdd=$(VDD) --out build/model/fit

# the PTAT ratio trim study on the model at each corner's mismatch samples, too long for CI, with its
# record in doc/trim.md; signoff's verdict on the samples is not used, since a sample's blocks and its
# transistor run draw their mismatch apart, but a sample that gave no fit fails the study
trim: netlist layout $(OSDI)
	for corner in slow_cold tt fast_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --samples $(SEEDS) -j $(JOBS) --out build/trim/$$corner; \
	done; \
	python3 model/trim.py build/trim --output doc/trim.md

drc: layout netlist
	signoff run $(CORE_CONFIG) --only drc

lvs: layout netlist
	signoff run $(CORE_CONFIG) --only lvs

# the copy and temperature rows on the core extracted with wire resistance, at every corner
pex: layout netlist
	signoff run $(PEX_CONFIG)

png: layout
	$(PYTHON_EXE) layout/draw_png.py build/layout/tacref_core.gds doc/tacref_core.png

# reads the last signoff run of each configuration, and runs one only where none is there yet
REPORTS := build/signoff/tacref/report.json build/signoff/pex/report.json build/signoff/core/report.json

build/signoff/tacref/report.json: | netlist layout $(OSDI)
	signoff run $(CONFIG)

build/signoff/pex/report.json: | netlist layout
	signoff run $(PEX_CONFIG)

build/signoff/core/report.json: | netlist layout
	signoff run $(CORE_CONFIG)

datasheet: doc/tacref_core.png $(REPORTS)
	python3 doc/datasheet.py

sim: netlist layout $(OSDI)
	signoff sim $(CONFIG) tc psrr --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) -j $(JOBS) --out build/sim/dc
	signoff sim $(CONFIG) copy --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) --at range=0,1 -j $(JOBS) --out build/sim/copy

# mismatch and crossings run outside CI on the schematic netlists, as recorded in doc/design_notes.md;
# signoff sim judges every row of the func bench at slow_cold, func_iout_typ of tt alone included, so
# the spread run's exit status is not used and its sigma is read from what it prints
mc: netlist layout $(OSDI)
	signoff sim $(CONFIG) startup --schematic --corner slow_cold --samples $(SEEDS) -j $(JOBS) --out build/mc/slow_cold
	signoff sim $(CONFIG) startup --schematic --corner slow_cold --at temp=125 --samples $(SEEDS) -j $(JOBS) --out build/mc/ss_125
	signoff sim $(CONFIG) startup --schematic --corner fast_hot --at temp=-40 --samples $(SEEDS) -j $(JOBS) --out build/mc/ff_-40
	signoff sim $(CONFIG) func --schematic --corner slow_cold --samples $(SEEDS) -j $(JOBS) --out build/mc/func_slow_cold \
	  || echo "make mc: the func run's row verdicts at slow_cold are not used, see the Makefile"

# every run goes ahead past a miss, and the target still fails if any run missed a row or broke;
# the startup_time row states a 10 us ramp, so the 1 ms runs always print it as missed
CROSSINGS := ff_low_supply,ss_res_low,ff_res_high
crossings: netlist layout $(OSDI)
	status=0; \
	signoff sim crossings/crossings.toml tc copy psrr startup func loop_core loop_repl model --schematic \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/corners || status=1; \
	signoff sim $(CONFIG) startup --schematic --samples 40 --at ramp=1m \
	  -j $(JOBS) --out build/crossings/ramp_1ms_cold || status=1; \
	signoff sim $(CONFIG) startup --schematic --corner slow_cold,fast_hot,tt --samples 40 --at ramp=1m --at temp=125 \
	  -j $(JOBS) --out build/crossings/ramp_1ms_hot || status=1; \
	exit $$status

test:
	python3 -m pytest -q tests

signoff: netlist layout $(OSDI)
	signoff run $(CORE_CONFIG)
	signoff run $(PEX_CONFIG)
	signoff run $(CONFIG)

clean:
	rm -rf build
