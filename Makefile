# Wolmark cell library build
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

PYTHON ?= python3
LCLAYOUT_VENV ?= build/lclayout-venv
CELLS := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HOAI21_1 HAOI21_1 HSPLIT_1 HMERGE_1 HTAP_1
CORNERS := typ_3p30V_25C slow_3p00V_125C
CONFIG := signoff/wolmark.toml
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/wolmark_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
LIB := $(CORNERS:%=build/lib/wolmark_%.lib)
TYPICAL_LIB := build/lib/wolmark_typ_3p30V_25C.lib
DATASHEET_CELLS := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HOAI21_1 HAOI21_1 HSPLIT_1 HMERGE_1 HTAP_1
STATIC_CELLS := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HOAI21_1 HAOI21_1 HSPLIT_1 HMERGE_1
# the cells whose loaded strikes set their max_capacitance
MAX_LOAD_CELLS := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HOAI21_1 HAOI21_1 HSPLIT_1
STATIC := $(STATIC_CELLS:%=build/char/static/%.json)
SIGNOFF_RUN := build/signoff/wolmark
TEMPLATE := wolmark/template.py wolmark/schematic.py
CHARACTERISER := wolmark/characterise.py wolmark/bands.py wolmark/corners.py wolmark/views/verilog.py $(TEMPLATE)

# HOAI21_1's placement differs from run to run on the same netlist, and in 3 of 12 runs its
# minimum-area repair failed, so it is tried by hand and left out here
TRIAL := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HAOI21_1 HMERGE_1
REQUIREMENTS := build/requirements.done
BLOCK_CELLS := HINV_1 HINV_2 HNAND2_1 HNOR2_1 HOAI21_1 HAOI21_1 HSPLIT_1 HMERGE_1
BLOCK_MODELS := $(BLOCK_CELLS:%=verilog/%.v)
BLOCK_LEF := build/lef/wolmark_site.lef $(CELLS:%=build/lef/%.lef)
TRACKS := build/lef/wolmark_tracks.info

.PHONY: all views config datasheets datasheet-check trial test pytest signoff decode-check block clean study-load-strike study-levels study-strike-steps study-max-load study-ratio study-merge-sizing qa-trial
# keep extracted netlists and characterisation results, which make would take for intermediates
.SECONDARY:
all: $(GDS) $(CDL) $(LEF) $(LIB) $(VERILOG) $(STATIC) trial block

# a fresh machine gets our Python packages on the first build
$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# lclayout wants the older klayout, so it gets a venv of its own
$(LCLAYOUT_VENV)/bin/lclayout:
	$(PYTHON) -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install --quiet lclayout==0.0.18 klayout==0.29.12

# lclayout draws the trial cells through the same post-pass, so its tech file stays in use
trial: $(TRIAL:%=build/trial/%.gds)

build/trial/%.gds: cells/%.py tech/lclayout_sg13_hv.py tech/run_lclayout.py tech/postpass.py $(TEMPLATE) $(LCLAYOUT_VENV)/bin/lclayout | $(REQUIREMENTS)
	$(PYTHON) tech/run_lclayout.py $* --venv $(LCLAYOUT_VENV) --out build/lclayout
	$(PYTHON) tech/postpass.py $* --core build/lclayout/$*.gds --out build/trial

build/gds/%.gds: cells/%.py tech/fallback.py tech/postpass.py $(TEMPLATE) | $(REQUIREMENTS)
	@mkdir -p build/gds build/log
	$(PYTHON) tech/fallback.py $* --out build/gds > build/log/$*.layout.log 2>&1 || (cat build/log/$*.layout.log; exit 1)

build/cdl/%.cdl: cells/%.py wolmark/views/cdl.py $(TEMPLATE) | $(REQUIREMENTS)
	$(PYTHON) -m wolmark.views.cdl $* --out build/cdl

# HINV_2 and HSPLIT_1 take their devices from HINV_1's schematic
FROM_HINV_1 := HINV_2 HSPLIT_1
$(FROM_HINV_1:%=build/gds/%.gds) $(FROM_HINV_1:%=build/cdl/%.cdl) $(FROM_HINV_1:%=build/verilog/%.v): cells/HINV_1.py

build/lef/%.lef: build/gds/%.gds cells/%.py wolmark/views/lef.py $(TEMPLATE)
	$(PYTHON) -m wolmark.views.lef $* --gds build/gds --out build/lef

build/lef/wolmark_site.lef $(TRACKS): build/lef/HTAP_1.lef

# decode block, placed and routed for the routed check of signoff
block: build/block/decode.gds build/block/decode.loads.rpt

build/block/decode.odb build/block/decode.def &: block/decode/decode.tcl block/decode/decode.v $(BLOCK_LEF) $(TRACKS)
	@mkdir -p build/block build/log
	TRACKS=$(TRACKS) CELL_LEFS="$(BLOCK_LEF)" openroad -exit -no_init block/decode/decode.tcl \
		> build/log/decode.openroad.log 2>&1 || (tail -20 build/log/decode.openroad.log; exit 1)
	@grep '^decode:' build/log/decode.openroad.log

# routed loads against the slow corner's max_capacitance, judged by tests/test_decode_block.py
build/block/decode.loads.rpt: build/block/decode.odb block/decode/loads.tcl build/lib/wolmark_slow_3p00V_125C.lib
	openroad -exit -no_init block/decode/loads.tcl > build/log/decode.loads.log 2>&1 || (tail -20 build/log/decode.loads.log; exit 1)
	@grep '^decode loads:' build/log/decode.loads.log

