#==============================================================================
# Makefile  build, simulate and sign off wicker-ladder
#==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/wicker_ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REVIEW  := review/crossings.toml
LIB_TT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

REVIEW_OUT ?= build/review
CROSS_OUT  ?= build/crossings
CROSS_JOBS ?= 2

CROSS_CORNERS := tt slow slow_cold fast \
                 ss_1v62_m20c ff_1v62_85c ff_1v98_85c ss_1v98_m20c \
                 ss_1v62_85c_rc_low ff_1v98_m20c_rc_high \
                 sf_1v62_m20c sf_1v62_85c fs_1v62_m20c fs_1v62_85c
CROSS_BENCHES := ladder_step linearity headroom_op open_loop feedback_ac \
                 loop_gain settle_fast settle_low_power register_step mode_step

.PHONY: all setup netlist layout test tt review crossings plots datasheet model-records clean
.DELETE_ON_ERROR:

all: netlist layout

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

netlist: setup build/wl_code_reg.spice build/wl_code_reg.v

build/wl_code_reg.json build/wl_code_reg.v &: rtl/wl_code_reg.sv flow/synth.ys flow/synth.tcl
	mkdir -p build
	LIB_TT=$(LIB_TT) yosys -q -s flow/synth.ys

build/wl_code_reg.spice: build/wl_code_reg.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py build/wl_code_reg.json $@

#------------------------------------------------------------------------------
# Buffer core layout
#------------------------------------------------------------------------------

layout: build/layout/wl_ota.gds

build/layout/wl_ota.gds: layout/wl_ota.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/wl_ota.py $@

# The committed picture of the drawn core
doc/wl_ota_layout.png: build/layout/wl_ota.gds layout/plot_wl_ota.py
	$(KLAYOUT_PYTHON) layout/plot_wl_ota.py $< $@

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

tt: netlist layout
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: netlist layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Review runs: blocks alone, at the corners their findings name. Every run
# goes ahead when one misses a row, and the target fails at the end.
review: netlist layout
	status=0; \
	$(SIGNOFF) sim $(REVIEW) feedback_ac --corner tt,slow,fast -j 2 --out $(REVIEW_OUT)/feedback_ac || status=1; \
	$(SIGNOFF) sim $(REVIEW) headroom_op --schematic --corner slow,slow_cold -j 2 --out $(REVIEW_OUT)/headroom_op || status=1; \
	$(SIGNOFF) sim $(REVIEW) ladder_step --corner slow --out $(REVIEW_OUT)/ladder_step || status=1; \
	$(SIGNOFF) sim $(REVIEW) ota_op --schematic --corner tt,slow -j 2 --out $(REVIEW_OUT)/ota_op || status=1; \
	$(SIGNOFF) sim $(REVIEW) buffer_step --corner tt,slow -j 2 --out $(REVIEW_OUT)/buffer_step || status=1; \
	$(SIGNOFF) sim $(REVIEW) register_step --corner tt --out $(REVIEW_OUT)/register_step || status=1; \
	$(SIGNOFF) sim $(REVIEW) bias_pd --corner tt,ff_1v98_85c -j 2 --out $(REVIEW_OUT)/bias_pd || status=1; \
	$(SIGNOFF) sim $(REVIEW) pd_levels --schematic --corner ff_1v98_85c,slow_cold -j 2 --out $(REVIEW_OUT)/pd_levels || status=1; \
	$(SIGNOFF) sim $(REVIEW) mode_step_currents --schematic --corner tt,slow,slow_cold,fast,fs_1v62_85c,ss_1v62_m20c \
	  -j 3 --out $(REVIEW_OUT)/mode_step_currents || status=1; \
	$(SIGNOFF) sim $(REVIEW) mode_step_currents --schematic --corner fs_1v62_85c,ss_1v62_m20c --samples 16 \
	  -j 6 --out $(REVIEW_OUT)/mode_step_currents_mc || status=1; \
	$(MAKE) design/hybrid_design.txt || status=1; \
	exit $$status

