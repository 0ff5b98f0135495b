# Dual-band LNA build and checks

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIM := build/signoff
TYPICAL := build/typical

.PHONY: all venv test typical signoff pending clean tune tune-cascode tune-reuse crossings \
	montecarlo model sequencer two-tone two-tone-4mhz compression flow rtl datasheet wakeup-table \
	bench-times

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
typical: venv joined
	signoff sim signoff/lna.toml sparam --corner tt
	signoff sim signoff/lna.toml noise --corner tt
	$(PY) -m termdualband.plot $(SIM)/lna.sim.sparam/spec/sparam/tt/lna.s2p \
		$(SIM)/lna.sim.noise/spec/noise/tt/noise.txt $(TYPICAL)

signoff: venv joined rtl
	signoff run signoff/lna.toml

# Matching searches of both versions, outside CI; each prints the values to type into circuits/
tune: tune-cascode tune-reuse

# Cascode version over the corners and the two hot low-supply crossings on the joined extraction
tune-cascode: venv joined
	$(PY) -m termdualband.tune --layout build/layout/lna_core.gds \
		--extracted build/extracted/lna_core_joined.spice --crossings

# Current-reuse version over the five corners and its four crossings, from the values in circuits/,
# on the joined extraction of the drawn core, whose own values (Cm, Cmd, Rmd) it then leaves alone.
# REUSE_VIEW= (empty) runs the schematic and searches those too.
REUSE_VIEW ?= --layout build/layout/lna_reuse_core.gds --extracted build/extracted/lna_reuse_core_joined.spice
tune-reuse: venv joined
	$(PY) -m termdualband.tune --version reuse --crossings --from-circuit $(REUSE_VIEW)

# Crossings of the supply, temperature and passives ranges of both versions, outside CI
crossings: venv joined
	signoff run crossings/lna_crossings.toml || true
	signoff run crossings/lna_reuse_crossings.toml || true
	$(PY) -m termdualband.tables crossings \
		build/signoff/lna_crossings/spec/values.csv crossings/lna_crossings.toml \
		build/signoff/lna_reuse_crossings/spec/values.csv crossings/lna_reuse_crossings.toml \
		doc/crossings.md

# Mismatch yield of both versions over 200 fixed-seed samples at tt, outside CI
montecarlo: venv joined
	signoff run montecarlo/lna_montecarlo.toml || true
	signoff run montecarlo/lna_reuse_montecarlo.toml || true
	$(PY) -m termdualband.tables montecarlo \
		build/signoff/lna_montecarlo/spec/values.csv montecarlo/lna_montecarlo.toml \
		build/signoff/lna_reuse_montecarlo/spec/values.csv montecarlo/lna_reuse_montecarlo.toml \
		doc/montecarlo.md

# Drawn cores: GDS from the kit's PCells with the description of g1's path beside each
# (NAME_g1.json, read by termdualband.gate_path), m's feed beside the current-reuse core
# (lna_reuse_core_m_feed.json, read by termdualband.feed_path), and their plots for the documents
# The PCell library writes its preprocessed modules to a fixed name in TMPDIR, so each build
# takes its own to avoid a race between fault copies built at the same time.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
.PHONY: layout layout-png joined
layout: build/layout/lna_core.gds build/layout/lna_reuse_core.gds
build/layout/lna_core.gds: layout/lna_core.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_PYTHON) -B layout/lna_core.py $@
build/layout/lna_reuse_core.gds: layout/lna_reuse_core.py layout/lna_core.py
	mkdir -p build/layout/tmp_reuse
	TMPDIR=$(CURDIR)/build/layout/tmp_reuse $(KLAYOUT_PYTHON) -B layout/lna_reuse_core.py $@

# Extracted cores with the fingers of each drawn transistor joined, the netlists that lna.toml and
# lna_reuse.toml sign off
joined: build/extracted/lna_core_joined.spice build/extracted/lna_reuse_core_joined.spice
build/extracted/%_joined.spice: build/layout/%.gds termdualband/fingers.py \
		termdualband/devices.py $(VENV)/.done
	signoff extract signoff/$*.toml $*
	$(PY) -m termdualband.fingers build/extracted/$*.spice $@

