# kawmodulator build, simulation and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists python signoff test crossings clean

all: netlists python

# measurement code needs NumPy
python:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@test -s $@

build/xschem:
	mkdir -p $@

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; done; exit $$status

test: netlists
	$(PYTHON) -m pip install -q -r requirements-test.txt
	$(PYTHON) -m pytest -q tests

# Each block's shortest bench at the crossings of the ranges, outside CI.
# Writes doc/crossings.md; the runs take about an hour on three cores.
crossings: netlists
	$(PYTHON) -m kawmod.crossings

clean:
	rm -rf build
