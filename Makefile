SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: all function rtl layout extracted logic cosim jitter-check detect-seed pytest signoff test clean

all: function

# CONTROLLER FOR CO-SIMULATION
rtl: build/rtl/detector_ctrl.vvp

build/rtl/detector_ctrl.vvp: rtl/detector_ctrl_cosim.sv rtl/detector_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# DRAWN CHAIN
layout: build/gds/vernier_chain.gds

build/gds/vernier_chain.gds: layout/vernier_chain.py
	$(PYTHON_EXE) layout/vernier_chain.py $@

# Magic writes every unit and finger as a transistor of its own, and ngspice holds about
# 0.85 MB for each, so the simulated netlist has the parallel ones merged.
extracted: build/extracted/vernier_chain.merged.spice

build/extracted/vernier_chain.merged.spice: build/gds/vernier_chain.gds pukeko/parallel.py
	signoff extract -D merged= signoff/vernier_chain.toml vernier_chain
	$(PYTHON) -m pukeko.parallel build/extracted/vernier_chain.spice $@

# BENCHES WHILE DESIGNING
function: rtl extracted
	signoff sim signoff/detector.toml function --corner $(CORNER) --samples 0

bench-%: rtl extracted
	signoff sim signoff/detector.toml $* --corner $(CORNER) --samples 0

jitter-check: extracted
	signoff sim signoff/detector.toml jitter_check --corner tt --samples 0

# Another mismatch draw of the detect bench, for example make detect-seed SEED=7 CORNER=ss_cold
detect-seed: rtl extracted
	$(if $(SEED),,$(error detect-seed needs SEED))
	signoff sim signoff/detector.toml detect --corner $(CORNER) --seed $(SEED)

logic:
	bash benches/logic.sh

cosim: rtl
	bash tests/rtl/cosim.sh

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest cosim signoff

clean:
	rm -rf build
