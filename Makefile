# twisq: benches, logic build and tests
CORNER ?= tt
CONFIG := signoff/twisq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sqlaw bw fvf feedthrough range comp_noise startup power channel_dc channel_ms channel_lf channel_zero channel_narrow \
	comparator_dc ramp_op ramp_ref ramp_startup ramp_ratio squarer_op yflat bias_op xpath loops \
	loops_iq iq_quad power_iq backend
VVP := build/rtl/twisq_logic.vvp build/rtl/twisq_logic_iq.vvp

.PHONY: all rtl lint flow flow-iq channel offset test signoff crossings layout model model-blocks model-records iq-records backend-wide $(BENCHES)

all: channel

# logic for the d_cosim co-simulation
rtl: $(VVP)

build/rtl/twisq_logic.vvp: rtl/twisq_logic.sv rtl/twisq_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s twisq_logic -o $@ $^

build/rtl/twisq_logic_iq.vvp: rtl/twisq_logic_iq.sv rtl/twisq_ctrl_iq.sv rtl/twisq_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s twisq_logic_iq -o $@ $^

# The RTL through slang and Yosys, the channel's top and the pair's. Every warning of either counts
# as an error.
lint:
	yosys -q -e '.*' -p "read_slang -Weverything -Werror --top twisq_logic rtl/twisq_ctrl.sv rtl/twisq_logic.sv; synth -top twisq_logic; check -assert"
	yosys -q -e '.*' -p "read_slang -Weverything -Werror --top twisq_logic_iq rtl/twisq_ctrl.sv rtl/twisq_ctrl_iq.sv rtl/twisq_logic_iq.sv; synth -top twisq_logic_iq; check -assert"

# the conversion control through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# the I/Q pair's control through the same flow, into build/flow_iq
flow-iq:
	sh flow/run.sh twisq_ctrl_iq

# the drawn squarer core, build/layout/twisq_squarer.gds and .mag
# The folder is emptied first: Magic reads a device cell of the same name from it in place of the
# one just generated, so a changed size could keep its old geometry.
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/twisq_squarer.tcl
	test -s build/layout/twisq_squarer.gds

# the main job: the whole channel at typical
channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

# one bench at one corner, e.g. make sqlaw CORNER=ss_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the pair's crosstalk on the wide range at three corners, outside CI (doc/records/backend-wide.md)
# A corner whose row fails still leaves its figures, so the loop goes on.
backend-wide:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) backend --corner $$corner --at xtalk_range=0 --out build/backend-wide/$$corner; done

# mismatch run of the offset bench
offset: rtl
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 30

# the tests CI runs: lint, measurement tests, the open items, then the sign-off of every configuration
# Both configurations simulate the drawn squarer, so the layout is built first.
test: lint rtl layout
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"; cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff: rtl layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the model's block runs and own figures at one corner
model-blocks: rtl layout
	signoff sim $(CONFIG) model_blocks --corner $(CORNER)

# the model against the transistor channel at three sine levels
model: rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# Records too long for CI, all from the model: code against level and frequency, over 1000
# mismatch draws and with the comparator's noise. The model's block runs go at each corner and its
# comparison with the channel at tt, then the offset, comparator and ramp benches give their
# 30-sample spreads at tt. RUN names the run in the records.
RECORDS := build/records
RUN ?= make model-records
model-records: rtl layout
	rm -rf $(RECORDS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model_blocks --corner $$corner --out $(RECORDS)/model_blocks_$$corner || exit 1; done
	signoff sim $(CONFIG) model --corner tt --out $(RECORDS)/model
	for bench in offset comparator_dc ramp_ratio; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 30 --out $(RECORDS)/$$bench || exit 1; done
	python3 -m twisq.records $(RECORDS) doc/records --run "$(RUN)"

# The I/Q pair over 30 mismatch seeds at tt, too long for CI: the same DC input on both channels
# (I - Q is the mismatch) and the quadrature sines. A failed seed stays in the record, so the runs'
# exit status is not used here, and the summary checks that every run is there.
IQ_SAMPLES ?= 30
IQ_BUILD ?= build/records_iq
IQ_DOC ?= doc/records
IQ_RUN ?= make iq-records
IQ_JOBS ?= $(shell nproc)
iq-records: rtl layout
	rm -rf $(IQ_BUILD)
	for bench in iq_match iq_quad; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples $(IQ_SAMPLES) -j $(IQ_JOBS) --out $(IQ_BUILD)/$$bench || true; done
	python3 -m twisq.iq_records $(IQ_BUILD) $(IQ_DOC) --samples $(IQ_SAMPLES) --run "$(IQ_RUN)"

# each block's shortest bench at the crossings of the supply, temperature and process ranges (outside CI)
crossings: rtl layout
	python3 crossings/run.py
