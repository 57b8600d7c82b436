# ARDOM: wide dynamic OR gates for IHP SG13G2

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ardom.toml

.PHONY: all venv views extract kit lib measure measure-rc update test signoff clean

all: lib
	@echo "comparison with the kit's OR tree: not measured yet (signoff/pending, plan:kit_compare)"

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,study]'
	touch $@

# schematics, GDS and LEF into build/
views: venv
	$(PY) -m ardom views --out build

extract: views
	signoff extract $(CONFIG)

# the kit's nor4 and nand4, for the comparison tree
EXTRACT_KIT := signoff extract $(CONFIG) sg13g2_nor4_1 sg13g2_nand4_1 --out build/kit/log --to build/kit
kit:
	$(EXTRACT_KIT)

# delay, energy, standby, UNA and hold at tt, ss and ff_hot, into runs/
measure: extract kit
	$(PY) -m ardom measure --kit build/kit

# the delays at tt and ss on a resistive extraction of its own, into runs/measure_rc.csv
measure-rc: views
	$(PY) -m ardom measure --parasitics rc

# Liberty at tt and ss and the Verilog models, from the extracted netlists
lib: extract
	$(PY) -m ardom characterize --out build

# copy the fresh views over the committed ones; extraction matches against the committed
# schematics, so those are copied before the models are characterised
update: views
	cp build/lef/*.lef lef/
	cp build/cells/*.spice cells/
	$(MAKE) --no-print-directory lib
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

TIMED := scripts/timed

test: venv
	$(TIMED) views $(PY) -m ardom views --out build
	$(TIMED) extract signoff extract $(CONFIG)
	$(TIMED) extract_kit $(EXTRACT_KIT)
	$(TIMED) characterize $(PY) -m ardom characterize --out build
	$(TIMED) measure $(PY) -m ardom measure --kit build/kit --record build/measure/measure.csv \
		--kit-record build/measure/measure_kit.csv
	$(TIMED) pytest $(PY) -m pytest -q
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) crosscheck $(PY) -m ardom crosscheck

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
