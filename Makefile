CELLS := tacref_core tacref_ota tacref_rnet tacref_rout tacref_bias tacref_startup
DRAWN := tacref_core tacref_ota tacref_rnet tacref_rout tacref_bias tacref_startup
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/%.png)
CONFIG := signoff/tacref.toml
CORE_CONFIG := signoff/core.toml
PEX_CONFIG := signoff/pex.toml
LEAF_CONFIGS := signoff/core.toml signoff/ota.toml signoff/rnet.toml signoff/rout.toml signoff/bias.toml signoff/startup.toml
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

layout: $(LAYOUTS)

# magic carries on at its prompt after a script error, so stdin is closed and the GDS is checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

$(OSDI): model/tacref.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the fit and its comparison with the transistors at one corner, over -40 to 125 C at codes -8, 0 and +7
model: netlist layout $(OSDI)
	signoff sim $(CONFIG) model --corner $(corner_name) --at vdd=$(VDD) --out build/model/fit

# the trim study on the model, with its tap and fitted step, at each corner's mismatch samples, too long
# for CI, with its record in doc/trim.md; signoff's verdict on the samples is not used, since a sample's
# blocks and its transistor runs draw their mismatch apart, but a sample that gave no fit fails the study
trim: netlist layout $(OSDI)
	for corner in slow_cold tt fast_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --samples $(SEEDS) -j $(JOBS) --out build/trim/$$corner; \
	done; \
	python3 model/trim.py build/trim --output doc/trim.md

drc: layout netlist
	status=0; for config in $(LEAF_CONFIGS); do signoff run $$config --only drc || status=1; done; exit $$status

lvs: layout netlist
	status=0; for config in $(LEAF_CONFIGS); do signoff run $$config --only lvs || status=1; done; exit $$status

# the copy and temperature rows on the core extracted with wire resistance, at every corner
pex: layout netlist
	signoff run $(PEX_CONFIG)

png: $(PICTURES)

# a 64-colour palette keeps each picture small; the kit's layer colours need fewer
doc/%.png: build/layout/%.gds layout/draw_png.py
	$(PYTHON_EXE) layout/draw_png.py $< $@
	python3 -c "import sys; from PIL import Image; Image.open(sys.argv[1]).convert('P', palette=Image.ADAPTIVE, colors=64).save(sys.argv[1])" $@

# reads the last signoff run of each configuration, and runs one only where none is there yet
REPORTS := $(foreach config,$(LEAF_CONFIGS) $(PEX_CONFIG) $(CONFIG),build/signoff/$(basename $(notdir $(config)))/report.json)

build/signoff/%/report.json: | netlist layout $(OSDI)
	signoff run signoff/$*.toml

datasheet: $(PICTURES) $(REPORTS)
	python3 doc/datasheet.py

sim: netlist layout $(OSDI)
	signoff sim $(CONFIG) tc psrr --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) -j $(JOBS) --out build/sim/dc
	signoff sim $(CONFIG) copy --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) --at range=0,1 -j $(JOBS) --out build/sim/copy

# mismatch and crossings run outside CI on the schematic netlists, as recorded in doc/design_notes.md.
# signoff sim judges every row of a bench at the corner it runs, rows of other corners and the 15 us
# start-up budget of the extracted leaves included, so a run's exit status is not used; each run
# fails the target unless it prints its mismatch figures
define mc_run
signoff sim $(CONFIG) $(2) --schematic --corner $(3) $(4) --samples $(SEEDS) -j $(JOBS) --out build/mc/$(1) \
  > build/mc/$(1).log 2>&1; cat build/mc/$(1).log; \
grep -q "^$(2) $(3)[^:]* mismatch: .*$(5)=[^,]*(sigma" build/mc/$(1).log \
  || { echo "make mc: the $(1) run printed no sigma of $(5)" >&2; status=1; }
endef

mc: netlist layout $(OSDI)
	mkdir -p build/mc
	status=0; \
	$(call mc_run,slow_cold,startup,slow_cold,,vref_dev_pct); \
	$(call mc_run,ss_125,startup,slow_cold,--at temp=125,vref_dev_pct); \
	$(call mc_run,ff_-40,startup,fast_hot,--at temp=-40,vref_dev_pct); \
	$(call mc_run,func_slow_cold,func,slow_cold,,vref_v); \
	exit $$status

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
	status=0; for config in $(LEAF_CONFIGS) $(PEX_CONFIG) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
