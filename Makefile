# ARDOM: wide dynamic OR gates for IHP SG13G2

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ardom.toml

.PHONY: all venv views extract kit lib measure measure-rc update test signoff clean \
	block block-rtl block-synth block-check block-structure-synth block-sim pictures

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

# the routed read port: OpenROAD-flow-scripts on the kit's platform, with our LEF, Liberty and GDS
FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk
FLOW_RESULTS := results/ihp-sg13g2/ardom_rf16x4/base
NUM_CORES ?= $(shell nproc)

block-rtl:
	mkdir -p build/block
	python3 block/rtl.py build/block/ardom_rf16x4.v

block-synth:
	rm -rf build/block/synth
	mkdir -p build/block/synth
	cd build/block/synth && $(FLOW) synth > flow.out 2>&1 || { tail -40 flow.out; exit 1; }
	cp build/block/synth/$(FLOW_RESULTS)/1_2_yosys.v build/block/synth.v

block: views block-rtl
	rm -rf build/block/flow
	mkdir -p build/block/flow
	cd build/block/flow && $(FLOW) NUM_CORES=$(NUM_CORES) > flow.out 2>&1 || { tail -40 flow.out; exit 1; }
	cp build/block/flow/$(FLOW_RESULTS)/6_final.odb build/block/flow/$(FLOW_RESULTS)/6_final.gds \
		build/block/flow/$(FLOW_RESULTS)/6_final.v build/block/flow/$(FLOW_RESULTS)/6_final.spef \
		build/block/
	cp build/block/flow/logs/ihp-sg13g2/ardom_rf16x4/base/6_report.json build/block/

# the structure of the synthesized port, for the planted fault on a gate input
block-structure-synth: venv block-synth
	$(PY) -m ardom.structure build/block/synth.v

# read-back of the routed port in Icarus, with delays from OpenSTA's SDF
block-sim:
	python3 block/sim.py build/block/6_final.v --corner tt --spef build/block/6_final.spef --out build/block/sim_tt
	python3 block/sim.py build/block/6_final.v --corner ss --spef build/block/6_final.spef --out build/block/sim_ss

# the routed port's structure, timing at tt and ss and read-back; --record renews runs/block.csv
BLOCK_RECORD ?= build/block/block.csv
block-check: venv
	$(PY) -m ardom.structure build/block/6_final.v
	$(MAKE) --no-print-directory block-sim
	$(PY) -m ardom.block --results build/block --out build/block/timing --record $(BLOCK_RECORD) \
		--probe tt=build/block/sim_tt/vvp.log --probe ss=build/block/sim_ss/vvp.log

# pictures of the cells and of the routed block, into doc/
PYTHON_EXE ?= /opt/eda/bin/python3
RENDER := $(PYTHON_EXE) scripts/render.py
CELLS := ardom_or16_footed_1 ardom_or16_diode_1 ardom_or16_lowswing_1 ardom_keeper_bias
pictures: views
	for cell in $(CELLS); do $(RENDER) build/gds/$$cell.gds doc/cell_$$cell.png --cell $$cell --width 1000 || exit 1; done
	$(RENDER) build/block/6_final.gds doc/block.png --cell ardom_rf16x4 --width 1400 --no-text

TIMED := scripts/timed

test: venv
	$(TIMED) views $(PY) -m ardom views --out build
	$(TIMED) extract signoff extract $(CONFIG)
	$(TIMED) extract_kit $(EXTRACT_KIT)
	$(TIMED) characterize $(PY) -m ardom characterize --out build
	$(TIMED) measure $(PY) -m ardom measure --kit build/kit --record build/measure/measure.csv \
		--kit-record build/measure/measure_kit.csv
	$(TIMED) block $(MAKE) --no-print-directory block
	$(TIMED) block_check $(MAKE) --no-print-directory block-check
	$(TIMED) pytest $(PY) -m pytest -q
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) crosscheck $(PY) -m ardom crosscheck

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
