# ------------------------------------------------------------------------------
# Makefile  Build, main job and tests of alctac
# ------------------------------------------------------------------------------
PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM    := build/rtl/sar_ctrl.vvp

.PHONY: run test setup rtl pytest signoff converge mismatch crossings model-corners model-mc plots clean

# ------------------------------------------------------------------------------
# Main job: trim the simulated die at 27 C, convert nine intervals at tt
# ------------------------------------------------------------------------------
run: setup rtl layout
	signoff sim signoff/alctac.toml convert --corner tt --out build/run
	@cat build/run/spec/convert/tt/command.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: setup rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# ------------------------------------------------------------------------------
# Sweeps too long for CI, recorded in doc/
# ------------------------------------------------------------------------------
converge: setup rtl layout
	signoff sim sweeps/alctac.toml converge --corner tt --out build/converge
	@cat build/converge/spec/converge/tt/command.log

mismatch: setup rtl layout
	@for corner in slow_hot slow_cold; do \
	    signoff sim signoff/alctac.toml convert --corner $$corner --samples 10 --out build/mismatch/$$corner || exit 1; \
	done
	@cat build/mismatch/*/spec/table.md

CROSSING_BENCHES := startup loop idle noise cdac_gain cdac_threshold timing

# frontend.sp probes the Gm cell's devices by their schematic names, so it
# runs on the schematic.
crossings: setup rtl layout
	signoff sim sweeps/alctac.toml $(CROSSING_BENCHES) --corner fast_low_supply --out build/crossings/fast_low_supply
	signoff sim sweeps/alctac.toml frontend --schematic --corner fast_low_supply --out build/crossings/fast_low_supply_frontend
	@for corner in slow_low_rc fast_high_rc; do for temp in -40 125; do \
	    signoff sim sweeps/alctac.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp --out build/crossings/$$corner$$temp || exit 1; \
	    signoff sim sweeps/alctac.toml frontend --schematic --corner $$corner --at temp=$$temp --out build/crossings/$$corner$${temp}_frontend || exit 1; \
	done; done

MODEL_CORNERS := tt slow_hot slow_cold fast_cold
MODEL_OUT     ?= build/model

# The model bench at every corner, then the Monte Carlo of the dies that
# those runs fitted
model-corners: setup rtl layout
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/alctac.toml model --corner $$corner --out $(MODEL_OUT)/$$corner || exit 1; \
	done

model-mc:
	$(PYTHON) -m alctac.model_mc $(foreach corner,$(MODEL_CORNERS),$(MODEL_OUT)/$(corner)/spec/model/$(corner))

# ------------------------------------------------------------------------------
# Datasheet plots from the folder of a signoff run
# ------------------------------------------------------------------------------
PLOTS_RUN   ?= build/signoff/alctac
PLOTS_LABEL ?= signoff run

plots:
	$(PYTHON) -m alctac.datasheet_plots $(PLOTS_RUN) doc "$(PLOTS_LABEL)"

# ------------------------------------------------------------------------------
# Layout of the drawn core, GDS in build/gds
# ------------------------------------------------------------------------------
.PHONY: layout

DRAWN := trim_bank cmfb ota gm_cell

# The benches of signoff/alctac.toml simulate Magic's extraction with the
# fingers of each transistor merged back, because one device per finger
# makes every conversion twice as slow.
layout: setup
	$(PYTHON) layout/core.py build/gds
	@for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell >/dev/null || exit 1; \
	    $(PYTHON) -m alctac.fingers build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice $(IVERILOG) vvp yosys openroad sta signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

rtl: $(COSIM)

$(COSIM): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

clean:
	rm -rf build
