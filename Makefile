# hastyhold build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LEAVES := hh_bootsw hh_sampnet hh_ota hh_cmfb hh_bias hh_clkgen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist lut size test typical signoff crossings clean

all: netlist size

# Python packages for the tools and tests
setup: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# netlist each leaf schematic as a subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# device tables and sizing
lut: build/dsr/lut.npz

build/dsr/lut.npz: dsr/lut.py | setup
	$(PYTHON) -m dsr.lut --out $@

size: build/dsr/sizing.csv

build/dsr/sizing.csv: build/dsr/lut.npz dsr/*.py dsr/seeds.toml
	$(PYTHON) -m dsr.size --lut build/dsr/lut.npz --out $@

test: setup netlist size
	$(PYTHON) -m pytest -q tests

# whole track-and-hold at the typical corner, with its held samples
typical: setup netlist
	signoff sim signoff/hastyhold.toml func --corner tt
	@grep -h -E "^held at|^[a-z_]+ = " build/signoff/hastyhold.sim.func/spec/func/tt/run.log build/signoff/hastyhold.sim.func/spec/func/tt/post.log

signoff: setup netlist
	signoff run signoff/hastyhold.toml

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSINGS := ff_hot_low_rclow ff_hot_low_rchigh ss_hot_rclow ff_cold_rchigh
CROSSING_BENCHES := func ota loop stress

crossings: setup netlist
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $$corner"; \
		signoff sim signoff/crossings/hastyhold.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
		cat build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

clean:
	rm -rf build
