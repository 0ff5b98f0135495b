# Dual-band LNA build and checks

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIM := build/signoff
TYPICAL := build/typical

.PHONY: all venv test typical signoff pending clean tune crossings montecarlo

all: test typical

# Python environment for the post scripts, tests and plots
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest tests

# Main job at the typical corner: Touchstone file and the S21, S11 and NF plot
typical: venv
	signoff sim signoff/lna.toml sparam --corner tt
	signoff sim signoff/lna.toml noise --corner tt
	$(PY) -m termdualband.plot $(SIM)/lna.sim.sparam/spec/sparam/tt/lna.s2p \
		$(SIM)/lna.sim.noise/spec/noise/tt/noise.txt $(TYPICAL)

signoff: venv
	signoff run signoff/lna.toml

# Matching search over the corners on the extracted core, outside CI; prints the values to
# type into circuits/
tune: venv layout
	$(PY) -m termdualband.tune --layout build/layout/lna_core.gds

# Crossings of the supply, temperature and passives ranges, outside CI
crossings: venv
	signoff run crossings/lna_crossings.toml || true
	$(PY) -m termdualband.tables crossings build/signoff/lna_crossings/spec/values.csv \
		crossings/lna_crossings.toml doc/crossings.md

# Mismatch yield over 200 fixed-seed samples at tt, outside CI
montecarlo: venv
	signoff run montecarlo/lna_montecarlo.toml || true
	$(PY) -m termdualband.tables montecarlo build/signoff/lna_montecarlo/spec/values.csv \
		montecarlo/lna_montecarlo.toml doc/montecarlo.md

# Drawn core: GDS from the kit's PCells, and its plot for the documents
# The PCell library writes its preprocessed modules to a fixed name in TMPDIR, so each build
# takes its own to avoid a race between fault copies built at the same time.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
.PHONY: layout layout-png
layout: build/layout/lna_core.gds
build/layout/lna_core.gds: layout/lna_core.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) -B layout/lna_core.py $@

layout-png: layout
	klayout -zz -r layout/lna_core_plot.py \
		-rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png

pending:
	@cat signoff/pending

clean:
	rm -rf build