build/block/decode.gds: build/block/decode.def block/decode/merge.py $(GDS) | $(REQUIREMENTS)
	$(PYTHON) block/decode/merge.py $< --lef $(BLOCK_LEF) --gds $(GDS) --out $@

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
# a dual-rail cell's transfer holds its side pairs with HINV_1
define corner_rules
build/char/$(1)/%.json: build/extracted/%.spice build/extracted/HINV_1.spice cells/%.py $(CHARACTERISER)
	@mkdir -p build/log
	$(PYTHON) -m wolmark.characterise $$* --corner $(1) --out build/char > build/log/$$*.$(1).char.log 2>&1 \
		|| (cat build/log/$$*.$(1).char.log; exit 1)

build/lib/wolmark_$(1).lib: $(CELLS:%=build/char/$(1)/%.json) $(CELLS:%=build/lef/%.lef) wolmark/views/liberty.py wolmark/bands.py
	$(PYTHON) -m wolmark.views.liberty $(CELLS) --corner $(1) --out build/lib
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# static current at the CI corners and at mos_ff 3.6 V -40 C, each input pair driven by an HINV_1
build/char/static/%.json: build/extracted/%.spice build/extracted/HINV_1.spice cells/%.py $(CHARACTERISER)
	@mkdir -p build/log
	$(PYTHON) -m wolmark.characterise $* --static --out build/char > build/log/$*.static.log 2>&1 \
		|| (cat build/log/$*.static.log; exit 1)

# Datasheets take the strike figures of the last signoff run, so they are written after it
# and stay out of [[rebuilt]]. datasheet-check compares fresh ones with the committed copies.
DATASHEET := $(PYTHON) -m wolmark.views.datasheet $(DATASHEET_CELLS) --lef build/lef --liberty $(TYPICAL_LIB) \
	--signoff $(SIGNOFF_RUN)

datasheets: $(STATIC) $(LIB)
	$(DATASHEET) --out doc/datasheets

datasheet-check: $(STATIC) $(LIB)
	$(DATASHEET) --out build/datasheets --against doc/datasheets

# copy freshly built views over the committed ones
views: all
	cp build/lef/*.lef build/lef/*.info lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib && cp build/lib/*.lib lib/

config:
	$(PYTHON) -m wolmark.views.config --out $(CONFIG)

pytest: | $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

signoff:
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
		echo "signoff run: $$(( $$(date +%s) - start )) s wall"; exit $$status

# rails of the decode netlist, then its testbench on legal, split and struck vectors
decode-check: | $(REQUIREMENTS)
	$(PYTHON) -m wolmark.block check block/decode/decode.v --top decode --models $(BLOCK_MODELS)
	$(PYTHON) -m wolmark.block depths block/decode/decode.v --top decode --models $(BLOCK_MODELS)
	$(PYTHON) -m wolmark.block simulate block/decode/decode.v --top decode --models $(BLOCK_MODELS) \
		--bench block/decode/decode_tb.v block/decode/decode_ref.v --out build/block/sim

# the tests of the characterisation need the extracted cells, so the build comes first
test:
	$(MAKE) -j$(JOBS) all
	$(MAKE) decode-check
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) datasheet-check

clean:
	rm -rf build

# second review, case 2: strikes on a loaded HINV_1 output
study-load-strike: build/extracted/HINV_1.spice
	benches/studies/load_strike.sh

# output levels behind the level table of wolmark/template.py
study-levels: build/extracted/HINV_1.spice
	benches/studies/levels.sh

# second review, case 3: the strike bench's step limits against a run of every case at 2 ps
study-strike-steps: build/extracted/HINV_1.spice build/extracted/HNAND2_1.spice build/extracted/HNOR2_1.spice build/lib/wolmark_slow_3p00V_125C.lib build/lib/wolmark_typ_3p30V_25C.lib
	$(PYTHON) benches/studies/strike_steps.py HINV_1 --corner slow_3p00V_125C
	$(PYTHON) benches/studies/strike_steps.py HNAND2_1 --corner slow_3p00V_125C
	$(PYTHON) benches/studies/strike_steps.py HNOR2_1 --corner slow_3p00V_125C
	$(PYTHON) benches/studies/strike_steps.py HNOR2_1 --corner typ_3p30V_25C

# hardening QA of the lclayout trial cells, beside the fallback's HTAP_1
qa-trial: trial build/gds/HTAP_1.gds
	@mkdir -p build/trial-qa
	cp $(TRIAL:%=build/trial/%.gds) build/gds/HTAP_1.gds build/trial-qa/
	$(PYTHON) -m wolmark.qa $(TRIAL) HTAP_1 --gds build/trial-qa

# largest load on each hardened cell's outputs, in 1 fF steps up to the tables' 40 fF, under which
# the loaded strikes upset nothing new (its max_capacitance)
MAX_LOADS := $(shell seq 1 40)
study-max-load: $(MAX_LOAD_CELLS:%=build/extracted/%.spice) build/lib/wolmark_slow_3p00V_125C.lib
	$(foreach cell,$(MAX_LOAD_CELLS),$(PYTHON) benches/studies/max_load.py $(cell) --corner slow_3p00V_125C \
		--loads $(MAX_LOADS) --jobs $(JOBS) &&) true

# strong/weak ratio study on schematic HINV_1 chains, written to doc/ratio_study_table.rst
study-ratio: | $(REQUIREMENTS)
	$(PYTHON) benches/studies/ratio.py --out build/study/ratio --jobs $(JOBS)

# HMERGE_1's Y against drive and extra capacitance on schematics, beside the extracted cell,
# written to doc/merge_sizing_table.rst
study-merge-sizing: build/extracted/HMERGE_1.spice build/extracted/HINV_1.spice $(LIB) | $(REQUIREMENTS)
	$(PYTHON) benches/studies/merge_sizing.py --out build/studies/merge_sizing --jobs $(JOBS)
