# ==============================================================================
# Makefile             benches, tests and sign-off of limenrx
# ==============================================================================

CONFIG  ?= signoff/limenrx.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)
MODEL    = model/model_parameters.sv model/lo_model.sv model/mixer_model.sv model/ifamp_model.sv \
           model/envdet_model.sv model/slicer_model.sv model/rx_model.sv

BENCHES = chain chain_noisy startup lo_leak lo_drift lo_sweep lo_swing prescaler prescaler_range rf_input \
          rf_noise rf_stb g_loop mixer_conv bias_op bias_startup ifamp_ac ifamp_noise \
          poly_noise ifamp_offset envdet_step slicer_op slicer_delay mix_start g_loop_fast \
          sens model
LOGIC   = logic flow

# Drawn IF amplifier, which every analog bench of the receiver may hold
GDS       = build/gds/ifamp.gds
EXTRACTED = build/extracted/ifamp_fingers.spice

.PHONY: all build layout extracted check test signoff pending crossings chain_mismatch chain_strong lo_sweep_mismatch \
        lo_drift_temperature lo_tables flow_picture plots_sim plots datasheet ber calibration selectivity \
        record_plots record_simulators chain_blocker $(BENCHES) $(LOGIC)

all: check

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES): $(EXTRACTED)
	$(SIM) $@ --corner $(CORNER)

$(LOGIC):
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Long runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------

CROSSINGS = x_ss_cold_hv,x_ff_hot_lv,x_tt_rc_high,x_tt_rc_low,x_ss_rc_low,x_ff_rc_high,x_sf_cold_lv,x_sf_hot_hv,x_fs_cold_lv,x_fs_hot_hv
CROSSING_BENCHES = bias_op bias_startup rf_input rf_noise rf_stb g_loop g_loop_fast mix_start \
                   startup ifamp_ac ifamp_noise envdet_step slicer_op slicer_delay prescaler_range
SWEEP_CROSSINGS  = x_ss_rc_low,x_ff_rc_high,x_sf_cold_lv,x_fs_hot_hv

crossings: $(EXTRACTED)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j 4 --out build/crossings/blocks
	signoff sim benches/crossings.toml lo_sweep --corner $(SWEEP_CROSSINGS) -j 4 --out build/crossings/lo

# Twelve chain runs (each corner nominal and 5 samples) of about 45 minutes each
chain_mismatch: $(EXTRACTED)
	$(SIM) chain --corner ss_cold,ff_cold --at prf_dbm=-50 --samples 5 -j 6 --out build/chain_mismatch

chain_strong: $(EXTRACTED)
	$(SIM) chain --corner tt --at prf_dbm=-20 -j 1 --out build/chain_strong

lo_sweep_mismatch:
	$(SIM) lo_sweep --corner ss_cold,ff_cold --samples 5 -j 2 --out build/signoff/lo_sweep_mismatch

# Holds CODE, the code that lo_drift searched at CORNER, while signoff sets each of TEMPS.
lo_drift_temperature:
	LO_HOLD_CODE=$(CODE) $(SIM) lo_drift --corner $(CORNER) --at temp=$(TEMPS) -j 1 \
	    --out build/signoff/lo_drift_temperature_$(CORNER)

# Each corner's f(code) table for the logic bench, written into model/lo_tables
lo_tables:
	$(SIM) lo_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/lo_tables
	$(PYTHON) scripts/lo_tables.py build/lo_tables model/lo_tables

# The routed logic's picture in doc/, from a flow run of its own
FLOW_GDS = build/flow/spec/flow/tt/orfs/results/sky130hd/lo_cal/base/6_final.gds

flow_picture:
	$(SIM) flow --corner tt --out build/flow
	$(PYTHON_EXE) layout/layout_png.py lo_cal $(FLOW_GDS) doc/lo_cal_layout.png

# ------------------------------------------------------------------------------
# Datasheet curves and electrical table, outside CI
# ------------------------------------------------------------------------------

PLOTS   = signoff sim benches/plots.toml
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
RUN    ?= build/signoff/limenrx

plots_sim: $(EXTRACTED)
	$(PLOTS) ifamp_curve --corner $(CORNERS) -j 2 --out build/plots/ifamp
	$(SIM) lo_sweep --corner tt,ss_cold -j 2 --out build/plots/lo_a
	$(SIM) lo_sweep --corner ss_hot,ff_cold -j 2 --out build/plots/lo_b
	$(SIM) lo_sweep --corner ff_hot --out build/plots/lo_c
	$(PLOTS) chain_waves --corner tt --out build/plots/chain

plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null \
	    || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# LABEL names the run in words, for example LABEL="the CI run of commit 1a2b3c4"
datasheet:
	$(PYTHON) scripts/datasheet_table.py $(RUN) --label "$(LABEL)"

# ------------------------------------------------------------------------------
# Model records outside CI, recorded in doc/records.md
# ------------------------------------------------------------------------------

# Each corner's fitted parameters and f(code) table are kept in their run
# folders and reused. Run with -j 2 to take two benches at a time, and one
# record at a time, because each record runs two simulations at once.
RECORDS        = build/records
RECORD_CORNERS = tt ss_cold ss_hot ff_cold ff_hot
RECORD_RUNS    = $(RECORD_CORNERS:%=$(RECORDS)/model_%/done) $(RECORD_CORNERS:%=$(RECORDS)/lo_sweep_%/done)

$(RECORDS)/model_%/done: | $(EXTRACTED)
	$(SIM) model --corner $* --out $(RECORDS)/model_$*
	touch $@

$(RECORDS)/lo_sweep_%/done:
	$(SIM) lo_sweep --corner $* --out $(RECORDS)/lo_sweep_$*
	touch $@

$(RECORDS)/match_response_%/done: | $(EXTRACTED)
	signoff sim benches/records.toml match_response --corner $* --out $(RECORDS)/match_response_$*
	touch $@

calibration: $(RECORD_CORNERS:%=$(RECORDS)/lo_sweep_%/done)
	$(PYTHON) scripts/model_records.py calibration --runs $(RECORDS)

ber: $(RECORD_RUNS)
	$(PYTHON) scripts/model_records.py ber --runs $(RECORDS)
	$(PYTHON) scripts/record_plots.py ber

selectivity: $(RECORDS)/model_tt/done $(RECORDS)/lo_sweep_tt/done $(RECORDS)/match_response_tt/done
	$(PYTHON) scripts/model_records.py selectivity --runs $(RECORDS)
	$(PYTHON) scripts/record_plots.py selectivity

record_plots:
	$(PYTHON) scripts/record_plots.py

record_simulators: $(RECORDS)/model_tt/done $(RECORDS)/lo_sweep_tt/done
	$(PYTHON) scripts/model_records.py simulators --runs $(RECORDS) --dbm -58.3

# One chain on transistors, about 45 CPU-minutes
chain_blocker: $(EXTRACTED)
	signoff sim benches/records.toml chain_blocker --corner tt --out $(RECORDS)/chain_blocker

# ------------------------------------------------------------------------------
# Build, tests and sign-off
# ------------------------------------------------------------------------------

build:
	mkdir -p build/rtl
	iverilog -g2012 -s search_tb -o build/rtl/search.vvp rtl/lo_cal.sv model/lo_model.sv benches/search_tb.sv
	iverilog -g2012 -s reset_tb -o build/rtl/reset.vvp rtl/lo_cal.sv benches/reset_tb.sv
	iverilog -g2012 -s model_rx_tb -o build/rtl/model_rx.vvp $(MODEL) benches/model_rx_tb.sv
	iverilog -g2012 -s model_if_tb -o build/rtl/model_if.vvp $(MODEL) benches/model_if_tb.sv
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/lo_cal.sv; synth -top lo_cal; check -assert"

define draw
	mkdir -p build/gds
	$(PYTHON) layout/ifamp.py $(GDS)
endef

# The receiver simulates Magic's extraction with parallel fingers merged.
define extract
	signoff extract signoff/ifamp.toml ifamp
	$(PYTHON) scripts/merge_fingers.py build/extracted/ifamp.spice $(EXTRACTED)
endef

# layout and extracted redraw and extract every time, as the planted faults
# and CI need; the files below are rebuilt only when a source is newer.
layout:
	$(draw)

extracted: layout
	$(extract)

$(GDS): layout/ifamp.py
	$(draw)

$(EXTRACTED): $(GDS) circuits/ifamp.spice signoff/ifamp.toml scripts/merge_fingers.py
	$(extract)

test:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: build extracted test signoff pending
