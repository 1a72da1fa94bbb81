VENV = build/venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/ledgewatch.toml
CORNER ?= tt
JOBS ?= 8

.PHONY: setup test stimuli demo bench signoff crossings clean

setup: $(VENV)/ready

# the system's python refuses pip installs, so every python step runs from this environment
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest gdstk matplotlib
	touch $@

test: setup model
	$(PYTHON) -m pytest -q tests

stimuli: setup
	$(PYTHON) benches/stimuli.py
	$(PYTHON) benches/netlists.py

demo: setup
	signoff sim $(CONFIG) function --corner tt

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build spec

.PHONY: layout rules

layout: setup
	$(PYTHON) layout/att.py
	$(PYTHON) layout/obit.py

rules: layout
	$(PYTHON) layout/rules.py build/layout/att.gds build/layout/obit.gds

# crossings of the specification's ranges beyond the signed-off corners, run outside CI
crossings: setup
	signoff run benches/crossings.toml

.PHONY: plots

RUN ?= build/signoff

plots: setup
	$(PYTHON) doc/plots.py $(RUN)

.PHONY: model record-transfer record-frequency

model: build/model/ledgewatch.osdi

build/model/ledgewatch.osdi: model/ledgewatch.va
	mkdir -p build/model
	openvaf $< -o $@

# records of the model too long for CI
record-transfer: setup model
	$(PYTHON) benches/records.py transfer

record-frequency: setup model
	$(PYTHON) benches/records.py frequency

.PHONY: record-methods

# two slow samples of the fine undershoot trips found three ways, run outside CI
record-methods: setup layout
	signoff sim benches/methods.toml trip_fine_under ascending_fine_under landed_fine_under --corner slow --samples 2 --out build/signoff/methods

.PHONY: record-spread

# sixteen mismatch samples of the fine undershoot trips at the fast corner, run outside CI
record-spread: setup layout
	signoff sim $(CONFIG) trip_fine_under --corner fast --samples 16 -j $(JOBS) --out build/signoff/spread
	$(PYTHON) doc/plots.py build/signoff/spread --spread fast

.PHONY: record-hold

# sixteen mismatch samples of the power-on hold's release levels at each corner of signoff/poweron.toml, run outside CI
record-hold: setup layout
	signoff sim benches/hold_record.toml hold -j $(JOBS) --out build/signoff/hold

.PHONY: cpu

# run time of every bench from the folders of a run
cpu: setup
	$(PYTHON) benches/cpu.py $(RUN)
