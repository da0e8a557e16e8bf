# kawmodulator build, simulation and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists python layout extracted signoff test crossings mismatch mismatch-bench dac_units flow dwacells plots offset offset_cm clean

all: netlists python layout extracted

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

# Magic gives every drawn finger a transistor of its own, and the benches
# simulate the copy with the parallel ones merged
extracted: build/extracted/int1core_merged.spice

build/extracted/int1core_merged.spice: build/layout/int1core.gds spice/int1core.sp kawmod/merge.py $(NETLISTS)
	signoff extract signoff/int1core.toml int1core
	$(PYTHON) -m kawmod.merge build/extracted/int1core.spice $@

signoff: netlists layout extracted
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; done; exit $$status

test: netlists
	$(PYTHON) -m pip install -q -r requirements-test.txt
	$(PYTHON) -m pytest -q tests

# Each block's shortest bench at the crossings of the ranges, outside CI.
# Writes doc/crossings.md; the runs take about an hour on three cores.
# BENCHES="ota1_ac noise" reruns some of them and keeps the others' results,
# from their run folders or else from the page. CROSSINGS_CORES sets the
# simulations run at once.
CROSSINGS_CORES ?= 3
crossings: netlists layout extracted
	CROSSINGS_CORES=$(CROSSINGS_CORES) $(PYTHON) -m kawmod.crossings $(BENCHES)

# Mismatch: 20 fixed-seed samples of each offset bench at three corners,
# outside CI (OTA1's bench takes minutes a sample). Writes doc/mismatch.md.
mismatch: netlists layout extracted
	signoff sim signoff/mismatch/mismatch.toml ota1_offset cmp_offset ota2_offset \
		--corner tt,ss_cold,ff_hot -j 3 --out build/mismatch > build/mismatch.log; \
		status=$$?; cat build/mismatch.log; \
		$(PYTHON) -m kawmod.mismatchdoc build/mismatch.log build/mismatch > doc/mismatch.md \
		&& test $$status -eq 0

# One bench of the mismatch page alone, for example
# make mismatch-bench MISMATCH_BENCH=cmp_offset. The page keeps the other
# benches' figures from the run that made it, and says so. MISMATCH_CORES
# sets the simulations run at once.
MISMATCH_BENCH ?= cmp_offset
MISMATCH_CORES ?= 2
mismatch-bench: netlists layout extracted
	signoff sim signoff/mismatch/mismatch.toml $(MISMATCH_BENCH) \
		--corner tt,ss_cold,ff_hot -j $(MISMATCH_CORES) --out build/mismatch_$(MISMATCH_BENCH) \
		> build/mismatch_$(MISMATCH_BENCH).log; \
		status=$$?; cat build/mismatch_$(MISMATCH_BENCH).log; \
		$(PYTHON) -m kawmod.mismatchdoc --jobs $(MISMATCH_CORES) --bench $(MISMATCH_BENCH) build/mismatch_$(MISMATCH_BENCH).log \
		build/mismatch_$(MISMATCH_BENCH) doc/mismatch.md > build/mismatch.md \
		&& mv build/mismatch.md doc/mismatch.md && test $$status -eq 0

# int1's DAC unit weights at each corner, which the model takes: measured by
# the bench dac_units on the drawn core and written to model/dac_units.txt,
# which CI's dac_units checks against its own measurement. The table is
# read from each corner's log whatever that comparison printed, and a log
# without the three weights stops it.
dac_units: netlists layout extracted
	-signoff sim signoff/kawmodulator.toml dac_units --corner tt,ss_cold,ff_hot -j 3 \
		--out build/dac_units > build/dac_units.log; cat build/dac_units.log
	$(PYTHON) -m kawmod.dacunits table build/dac_units/spec/dac_units > build/dac_units.txt \
		&& mv build/dac_units.txt model/dac_units.txt

# datasheet plots from a sign-off run's folders (or a signoff sim's)
RUN ?= build/signoff/kawmodulator
plots:
	$(PYTHON) -m pip install -q -r requirements-doc.txt
	$(PYTHON) doc/plots.py $(RUN) doc/plots

# one logic block through the kit's OpenROAD flow, for working by hand
# (make flow FLOW_DESIGN=kawmod_dwa)
FLOW_DESIGN ?= kawmod_cal
flow:
	flow/flow.sh $(FLOW_DESIGN) build/flow/$(FLOW_DESIGN)

# kawmod_dwa's routed cells as a SPICE subcircuit of the kit's standard cells,
# which it includes from the kit. The subcircuit is committed, so the modulator
# runs need no flow run; this target rewrites it after a change to the logic.
DWA_ROUTED := build/flow/kawmod_dwa/results/ihp-sg13g2/kawmod_dwa/base/6_final.v

dwacells: spice/kawmod_dwa.sp

spice/kawmod_dwa.sp: $(DWA_ROUTED) kawmod/dwacells.py
	$(PYTHON) -m kawmod.dwacells $< $@

$(DWA_ROUTED): rtl/kawmod_dwa.sv flow/kawmod_dwa.mk flow/kawmod_dwa.sdc flow/flow.sh
	flow/flow.sh kawmod_dwa build/flow/kawmod_dwa

# Offset after calibration at the three corners alone, the row that CI also
# runs, and at ff_hot with the input common mode at both ends of its range
# (outside CI, about 40 CPU minutes). Each writes its page in doc/.
OFFSET_RUN := signoff sim signoff/kawmodulator.toml offset_cal --corner tt,ss_cold,ff_hot -j 8 --out build/offset
OFFSET_CM_RUN := signoff sim signoff/kawmodulator.toml offset_cal --corner ff_hot --at input_cm=0.5,0.7 -j 8 --out build/offset_cm

offset: netlists layout extracted
	$(OFFSET_RUN) > build/offset.log; status=$$?; cat build/offset.log; \
		$(PYTHON) -m kawmod.offsetdoc offset build/offset.log build/offset "$(OFFSET_RUN)" > doc/offset.md \
		&& test $$status -eq 0

offset_cm: netlists layout extracted
	$(OFFSET_CM_RUN) > build/offset_cm.log; status=$$?; cat build/offset_cm.log; \
		$(PYTHON) -m kawmod.offsetdoc offset_cm build/offset_cm.log build/offset_cm "$(OFFSET_CM_RUN)" > doc/offset_cm.md \
		&& test $$status -eq 0

clean:
	rm -rf build
