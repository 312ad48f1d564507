# napquad: benches, sign-off and measurement tests

PYTHON ?= python3
SIGNOFF = signoff
CONFIG = signoff/napquad.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test tools unit signoff osc sim stdlib crossings spectra agc-sweep plots datasheet layout model clean

test: tools unit signoff

tools:
	scripts/install-tools

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a failure in one still runs the others
signoff: layout model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# one bench at one corner while designing: make sim BENCH=ota CORNER=ss_cold
osc: layout model
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

sim: layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole circuit at tt through the kit's standard ngspice library; CI runs it after signoff
stdlib: tools
	scripts/stdlib

# block benches and osc at the crossings, outside CI; rewrites doc/crossings.md
crossings: layout model
	$(PYTHON) scripts/crossings.py

# datasheet plots from their own osc runs at the sign-off corners; rewrites doc/plots/
plots: layout model
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -r requirements-plots.txt
	$(PYTHON) scripts/plots.py

# characteristics table of doc/datasheet.md from the last signoff run of every configuration
datasheet:
	$(PYTHON) scripts/datasheet.py

# long runs of the Verilog-A model at each corner, outside CI: each reruns the model bench for the cards
# (model/napquad_CORNER.mod) and rewrites its own section of doc/model-records.md
spectra: layout model
	$(PYTHON) scripts/model_records.py spectra

agc-sweep: layout model
	$(PYTHON) scripts/model_records.py agc-sweep

# core layout from the kit's device generators; magic writes beside its working folder
layout: tools
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl < /dev/null

# the Verilog-A model, compiled by OpenVAF for ngspice's OSDI
model: build/model/napquad.osdi

build/model/napquad.osdi: model/napquad.va
	mkdir -p build/model
	openvaf model/napquad.va -o $@

clean:
	rm -rf build
