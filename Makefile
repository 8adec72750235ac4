# Wolmark cell library build
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

PYTHON ?= python3
LCLAYOUT_VENV ?= build/lclayout-venv
CELLS := HINV_1 HTAP_1
CONFIG := signoff/wolmark.toml

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/wolmark_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
TEMPLATE := wolmark/template.py wolmark/schematic.py

TRIAL := HINV_1

.PHONY: all views trial test pytest signoff clean study-load-strike
all: $(GDS) $(CDL) $(LEF) $(VERILOG) trial

# lclayout wants the older klayout, so it gets a venv of its own
$(LCLAYOUT_VENV)/bin/lclayout:
	$(PYTHON) -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install --quiet lclayout==0.0.18 klayout==0.29.12

# lclayout draws the trial cells through the same post-pass, so its tech file stays in use
trial: $(TRIAL:%=build/trial/%.gds)

build/trial/%.gds: cells/%.py tech/lclayout_sg13_hv.py tech/run_lclayout.py tech/postpass.py $(TEMPLATE) $(LCLAYOUT_VENV)/bin/lclayout
	$(PYTHON) tech/run_lclayout.py $* --venv $(LCLAYOUT_VENV) --out build/lclayout
	$(PYTHON) tech/postpass.py $* --core build/lclayout/$*.gds --out build/trial

build/gds/%.gds: cells/%.py tech/fallback.py tech/postpass.py $(TEMPLATE)
	@mkdir -p build/gds build/log
	$(PYTHON) tech/fallback.py $* --out build/gds > build/log/$*.layout.log 2>&1 || (cat build/log/$*.layout.log; exit 1)

build/cdl/%.cdl: cells/%.py wolmark/views/cdl.py $(TEMPLATE)
	$(PYTHON) -m wolmark.views.cdl $* --out build/cdl

build/lef/%.lef: build/gds/%.gds cells/%.py wolmark/views/lef.py $(TEMPLATE)
	$(PYTHON) -m wolmark.views.lef $* --gds build/gds --out build/lef

build/lef/wolmark_site.lef: build/lef/HTAP_1.lef

build/verilog/%.v: cells/%.py wolmark/views/verilog.py $(TEMPLATE)
	$(PYTHON) -m wolmark.views.verilog $* --out build/verilog

# copy freshly built views over the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest all signoff

clean:
	rm -rf build

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract $(CONFIG) $*

# second review, case 2: strikes on a loaded HINV_1 output
study-load-strike: build/extracted/HINV_1.spice
	benches/studies/load_strike.sh
