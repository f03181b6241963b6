# sprowl: build, tests, sign-off and the recorded sweeps

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sprowl.toml
VENV := build/venv

.PHONY: all deps test thresholds signoff copier-sweep ref-tc cmp-delay clean

all: test

# Python packages the project imports, in a virtual environment of its own
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

deps: $(VENV)/.installed

test: deps
	$(VENV)/bin/python -m pytest -q tests

# Main job: all eight codes on the 0.1 V/ms ramp at the typical corner
thresholds: deps
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) ramp_slow --corner tt

signoff: deps
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $(CONFIG)

# Recorded sweeps, outside CI. The record keeps a failed run too, with its exit status.
RECORD = { echo "Made by \`make $@\` on the schematic netlists in spice/."; echo; \
	$(VENV)/bin/python $(1) 2>&1; status=$$?; echo; echo "Exit status: $$status."; } > build/$@.md; \
	status=$$(tail -n 1 build/$@.md | tr -dc 0-9); mv build/$@.md doc/$(2); exit $$status

copier-sweep: deps
	@$(call RECORD,scripts/copier_sweep.py,copier_sweep.md)

ref-tc: deps
	@$(call RECORD,scripts/ref_tc.py,ref_tc.md)

cmp-delay: deps
	@$(call RECORD,scripts/cmp_delay.py,cmp_delay.md)

clean:
	rm -rf build spec
