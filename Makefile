# kawmodulator build, simulation and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists python layout signoff test clean

all: netlists python layout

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

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/int1core.gds

# Magic writes rppd without its EXTBlock, so it is added to the GDS after
build/layout/int1core.gds: layout/int1core.tcl layout/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; done; exit $$status

test: netlists
	$(PYTHON) -m pip install -q -r requirements-test.txt
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
