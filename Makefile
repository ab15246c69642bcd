#==============================================================================
# Makefile  build, simulate and sign off wicker-ladder
#==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/wicker_ladder.toml
LIB_TT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all setup netlist test tt review clean

all: netlist

#------------------------------------------------------------------------------
# Python packages
#------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

#------------------------------------------------------------------------------
# Register netlist
#------------------------------------------------------------------------------

netlist: setup build/wl_code_reg.spice

build/wl_code_reg.json: rtl/wl_code_reg.sv flow/synth.ys
	mkdir -p build
	LIB_TT=$(LIB_TT) yosys -q -s flow/synth.ys

build/wl_code_reg.spice: build/wl_code_reg.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py build/wl_code_reg.json $@

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

tt: netlist
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# Review runs: blocks alone, at the corners their findings name
review: netlist
	$(SIGNOFF) sim $(CONFIG) feedback_ac --corner tt,slow,fast --out build/review/feedback_ac
	$(SIGNOFF) sim $(CONFIG) headroom_op --corner slow,slow_cold --out build/review/headroom_op
	$(SIGNOFF) sim $(CONFIG) ladder_step --corner slow --out build/review/ladder_step
	$(SIGNOFF) sim $(CONFIG) ota_op buffer_step --corner tt,slow --out build/review/buffer
	$(SIGNOFF) sim $(CONFIG) register_step --corner tt --out build/review/register_step
	$(PYTHON) design/hybrid_design.py --simulate

clean:
	rm -rf build
