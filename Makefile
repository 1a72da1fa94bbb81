PYTHON ?= python3
CONFIG = signoff/ledgewatch.toml
CORNER ?= tt

.PHONY: setup test stimuli demo bench signoff corners clean

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

test:
	$(PYTHON) -m pytest -q tests

stimuli:
	$(PYTHON) benches/stimuli.py
	$(PYTHON) benches/netlists.py

demo:
	signoff sim $(CONFIG) function --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
