# Sarzo build, measurement and tests

SIGNOFF ?= signoff
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all measure test signoff unit clean

all: build/rtl/sarzo_seq.vvp

build/rtl/sarzo_seq.vvp: rtl/sarzo_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# whole circuit at the typical corner
measure: all
	$(SIGNOFF) sim signoff/sarzo.toml measure_ref --corner tt

# sign-off on every configuration, then the project's own tests
test: all signoff unit

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

unit: all
	bash tests/run

clean:
	rm -rf build
