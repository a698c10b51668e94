VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3
CORES ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build venv logic kit layout extract layout-png sim corners flow datasheet pytest signoff test clean

all: build

build: venv logic kit

# the benches' post scripts and the model run on these packages
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

logic: build/logic/wrapper.so

build/logic/wrapper.so: rtl/wrapper.v rtl/calibration.sv
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../rtl/wrapper.v ../../rtl/calibration.sv
	test -f $@

kit: build/kit/stdcells.spice

build/kit/stdcells.spice: scripts/kit_cells.py | $(PYTHON)
	$(PYTHON) scripts/kit_cells.py $@

# every cell with a script in layout/ besides the shared drawing procs
DRAWN := $(filter-out rows,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds)

.PRECIOUS: build/layout/%.gds

build/layout/%.gds: layout/%.tcl layout/rows.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl
	test -f $@

# magic's extraction with the parallel fingers merged, which the whole-circuit transients need
extract: $(DRAWN:%=build/extracted/%.reduced.spice)

build/extracted/%.reduced.spice: build/layout/%.gds scripts/reduce_extracted.py | $(PYTHON)
	signoff extract -D extracted= signoff/$*.toml $*
	$(PYTHON) scripts/reduce_extracted.py build/extracted/$*.spice $@

layout-png: layout
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/figures/$${cell}_layout.png || exit 1; \
	done

sim: build layout extract
	signoff sim signoff/newtrak.toml sine --corner $(CORNER)
	$(PYTHON) -m newtrak.plot sine build/signoff/newtrak.sim.sine/spec/sine/$(CORNER) \
		doc/figures/sine_$(CORNER).png "extracted linear stage, other blocks schematic; sine bench, $(CORNER), make sim"

corners: build
	$(PYTHON) scripts/corners.py --jobs 4

flow:
	flow/run.sh build/flow

# tables and curves of doc/datasheet.rst from the last signoff run of both configurations
RUN ?= the last signoff run
MODEL_TT := build/signoff/newtrak/spec/model/tt
datasheet: venv
	$(PYTHON) scripts/datasheet_table.py "$(RUN)"
	$(PYTHON) -m newtrak.plot response build/signoff/linear_stage/spec/bandwidth \
		doc/figures/response.png "extracted linear stage; bandwidth bench of $(RUN)"
	$(PYTHON) -m newtrak.plot supply build/signoff/newtrak/spec/supply doc/figures/supply.png \
		"extracted linear stage and bias, other blocks schematic; supply bench of $(RUN)"
	$(PYTHON) -m newtrak.plot ofdm $(MODEL_TT) doc/figures/ofdm_tt.png "model at tt; model bench of $(RUN)"
	$(PYTHON) -m newtrak.plot efficiency $(MODEL_TT) doc/figures/efficiency_tt.png \
		"model with the tt parameters of the model bench of $(RUN)"

pytest: build
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each on a share of the cores (in eighths of the machine)
# that follows its work: newtrak's sines and model benches, the comparator's 50 trim runs, and
# one core for each short one; the shares add up to a little over the machine, so that no core
# idles while the short configurations end
SHARE_newtrak := 6
SHARE_comparator := 3

signoff: build layout extract
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in newtrak) share=$(SHARE_newtrak);; comparator) share=$(SHARE_comparator);; *) share=1;; esac; \
		jobs=$$(( $(CORES) * share / 8 > 1 ? $(CORES) * share / 8 : 1 )); \
		echo "signoff run -j $$jobs $$config"; \
		/usr/bin/time -o build/signoff/$$name.time -f "$$name: %e s, %U s user, %S s system" \
			signoff run -j $$jobs $$config > build/signoff/$$name.log 2>&1 & \
		pids="$$pids $$!:$$name"; \
	done; \
	failed=""; \
	for entry in $$pids; do \
		wait $${entry%%:*} || failed="$$failed $${entry#*:}"; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff/$$name.log; cat build/signoff/$$name.time; \
	done; \
	[ -z "$$failed" ] || { echo "signoff failed:$$failed"; exit 1; }

test: build pytest signoff

clean:
	rm -rf build