layout-png: layout
	klayout -zz -r layout/lna_core_plot.py \
		-rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
	klayout -zz -r layout/lna_core_plot.py -rd width=600 -rd height=980 \
		-rd gds=build/layout/lna_reuse_core.gds -rd png=doc/lna_reuse_core_layout.png

# Behavioural model of both versions against the transistors at the five corners; curves and
# the IIP3 against the tone spacing in each run folder
model: venv joined
	signoff sim signoff/lna.toml model --samples 0 --out build/model/lna
	signoff sim signoff/lna_reuse.toml model --samples 0 --out build/model/lna_reuse

# Wake-up sequencer compiled for d_cosim in the wakeup_seq bench (Icarus through ivlng)
rtl: build/rtl/wake_sequencer.vvp
build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# Wake-up sequencer's self-checking bench and reset test in Icarus
sequencer: venv
	mkdir -p build/sequencer
	SIGNOFF_DIR=build/sequencer $(PY) -m termdualband.sequencer

# Wake-up sequencer through the kit's stock OpenROAD flow, in build/flow: prints slack and violations
flow: venv
	bash flow/run.sh

# Transistor two-tone run at tt in each band against the model, the bench of the IIP3 rows
two-tone: venv joined
	signoff sim signoff/lna.toml two_tone --corner tt --samples 0

# Transistor two-tone runs of both versions at tt with tones 4 MHz apart, with the model at the
# same spacing, outside CI; doc/two_tone_4mhz.json keeps their figures for the datasheet.
# Each record is one 250 ns period of the beat, so each run takes a few minutes.
two-tone-4mhz: venv joined
	signoff sim signoff/lna.toml two_tone --corner tt --samples 0 --at spacing=4e6 \
		--out build/two_tone_4mhz/lna
	signoff sim signoff/lna_reuse.toml two_tone --corner tt --samples 0 --at spacing=4e6 \
		--out build/two_tone_4mhz/lna_reuse
	$(PY) -m termdualband.spacing doc/two_tone_4mhz.json \
		lna=build/two_tone_4mhz/lna lna_reuse=build/two_tone_4mhz/lna_reuse

# Input 1 dB compression and cross-band desense of both versions at tt on the joined extractions,
# beside the model bench's estimates, outside CI; it writes doc/compression.md and
# doc/compression.json. The two transistor runs go side by side and take about 20 minutes.
# A model row missed at tt must not stop the page, and a model run without figures fails it.
compression: venv
	signoff sim compression/lna_compression.toml compression --corner tt --samples 0 \
		--out build/compression/lna & cascode=$$!; \
	signoff sim compression/lna_reuse_compression.toml compression --corner tt --samples 0 \
		--out build/compression/lna_reuse & reuse=$$!; \
	wait $$cascode; first=$$?; wait $$reuse && test $$first -eq 0
	signoff sim signoff/lna.toml model --corner tt --samples 0 \
		--out build/compression/lna_model || true
	signoff sim signoff/lna_reuse.toml model --corner tt --samples 0 \
		--out build/compression/lna_reuse_model || true
	$(PY) -m termdualband.compression document build/compression doc

# Datasheet of both macros from one whole sign-off run of each and the tables that make compression,
# make two-tone-4mhz and make wakeup-table left in doc, with the Touchstone file of each macro and
# corner in build/datasheet; an open or failed verdict still leaves a run to document
datasheet: venv joined rtl
	signoff run signoff/lna.toml || true
	signoff run signoff/lna_reuse.toml || true
	$(PY) -m termdualband.datasheet $(SIM)/lna signoff/lna.toml \
		$(SIM)/lna_reuse signoff/lna_reuse.toml --doc doc --touchstone build/datasheet

# Wake-up against the sequencer's count, 0 to 15 at the five corners, of both versions, outside CI.
# It writes doc/wakeup.md and the data of the datasheet's tables, doc/wakeup.json for the cascode
# version and doc/wakeup_reuse.json for the current-reuse version. To run one version and keep the
# other's data, call the module with --only lna or --only lna_reuse.
wakeup-table: venv joined rtl
	$(PY) -m termdualband.wakeup_table

# CPU time of each bench of both versions, every corner and sample that its rows ask for, outside CI
bench-times: venv joined rtl
	$(PY) -m termdualband.benchtime signoff/lna.toml signoff/lna_reuse.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
