# ARDOM: wide dynamic OR gates for IHP SG13G2

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ardom.toml

.PHONY: all venv views extract update test signoff clean

all: views
	@echo "comparison with the kit's OR tree: not measured yet (signoff/pending, plan:kit_compare)"

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# schematics, GDS and LEF into build/
views: venv
	$(PY) -m ardom views --out build

extract: views
	signoff extract $(CONFIG)

# copy the fresh views over the committed ones
update: views
	cp build/lef/*.lef lef/
	cp build/cells/*.spice cells/

TIMED := scripts/timed

test: venv
	$(TIMED) views $(PY) -m ardom views --out build
	$(TIMED) pytest $(PY) -m pytest -q
	$(TIMED) signoff $(MAKE) --no-print-directory signoff

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
