# jabiru-ladder build and checks

PYTHON ?= python3
COSIM := build/cosim/sar_ctrl.so
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all convert weights test pytest signoff clean

all: $(COSIM)

# vlnggen names its library after the first .v source; ours are .sv, so it
# writes a bare .so, which we rename.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-ASCRANGE --top-module sar_ctrl_cosim \
		sar_ctrl.sv sar_ctrl_cosim.sv > vlnggen.log 2>&1 < /dev/null
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

convert: $(COSIM)
	signoff sim signoff/adc.toml dc_codes --corner tt

weights: $(COSIM)
	JABIRU_FIRST_TABLE=1 signoff sim signoff/adc.toml radix --corner tt
	$(PYTHON) benches/write_weights.py build/signoff/adc.sim.radix/spec/radix/tt/weights.txt benches/nominal_weights.txt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	@for config in $(CHECKED); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
