# jabiru-ladder build and checks

PYTHON ?= python3
COSIM := build/cosim/sar_logic.so
RTL := rtl/scan_flop.sv rtl/clock_branch.sv rtl/sar_ctrl.sv rtl/sar_correct.sv rtl/sar_logic.sv rtl/sar_logic_cosim.sv
RTL_INCLUDES := rtl/nominal_weights.svh
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out %.limits.toml,$(CONFIGS))
RUNS := $(CHECKED:signoff/%.toml=signoff-%)
REQUIREMENTS := requirements.txt
PACKAGES := $(shell sed 's/[^A-Za-z0-9_].*//' $(REQUIREMENTS))
CORES ?= $(shell nproc)
LOGS ?= build/logs

# The converter's configuration gets every core but one. The sampler's
# (four 4-minute transients) and the crossed corners' get two each, the
# others one. They share the cores with the converter for their first ten
# minutes, and are done long before its last benches and faults.
MAIN := signoff/adc.toml
MAIN_CORES := $(shell n=$$(( $(CORES) - 1 )); [ $$n -ge 1 ] || n=1; echo $$n)
PAIRED := signoff/sampler.toml signoff/crossed.toml

.PHONY: all setup convert weights test pytest signoff $(RUNS) mismatch crossed clean

all: $(COSIM) layout

# vlnggen names its library after the first .v source; ours are .sv, so it
# writes a bare .so, which we rename.
$(COSIM): $(RTL) $(RTL_INCLUDES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp $(RTL) $(RTL_INCLUDES) build/cosim/
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-ASCRANGE --top-module sar_logic_cosim \
		$(notdir $(RTL)) > vlnggen.log 2>&1 < /dev/null
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# The drawn blocks, as one .mag tree and a GDS each under build/layout.
# Generated devices are named by a hash of their parameters, so the blocks
# share them.
PYTHON_EXE ?= python3
DRAWN := $(basename $(notdir $(wildcard $(addprefix layout/,$(addsuffix .tcl,ladder sampler preamp latch)))))
.PHONY: layout picture plots
layout:
	mkdir -p build/layout
	@for block in $(DRAWN); do \
		echo "drawing $$block"; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			layout/$$block.tcl > build/layout/$$block.log 2>&1 < /dev/null; \
		test -f build/layout/mag/$$block.mag -a -f build/layout/$$block.gds \
			|| { cat build/layout/$$block.log; exit 1; }; \
	done

picture: layout
	@for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot_block.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# Datasheet plots from the last signoff run of the converter
RUN ?= build/signoff/adc
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py $(RUN)

# Blind calibration of a record of decisions, nine a line with d1 first:
# the register values to write and the figures that they give on the record
.PHONY: calibrate
calibrate: setup
	@test -n "$(RECORD)" || { echo "make calibrate RECORD=file: no record given" >&2; exit 2; }
	@$(PYTHON) -m model.calibrate "$(RECORD)"

# Python packages, installed only when one is missing
setup:
	@$(PYTHON) -c "import importlib.util, sys; sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))" $(PACKAGES) \
		|| { echo "installing $(REQUIREMENTS)"; $(PYTHON) -m pip install --quiet -r $(REQUIREMENTS); }

convert: setup all
	@echo "dc_codes at tt: the whole converter on transistors, its four analog blocks extracted and the"
	@echo "controller in d_cosim, converts 16 DC levels and two rail inputs. The transient takes about"
	@echo "3 minutes on one core and prints nothing until it ends. CI runs the same bench with the model's"
	@echo "agreement after it (signoff/adc.toml)."
	signoff sim sweeps/convert.toml dc_codes --corner tt

# The table, then the weight registers' reset values from it
weights: $(COSIM) layout
	JABIRU_FIRST_TABLE=1 signoff sim signoff/adc.toml radix --corner tt
	$(PYTHON) -m benches.write_weights build/signoff/adc.sim.radix/spec/radix/tt/weights.txt benches/nominal_weights.txt
	$(PYTHON) -m benches.write_reset_weights benches/nominal_weights.txt rtl/nominal_weights.svh

test: pytest
	@$(MAKE) --no-print-directory signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each with its own log, printed whole when its run ends
signoff:
	@mkdir -p $(LOGS)
	@rm -f $(LOGS)/*.time $(LOGS)/*.cpu
	@$(MAKE) --no-print-directory --keep-going --jobs=$(words $(RUNS)) --output-sync=target $(RUNS)

$(RUNS): signoff-%: setup all
	@cores=$(if $(filter signoff/$*.toml,$(MAIN)),$(MAIN_CORES),$(if $(filter signoff/$*.toml,$(PAIRED)),2,1)); \
	start=$$(date +%s); \
	signoff run -j $$cores signoff/$*.toml > $(LOGS)/$*.log 2>&1; status=$$?; \
	times > $(LOGS)/$*.cpu; \
	echo "$* $$cores $$(( $$(date +%s) - start )) $$(awk -f .ci/cpu.awk $(LOGS)/$*.cpu) $$status" > $(LOGS)/$*.time; \
	echo "== signoff run -j $$cores signoff/$*.toml, exit $$status"; \
	cat $(LOGS)/$*.log; \
	exit $$status

# Whole converter over mismatch samples at tt, outside CI
mismatch: setup all
	signoff run -j $(CORES) $(if $(OUT),--out $(OUT)) sweeps/mismatch.toml

# Sampler and the short benches at the crossed corners, outside CI
crossed: setup all
	signoff run -j $(CORES) $(if $(OUT),--out $(OUT)) sweeps/crossed_long.toml

clean:
	rm -rf build
