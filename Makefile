PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build logic kit layout extract layout-png sim corners flow datasheet pytest signoff test clean

all: build

build: logic kit

logic: build/logic/wrapper.so

build/logic/wrapper.so: rtl/wrapper.v rtl/calibration.sv
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../rtl/wrapper.v ../../rtl/calibration.sv
	test -f $@

kit: build/kit/stdcells.spice

build/kit/stdcells.spice: scripts/kit_cells.py
	$(PYTHON) scripts/kit_cells.py $@

layout: build/layout/linear_stage.gds

build/layout/linear_stage.gds: layout/linear_stage.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/linear_stage.tcl
	test -f $@

# magic's extraction with the parallel fingers merged, which the whole-circuit transients need
extract: build/extracted/linear_stage.reduced.spice

build/extracted/linear_stage.reduced.spice: build/layout/linear_stage.gds scripts/reduce_extracted.py
	signoff extract -D extracted= signoff/linear_stage.toml linear_stage
	$(PYTHON) scripts/reduce_extracted.py build/extracted/linear_stage.spice $@

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/linear_stage.gds doc/figures/linear_stage_layout.png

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
datasheet:
	$(PYTHON) scripts/datasheet_table.py "$(RUN)"
	$(PYTHON) -m newtrak.plot response build/signoff/linear_stage/spec/bandwidth \
		doc/figures/response.png "extracted linear stage; bandwidth bench of $(RUN)"
	$(PYTHON) -m newtrak.plot ofdm $(MODEL_TT) doc/figures/ofdm_tt.png "model at tt; model bench of $(RUN)"
	$(PYTHON) -m newtrak.plot efficiency $(MODEL_TT) doc/figures/efficiency_tt.png \
		"model with the tt parameters of the model bench of $(RUN)"

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build layout extract
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

test: build pytest signoff

clean:
	rm -rf build
