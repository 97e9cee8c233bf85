LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIB_TT := $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
LIB_TT_HOT := $(LIB_DIR)/sky130_fd_sc_hd__tt_100C_1v80.lib
LIB_SS_COLD := $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
LIB_SS_HOT := $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
LIB_FF_COLD := $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
LIB_FF_HOT := $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
SEQ := build/sequencer
RTL := rtl/rigtank_sequencer.sv
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
DRAWN := $(addprefix build/layout/,$(addsuffix .gds,switch1 switch2 switch_driver vbat_detector))

.PHONY: all sequencer sequencer_bench test receiver layout clean

all: sequencer

sequencer: $(SEQ)/rigtank_sequencer_cosim.vvp $(SEQ)/energy.json

$(SEQ)/rigtank_sequencer_cosim.vvp: rtl/rigtank_sequencer_cosim.sv $(RTL)
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $^

$(SEQ)/mapped.json: $(RTL)
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -p "read_slang $(RTL); synth -top rigtank_sequencer; \
	  dfflibmap -liberty $(LIB_TT) -dont_use *lpflow*; \
	  abc -liberty $(LIB_TT) -dont_use *lpflow*; opt_clean; write_json $@"

$(SEQ)/energy.json: $(SEQ)/mapped.json tools/sequencer_energy.py
	python3 tools/sequencer_energy.py $< \
	  --corner tt_27C_1v80 27 1.80 $(LIB_TT) 25 $(LIB_TT_HOT) 100 \
	  --corner ss_0C_1v62 0 1.62 $(LIB_SS_COLD) -40 $(LIB_SS_HOT) 100 \
	  --corner ff_70C_1v98 70 1.98 $(LIB_FF_COLD) -40 $(LIB_FF_HOT) 100 > $@.tmp
	mv $@.tmp $@

$(SEQ)/tb.vvp: tb/rigtank_sequencer_tb.sv $(RTL)
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $^

sequencer_bench: $(SEQ)/tb.vvp
	vvp -n $<

# the bench runs the model's sequence beside the RTL
$(SEQ)/tb.vvp: model/rigtank_sequence.sv

.PHONY: sequencer_reset sequencer_flow

$(SEQ)/reset_tb.vvp: tb/rigtank_sequencer_reset_tb.sv $(RTL)
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $^

sequencer_reset: $(SEQ)/reset_tb.vvp
	vvp -n $<

sequencer_flow:
	flow/run.sh

# the tracker against the model's rule, and its reset test
CTRL := build/control
TRACKER := rtl/rigtank_tracker.sv

.PHONY: tracker_bench tracker_reset

$(CTRL)/tracker_tb.vvp: tb/rigtank_tracker_tb.sv $(TRACKER) model/rigtank_track.sv model/rigtank_table.svh
	mkdir -p $(CTRL)
	iverilog -g2012 -I model -o $@ $(filter %.sv,$^)

tracker_bench: $(CTRL)/tracker_tb.vvp
	vvp -n $<

$(CTRL)/tracker_reset_tb.vvp: tb/rigtank_tracker_reset_tb.sv $(TRACKER) model/rigtank_table.svh
	mkdir -p $(CTRL)
	iverilog -g2012 -I model -o $@ $(filter %.sv,$^)

tracker_reset: $(CTRL)/tracker_reset_tb.vvp
	vvp -n $<

test: sequencer
	python3 -m pytest -q tests

layout: $(DRAWN)

$(DRAWN) &: layout/rigtank_core.py
	$(PYTHON_EXE) layout/rigtank_core.py build/layout

# the drawn blocks are simulated from their extracted layouts, so the layout comes first
receiver: sequencer layout
	signoff sim signoff/rigtank.toml charge_4u --corner tt_27C_1v80

clean:
	rm -rf build spec

# timed real-number model, its settings table and the tracker's check
MODEL_DIR := build/model
MODEL_SOURCES := model/rigtank_model.sv model/rigtank_track.sv $(RTL)
JOBS ?= 3

.PHONY: model params sweep tracker

model: $(MODEL_DIR)/rigtank_model.vvp

$(MODEL_DIR)/rigtank_model.vvp: $(MODEL_SOURCES) model/rigtank_table.svh
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -I model -o $@ $(MODEL_SOURCES)

# block parameters at every sign-off corner for the settings search, one signoff sim a corner
PARAM_CORNERS := tt_27C_1v80 ss_0C_1v62 ff_70C_1v98

.PHONY: params

params: sequencer layout
	mkdir -p build
	commit=$$(git rev-parse --short HEAD); \
	for corner in $(PARAM_CORNERS); do \
	  signoff sim signoff/rigtank.toml model_params --corner $$corner --out build/params/$$corner \
	    > build/params-$$corner.log 2>&1 & \
	done; wait; \
	for corner in $(PARAM_CORNERS); do \
	  found=build/params/$$corner/spec/model_params/$$corner/model_params.txt; \
	  test -f $$found || { echo "no parameter file from $$corner, see build/params-$$corner.log"; exit 1; }; \
	  { echo "# written by bench/model.py --parameters-only at $$corner (make params, signoff sim on commit $$commit), copied unchanged below"; \
	    cat $$found; } > model/params/$$corner.txt; \
	done

sweep: model
	python3 tools/sweep.py --jobs $(JOBS)

tracker: model
	python3 tools/tracker_records.py --jobs $(JOBS)
