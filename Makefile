# hastyhold build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
LEAVES := hh_bootsw hh_sampnet hh_ota hh_cmfb hh_bias hh_clkgen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist lut size test typical signoff signoff-commit datasheet crossings layout layout-png clean

all: netlist size

# Python packages for the tools and tests
setup: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# netlist each leaf schematic as a subcircuit, and the core with its two leaves
netlist: $(NETLISTS) build/netlist/hh_core.spice

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# core schematic for LVS and the benches: hh_core and the leaves it uses, in one file
build/netlist/hh_core.spice: cells/hh_core.spice build/netlist/hh_bootsw.spice build/netlist/hh_sampnet.spice
	cat build/netlist/hh_bootsw.spice build/netlist/hh_sampnet.spice cells/hh_core.spice > $@

# drawn core, written as GDS by Magic in batch
layout: build/layout/hh_core.gds

build/layout/hh_core.gds: layout/hh_core.tcl
	@mkdir -p build/layout/home
	@rm -f $@
	HOME=$(CURDIR)/build/layout/home magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hh_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# picture of the drawn core for the notes
layout-png: build/layout/hh_core.gds
	$(PYTHON_EXE) layout/hh_core_png.py build/layout/hh_core.gds doc/hh_core_layout.png

# device tables (typical, ss 85 C for the switches, ss -40 C for the tail headroom) and sizing
lut: build/dsr/lut.npz build/dsr/lut_ss85.npz build/dsr/lut_ss_cold.npz

build/dsr/lut.npz: dsr/lut.py | setup
	$(PYTHON) -m dsr.lut --out $@

build/dsr/lut_ss85.npz: dsr/lut.py | setup
	$(PYTHON) -m dsr.lut --corner ss --temp 85 --build build/dsr/ss85 --out $@

build/dsr/lut_ss_cold.npz: dsr/lut.py | setup
	$(PYTHON) -m dsr.lut --corner ss --temp -40 --build build/dsr/ss_cold --out $@

size: build/dsr/sizing.csv

build/dsr/sizing.csv: build/dsr/lut.npz build/dsr/lut_ss85.npz build/dsr/lut_ss_cold.npz dsr/*.py dsr/seeds.toml
	$(PYTHON) -m dsr.size --lut build/dsr/lut.npz --slow-lut build/dsr/lut_ss85.npz --slow-cold-lut build/dsr/lut_ss_cold.npz --out $@

test: setup netlist size layout
	$(PYTHON) -m pytest -q tests

# whole track-and-hold at the typical corner, with its held samples
typical: setup netlist layout
	signoff sim signoff/hastyhold.toml func --corner tt
	@grep -h -E "^held at|^[a-z_]+ = " build/signoff/hastyhold.sim.func/spec/func/tt/run.log build/signoff/hastyhold.sim.func/spec/func/tt/post.log

signoff: setup netlist layout signoff-commit
	signoff run signoff/hh_core.toml
	signoff run signoff/hastyhold.toml

# record which commit the sign-off runs on, for the datasheet
signoff-commit:
	@mkdir -p build/signoff && echo "commit $$(git rev-parse --short HEAD) $$(test -z "$$(git status --porcelain)" && echo clean || echo modified)" > build/signoff/commit.txt

# datasheet from the last sign-off run, the sizing and the model
datasheet: setup size
	$(PYTHON) doc/datasheet.py

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSINGS := ff_hot_low_rclow ff_hot_low_rchigh ss_hot_rclow ff_cold_rchigh
CROSSING_BENCHES := func ota loop stress

crossings: setup netlist layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $$corner"; \
		signoff sim signoff/crossings/hastyhold.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
		cat build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

clean:
	rm -rf build
