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

.PHONY: all layout measure test signoff unit crossings clean

all: build/rtl/sarzo_seq.vvp

# RTL with the kit's functional model of its clock gates, for d_cosim
build/rtl/sarzo_seq.vvp: rtl/sarzo_seq.sv rtl/sarzo_seq.f
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s sarzo_seq -o $@ -c rtl/sarzo_seq.f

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
CROSSING_BENCHES ?= sine_steps sine_match peak_hold loop_peak zc_char loop_v2i osc_char startup powerdown sine_charge
crossings: all layout
	mkdir -p build/crossings
	$(SIGNOFF) sim build/crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 \
		--corner $$(python3 benches/crossings.py build/crossings/crossings.toml) \
		--out build/crossings/run -j 4 | tee build/crossings/crossings.log

clean:
	rm -rf build
