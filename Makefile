# hosta-charge

CONFIG := signoff/hosta_charge.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_CELLS := $(patsubst layout/%.tcl,build/layout/%.mag,$(LAYOUT_SCRIPTS))

.PHONY: channel test model-test rows signoff layout capm-check crossings stator-offset offset-breakdown inl-order rates datasheet clean

# the channel at the typical corner, on the drawn cells
channel: layout
	signoff sim $(CONFIG) channel --corner tt

# measurement tests and the model's testbench
test: model-test
	$(PYTHON) -m pytest -q tests

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/charge_amplifier_tb.vvp model/charge_amplifier.sv model/charge_amplifier_tb.sv
	vvp -n build/model/charge_amplifier_tb.vvp

# drawn cells, each from its own script
layout: $(LAYOUT_CELLS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout: $*"
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $* was not written, see build/layout/$*.log" >&2; exit 1; }

# block benches and the channel at the crossings outside CI
CROSSING_CORNERS := ss_caplow_cold,ss_caplow_hot,ff_low_cold,ff_low_hot,ff_caphigh_cold,ff_caphigh_hot
CROSSING_BENCHES := ota_cm ota_ac switch_ron driver phase cap_values stability channel
JOBS ?= 2
# A missed row makes signoff sim exit 1; the table is written either way and records it.
crossings: layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  -j $(JOBS) --out build/signoff/crossings; echo "crossings: signoff sim exited $$?"
	$(PYTHON) crossings/table.py build/signoff/crossings/spec doc/crossings.rst \
	  "$$(git describe --always --dirty)"

# offset at dC = 0 with unequal stator parasitics, outside CI
# A missed row makes signoff sim exit 1; the table is written either way.
stator-offset: layout
	signoff sim $(CONFIG) offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
	  --at stator_split=0.0,0.1p,0.2p -j $(JOBS) --out build/signoff/stator; \
	  echo "stator-offset: signoff sim exited $$?"
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/stator_offset.py build/signoff/stator/spec doc/stator_offset.rst \
	  "$$(git describe --always --dirty)"

# offset row's samples by mismatch group, tt at -40 C, outside CI
# A missed row makes signoff sim exit 1; the table is written either way.
BREAKDOWN_SIM := offset --corner tt --samples 30 --at temp=-40
offset-breakdown: layout
	signoff sim $(CONFIG) $(BREAKDOWN_SIM) -j $(JOBS) --out build/signoff/offset_breakdown; \
	  echo "offset-breakdown: signoff sim exited $$?"
	$(PYTHON) doc/offset_breakdown.py build/signoff/offset_breakdown/spec doc/offset_breakdown.rst \
	  "$$(git describe --always --dirty)" "signoff sim $(CONFIG) $(BREAKDOWN_SIM)" -j $(JOBS)

# INL with dC swept in both orders, outside CI
# A missed row makes signoff sim exit 1; the table is written either way.
inl-order: layout
	signoff sim $(CONFIG) inl --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
	  --at direction=1,-1 -j $(JOBS) --out build/signoff/inl_order; \
	  echo "inl-order: signoff sim exited $$?"
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/inl_order.py build/signoff/inl_order/spec doc/inl_order.rst \
	  "$$(git describe --always --dirty)"

# the channel at 250 kS/s, between the rates that the rows judge, outside CI
# A missed row makes signoff sim exit 1; the table is written either way.
rates: layout
	signoff sim $(CONFIG) channel inl settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
	  --at period=4u --at ibias=5u -j $(JOBS) --out build/signoff/rates; \
	  echo "rates: signoff sim exited $$?"
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/rates.py build/signoff/rates/spec doc/rates.rst \
	  "$$(git describe --always --dirty)"

# MIM clearance of every drawn cell, on the GDS that Magic writes
LAYOUT_GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT_SCRIPTS))
capm-check: $(LAYOUT_GDS)
	@failed=0; for gds in $^; do \
	  klayout -b -r checks/capm_clear.drc -rd input=$(CURDIR)/$$gds \
	    -rd report=$(CURDIR)/$${gds%.gds}.capm.lyrdb > $${gds%.gds}.capm.log 2>&1; \
	  status=$$?; grep '^capm_clear' $${gds%.gds}.capm.log; \
	  [ $$status -eq 0 ] || { echo "capm-check: $$gds failed, see $${gds%.gds}.capm.log" >&2; failed=1; }; \
	done; exit $$failed

build/gds/%.gds: build/layout/%.mag
	@mkdir -p build/gds
	echo "load $*; gds write ../gds/$*.gds; quit -noprompt" > build/gds/$*.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../gds/$*.tcl > ../gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "gds: $* was not written, see build/gds/$*.log" >&2; exit 1; }

# datasheet plots, each from its own bench run
datasheet: layout $(LAYOUT_GDS)
	$(PYTHON) doc/plots/make_plots.py -j $(JOBS)

# the datasheet's table of rows, from the folders of a whole sign-off
SIGNOFF_RUNS ?= build/signoff
RUN_LABEL ?= the sign-off run in $(SIGNOFF_RUNS)
rows:
	$(PYTHON) doc/rows.py $(SIGNOFF_RUNS) doc/datasheet.md "$(RUN_LABEL)"

# the whole sign-off
signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
