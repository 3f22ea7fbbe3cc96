SEED ?= 3
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all rtl typical trim test signoff layout model datasheet clean

all: rtl

# CONTROLLER FOR D_COSIM
rtl: build/rtl/ppfm_ctrl.vvp

build/rtl/ppfm_ctrl.vvp: rtl/ppfm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# WHOLE RECEIVER AND TRIM
typical: rtl
	signoff sim signoff/enkapo.toml typical --corner typical

trim:
	mkdir -p build/trim
	TRIM_DIR=build/trim $(PYTHON) -m enkapo.trim --seed $(SEED)

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# NOT BUILT YET
layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
