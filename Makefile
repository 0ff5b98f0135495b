# Dual-band LNA build and checks

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIM := build/signoff
TYPICAL := build/typical

.PHONY: all venv test typical signoff pending clean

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
