CELLS := tacref_core tacref_ota tacref_rnet tacref_rout tacref_bias tacref_startup
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/tacref.toml
CORE_CONFIG := signoff/core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
SEEDS ?= 40
JOBS ?= 8

# the signoff corner that carries each process, with its resistor and capacitor skew
corner_name = $(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_hot,$(CORNER)))

.PHONY: all netlist layout drc lvs pex png sim mc test signoff clean

all: netlist layout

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

drc: layout netlist
	signoff run $(CORE_CONFIG) --only drc

lvs: layout netlist
	signoff run $(CORE_CONFIG) --only lvs

# the copy and temperature rows on the resistance-extracted core, at every corner
pex: layout netlist
	signoff extract $(CONFIG) tacref_core
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) tc --corner $$corner -j $(JOBS) --out build/pex/$$corner/tc || exit 1; \
	  signoff sim $(CONFIG) copy --corner $$corner --at range=0,1 -j $(JOBS) --out build/pex/$$corner/copy || exit 1; \
	done

png: layout
	$(PYTHON_EXE) layout/draw_png.py build/layout/tacref_core.gds doc/tacref_core.png

sim: netlist
	signoff sim $(CONFIG) tc psrr --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) -j $(JOBS) --out build/sim
	signoff sim $(CONFIG) copy --corner $(corner_name) --at vdd=$(VDD) --at temp=$(TEMP) --at range=0,1 -j $(JOBS) --out build/sim

mc: netlist
	signoff sim $(CONFIG) startup --corner slow_cold --samples $(SEEDS) -j $(JOBS) --out build/mc

test:
	python3 -m pytest -q tests

signoff: netlist layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

clean:
	rm -rf build
