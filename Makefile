# napquad: benches, sign-off and measurement tests

PYTHON ?= python3
SIGNOFF = signoff
CONFIG = signoff/napquad.toml
CORNER ?= tt

.PHONY: test deps unit signoff osc sim clean

test: deps unit signoff

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=ota CORNER=ss_cold
osc: deps
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
