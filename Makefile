# Sarzo build, measurement and tests

SIGNOFF ?= signoff
IVERILOG ?= iverilog
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all layout measure test signoff unit crossings model-sweep plots clean

all: build/rtl/sarzo_seq.vvp

# RTL with the kit's functional model of its clock gates, for d_cosim
# The image is compiled at 1 ns precision, because ngspice's Icarus shim voids a run when
# ngspice steps back by more than one tick of the Verilog precision, and it steps back by up
# to about 1 ns after a clock edge. The kit's cell models declare 1 ps, so they are copied
# under build/ with the precision rewritten. The check reads the built image.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_PRECISION := -9

build/rtl/sarzo_seq.vvp: rtl/sarzo_seq.sv rtl/sarzo_seq_cosim.f build/rtl/kit/primitives.v build/rtl/kit/sky130_fd_sc_hd.v
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s sarzo_seq -o $@ -c rtl/sarzo_seq_cosim.f
	python3 rtl/precision.py $@ $(COSIM_PRECISION) || { rm -f $@; exit 1; }

build/rtl/kit/%.v: $(KIT_VERILOG)/%.v
	mkdir -p build/rtl/kit
	sed 's#^`timescale 1ns / 1ps\s*$$#`timescale 1ns / 1ns#' $< > $@

# drawn unit array
layout: build/layout/sine_array.gds

build/layout/sine_array.gds: layout/sine_array.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/sine_array.log 2>&1 </dev/null \
		|| (tail -20 build/layout/sine_array.log; exit 1)
	test -s $@

# committed picture of the array, remade by hand after a layout change
doc/sine_array_layout.png: build/layout/sine_array.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# whole circuit at the typical corner
measure: all layout
	$(SIGNOFF) sim signoff/sarzo.toml measure_ref --corner tt

# sign-off on every configuration, then the project's own tests
test: all signoff unit

signoff: all layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

unit: all
	bash tests/run

# each block's shortest bench at the crossings of the supply, temperature and process
# ranges, outside CI; doc/corners.rst keeps the results
CROSSING_BENCHES ?= sine_steps sine_match peak_hold loop_peak zc_char loop_v2i osc_char startup powerdown sine_charge el_switch guard_trip clock_stop
crossings: all layout
	mkdir -p build/crossings
	$(SIGNOFF) sim build/crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 \
		--corner $$(python3 benches/crossings.py build/crossings/crossings.toml) \
		--out build/crossings/run -j 4 | tee build/crossings/crossings.log

# model sweep at every corner from its own block decks, outside CI; doc/model_sweep.txt and
# doc/model_sweep.csv keep the record, failures too, and build/model the error maps
SWEEP_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_JOBS ?= 2
model-sweep: all layout
	mkdir -p build/model
	python3 model/sweep.py config build/model/sweep.toml
	status=0; \
	$(SIGNOFF) sim build/model/sweep.toml model_sweep --corner $(SWEEP_CORNERS) --out build/model/sweep \
		-j $(SWEEP_JOBS) > build/model/sweep.log 2>&1 || status=$$?; \
	tail -5 build/model/sweep.log; \
	python3 model/sweep.py record build/model/sweep doc/model_sweep.txt doc/model_sweep.csv build/model \
		$(SWEEP_CORNERS) || status=1; \
	exit $$status

# datasheet plots and table of characteristics from the last `make test` and the sweep's
# record, outside CI; needs matplotlib, and RUN names the run in the table
PLOT_PYTHON ?= python3
plots:
	@test -n "$(RUN)" || { echo 'name the run: make plots RUN="CI run of commit ..."' >&2; exit 1; }
	$(PLOT_PYTHON) doc/plots.py build/signoff/sarzo/spec doc doc/model_sweep.csv
	python3 doc/characteristics.py build/signoff/sarzo/spec "$(RUN)" doc/characteristics.rst

clean:
	rm -rf build
