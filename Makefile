# Wolmark cell library build
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

PYTHON ?= python3
LCLAYOUT_VENV ?= build/lclayout-venv
CELLS := HINV_1 HNAND2_1 HNOR2_1 HTAP_1
CORNERS := typ_3p30V_25C slow_3p00V_125C
CONFIG := signoff/wolmark.toml
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/wolmark_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
LIB := $(CORNERS:%=build/lib/wolmark_%.lib)
TYPICAL_LIB := build/lib/wolmark_typ_3p30V_25C.lib
DATASHEET_CELLS := HINV_1
STATIC := $(DATASHEET_CELLS:%=build/char/static/%.json)
TEMPLATE := wolmark/template.py wolmark/schematic.py
CHARACTERISER := wolmark/characterise.py wolmark/corners.py wolmark/views/verilog.py $(TEMPLATE)

TRIAL := HINV_1 HNAND2_1 HNOR2_1

.PHONY: all views config datasheets trial test pytest signoff clean study-load-strike study-levels
# keep extracted netlists and characterisation results, which make would take for intermediates
.SECONDARY:
all: $(GDS) $(CDL) $(LEF) $(LIB) $(VERILOG) $(STATIC) trial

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

build/verilog/%.v: cells/%.py wolmark/views/verilog.py wolmark/views/liberty.py $(TYPICAL_LIB) $(TEMPLATE)
	$(PYTHON) -m wolmark.views.verilog $* --out build/verilog --liberty $(TYPICAL_LIB)

# one extraction for every cell, since signoff extract shares its work folder
build/extracted/.done: $(GDS) $(CDL) $(CONFIG)
	@mkdir -p build/extracted
	signoff extract $(CONFIG) $(CELLS)
	touch $@

build/extracted/%.spice: build/extracted/.done
	@test -f $@ || signoff extract $(CONFIG) $*

# characterisation: one process a cell and corner, each in its own run folder
define corner_rules
build/char/$(1)/%.json: build/extracted/%.spice cells/%.py $(CHARACTERISER)
	@mkdir -p build/log
	$(PYTHON) -m wolmark.characterise $$* --corner $(1) --out build/char > build/log/$$*.$(1).char.log 2>&1 \
		|| (cat build/log/$$*.$(1).char.log; exit 1)

build/lib/wolmark_$(1).lib: $(CELLS:%=build/char/$(1)/%.json) $(CELLS:%=build/lef/%.lef) wolmark/views/liberty.py
	$(PYTHON) -m wolmark.views.liberty $(CELLS) --corner $(1) --out build/lib
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# static current at the CI corners and at mos_ff 3.6 V -40 C, each input pair driven by an HINV_1
build/char/static/%.json: build/extracted/%.spice build/extracted/HINV_1.spice cells/%.py $(CHARACTERISER)
	@mkdir -p build/log
	$(PYTHON) -m wolmark.characterise $* --static --out build/char > build/log/$*.static.log 2>&1 \
		|| (cat build/log/$*.static.log; exit 1)

datasheets: $(STATIC) $(LIB)
	$(PYTHON) -m wolmark.views.datasheet $(DATASHEET_CELLS) --lef build/lef --liberty $(TYPICAL_LIB)

# copy freshly built views over the committed ones
views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib && cp build/lib/*.lib lib/

config:
	$(PYTHON) -m wolmark.views.config --out $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the tests of the characterisation need the extracted cells, so the build comes first
test:
	$(MAKE) -j$(JOBS) all
	$(MAKE) pytest
	$(MAKE) signoff

clean:
	rm -rf build

# second review, case 2: strikes on a loaded HINV_1 output
study-load-strike: build/extracted/HINV_1.spice
	benches/studies/load_strike.sh

# output levels behind the level table of wolmark/template.py
study-levels: build/extracted/HINV_1.spice
	benches/studies/levels.sh
