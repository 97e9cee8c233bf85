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

# The parameter files name the ring's figures by code. Files that still give them plainly are
# copied here with those names moved to ring code 8, the only one their runs characterised.
PARAMS_DIR := build/params
PARAMS := $(patsubst model/params/%,$(PARAMS_DIR)/%,$(wildcard model/params/*.txt))

.PHONY: model params sweep tracker

model: $(MODEL_DIR)/rigtank_model.vvp

$(MODEL_DIR)/rigtank_model.vvp: $(MODEL_SOURCES) model/rigtank_table.svh
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -I model -o $@ $(MODEL_SOURCES)

params: $(PARAMS)

$(PARAMS_DIR)/%.txt: model/params/%.txt
	mkdir -p $(PARAMS_DIR)
	sed -e '1i # copy of $<, ring figures named by code' -e 's/^ring_freq_mhz /ring_freq_mhz_code8 /' \
	  -e 's/^ring_energy_pj_per_cycle /ring_energy_pj_per_cycle_code8 /' $< > $@

sweep: model params
	python3 tools/sweep.py --jobs $(JOBS) --params $(PARAMS_DIR)

tracker: model params
	python3 tools/tracker_records.py --jobs $(JOBS) --params $(PARAMS_DIR)
