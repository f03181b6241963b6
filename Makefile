# sprowl: build, tests, sign-off and the recorded sweeps

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sprowl.toml
VENV := build/venv

.PHONY: all deps models layout layout-png plots extracted test thresholds signoff block copier-sweep ref-tc cmp-delay mvc-trim crossings model-sweep clean

all: test

# Python packages the project imports, in a virtual environment of its own
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# the copier's junction model, copied from the kit under $PDK_ROOT with rs = 0
models: build/models/sprowl_junctions.spice

build/models/sprowl_junctions.spice: scripts/junctions.py
	$(PYTHON) scripts/junctions.py

# drawn blocks, from their Magic scripts; the GDS and .mag stay in build/
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := sprowl_sel sprowl_mvc sprowl_ref
layout: $(DRAWN:%=build/layout/%.mag)

DRAW = @mkdir -p build/layout; $(MAGIC) layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }

build/layout/%.mag: layout/%.tcl spice/%.spice
	$(DRAW)

# the copier's junction cell must carry the wells as drawn
build/layout/sprowl_mvc.mag: build/layout/%.mag: layout/%.tcl spice/%.spice scripts/mvc_netlist.py
	$(DRAW)
	$(PYTHON) scripts/mvc_netlist.py --wells build/layout/sprowl_mvc.wells

# pictures of the drawn blocks for doc/, outside CI; needs a Python with the klayout module
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py

# the datasheet's plots from the last `make signoff`, outside CI
build/venv-doc/.installed: requirements-doc.txt
	$(PYTHON) -m venv build/venv-doc
	build/venv-doc/bin/python -m pip install --quiet --no-cache-dir -r requirements-doc.txt
	touch $@

plots: build/venv-doc/.installed
	build/venv-doc/bin/python scripts/datasheet_plots.py

# the reference's extraction with its parallel units merged, which the whole-IP rows simulate
extracted: build/extracted_merged/sprowl_ref.spice

build/extracted_merged/sprowl_ref.spice: build/layout/sprowl_ref.mag spice/sprowl_ref.spice scripts/merge_parallel.py
	$(SIGNOFF) extract signoff/sprowl_ref.toml sprowl_ref
	$(PYTHON) scripts/merge_parallel.py sprowl_ref

test: deps models
	$(VENV)/bin/python -m pytest -q tests

# Main job: all eight codes on the 0.1 V/ms ramp at the typical corner
thresholds: deps models layout extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) ramp_slow --corner tt --at temp=27

signoff: deps models layout extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $(CONFIG)

# One block deck at one corner: make block DECK=tb/blocks/mvc_ramp.spice CORNER=ss TEMP=0
CORNER ?= tt
TEMP ?= 27
block: deps models
	$(VENV)/bin/python scripts/block.py $(DECK) --corner $(CORNER) --temp $(TEMP)

# Recorded sweeps, outside CI. The record keeps a failed run too, with its exit status.
RECORD = { echo "Made by \`make $@\` on $(or $(3),the schematic netlists in spice/)."; echo; \
	$(VENV)/bin/python $(1) 2>&1; status=$$?; echo; echo "Exit status: $$status."; } > build/$@.md; \
	status=$$(tail -n 1 build/$@.md | tr -dc 0-9); mv build/$@.md doc/$(2); exit $$status

copier-sweep: deps
	@$(call RECORD,scripts/copier_sweep.py,copier_sweep.md)

ref-tc: deps
	@$(call RECORD,scripts/ref_tc.py,ref_tc.md)

cmp-delay: deps
	@$(call RECORD,scripts/cmp_delay.py,cmp_delay.md)

mvc-trim: deps models
	@$(call RECORD,scripts/mvc_trim.py --extracted,mvc_trim.md,the copier extracted from its layout and the other netlists in spice/)

crossings: deps models
	@$(call RECORD,scripts/crossings.py,crossings.md)

model-sweep: deps models
	@$(call RECORD,scripts/model_sweep.py,model.md)

clean:
	rm -rf build spec