# Corner crossings on the schematic, CROSS_JOBS corners at a time and top
# last. A run that misses a row still leaves its tables, and the page generator
# fails when a bench printed nothing.
crossings: netlist
	mkdir -p $(CROSS_OUT)
	printf '%s\n' $(CROSS_CORNERS) | xargs -P $(CROSS_JOBS) -I{} sh -c \
	  '$(SIGNOFF) sim $(REVIEW) $(CROSS_BENCHES) --schematic --corner {} -j 1 --out $(CROSS_OUT)/blocks-{} > $(CROSS_OUT)/blocks-{}.log 2>&1 || true'
	printf '%s\n' $(CROSS_CORNERS) | xargs -P $(CROSS_JOBS) -I{} sh -c \
	  '$(SIGNOFF) sim $(REVIEW) top --schematic --corner {} -j 1 --out $(CROSS_OUT)/top-{} > $(CROSS_OUT)/top-{}.log 2>&1 || true'
	$(PYTHON) review/crossings_table.py $(CROSS_OUT) --corners "$(CROSS_CORNERS)" \
	  --benches "$(CROSS_BENCHES) top" -o doc/crossings.rst

# The committed sizing table, remade from the current wl_ota
design/hybrid_design.txt: design/hybrid_design.py benches/ota_op.spice benches/headroom_op.spice \
                          review/design.toml spice/wl_ota.spice spice/wl_bias.spice \
                          spice/wl_feedback.spice | layout
	echo "# Generated by design/hybrid_design.py --simulate; do not edit." > $@.new
	$(PYTHON) design/hybrid_design.py --simulate --run $(DATASHEET_RUN) >> $@.new
	mv $@.new $@

#------------------------------------------------------------------------------
# Datasheet curves
#------------------------------------------------------------------------------

PLOT_OUT     ?= build/plots
PLOT_BENCHES := linearity settle_fast settle_low_power loop_gain noise
PLOTS        := doc/transfer.png doc/settling.png doc/loop_gain.png doc/noise.png

# One tt run of every bench that the curves read, two at a time
$(PLOT_OUT)/spec/values.csv: netlist layout
	$(SIGNOFF) sim $(CONFIG) $(PLOT_BENCHES) --corner tt -j 2 --out $(PLOT_OUT)

plots: $(PLOTS)

$(PLOTS): doc/%.png: doc/plot_curves.py $(PLOT_OUT)/spec/values.csv
	$(PYTHON) doc/plot_curves.py $(PLOT_OUT) $* $@

#------------------------------------------------------------------------------
# Datasheet result tables
#------------------------------------------------------------------------------

DATASHEET_RUN ?= build/signoff/$(notdir $(basename $(CONFIG)))

# The tables name the run they come from, so the label must be given
datasheet: doc/datasheet_results.py
	@test -n "$(RUN_LABEL)" || { echo "RUN_LABEL must name the sign-off run"; exit 1; }
	$(PYTHON) doc/datasheet_results.py $(DATASHEET_RUN) --label "$(RUN_LABEL)" -o doc/datasheet_results.rst

#------------------------------------------------------------------------------
# Model records
#------------------------------------------------------------------------------

MODEL_OUT     ?= build/model_records
MODEL_CORNERS := tt slow slow_cold fast
MODEL_SAMPLES ?= 100000
MODEL_JOBS    ?= 2

# The model bench at every corner, MODEL_JOBS at a time, then the long records
# from the parameters that each run kept. A record that misses a limit is
# written into the page as a miss. A corner whose run left no record, or a
# damaged one, fails the target when the records are read.
model-records: netlist layout
	rm -rf $(MODEL_OUT)
	mkdir -p $(MODEL_OUT)
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I{} sh -c \
	  '$(SIGNOFF) sim $(CONFIG) model --corner {} --out $(MODEL_OUT)/{} > $(MODEL_OUT)/{}.log 2>&1 || echo "model at {} exited with an error, see $(MODEL_OUT)/{}.log"'
	$(PYTHON) -m model.records $(MODEL_OUT) --corners $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) \
	  --jobs $(MODEL_JOBS) -o doc/model_records.rst

clean:
	rm -rf build
