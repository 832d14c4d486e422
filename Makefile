# ------------------------------------------------------------------------------
# Makefile  Build, main job and tests of alctac
# ------------------------------------------------------------------------------
PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM    := build/rtl/sar_ctrl.vvp

.PHONY: run test setup rtl pytest signoff clean

# ------------------------------------------------------------------------------
# Main job: trim the simulated die at 27 C, convert nine intervals at tt
# ------------------------------------------------------------------------------
run: setup rtl
	signoff sim signoff/alctac.toml convert --corner tt --out build/run
	@cat build/run/spec/convert/tt/command.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: setup rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice $(IVERILOG) vvp signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

rtl: $(COSIM)

$(COSIM): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

clean:
	rm -rf build
