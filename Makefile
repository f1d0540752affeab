# khodielane
CONFIG := signoff/khodielane.toml
CORNER ?= tt

.PHONY: all build lane amp delay model logic drift drift-lane params-tt channel channel-check test lint \
	signoff lock clean crossed decap mismatch mismatch-lane wire-share logic-timing logic-split \
	flow flow-clean flow-plot supply-split

all: test build signoff

# logic and its real-number models, built once before sign-off
build: lint build/model/Vkhodie_tb build/reset/reset_tb.vvp

RTL := $(shell cat rtl/files.f 2>/dev/null)
MODEL := $(shell cat model/files.f 2>/dev/null)

lint:
	verilator --lint-only -Wall -f rtl/files.f --top-module khodie_logic
	TMPDIR=/tmp yosys -q -p "read_slang -f rtl/files.f --top khodie_logic; hierarchy -check -top khodie_logic"

build/model/Vkhodie_tb: rtl/files.f model/files.f $(RTL) $(MODEL) tb/khodie_tb.sv
	mkdir -p build/model
	verilator --binary --timing -O2 -Wno-fatal -j 4 -f rtl/files.f -f model/files.f tb/khodie_tb.sv \
		--top-module khodie_tb -Mdir build/model -o Vkhodie_tb

build/reset/reset_tb.vvp: rtl/files.f model/files.f $(RTL) $(MODEL) tb/reset_tb.sv
	mkdir -p build/reset
	iverilog -g2012 -o $@ -c rtl/files.f -c model/files.f tb/reset_tb.sv

# the typical lane, transistor level, at the code the logic finds on the model
lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

amp:
	signoff sim $(CONFIG) amp_ac --corner $(CORNER)

delay:
	signoff sim $(CONFIG) delay_line --corner $(CORNER)

model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: build
	signoff sim $(CONFIG) logic --corner tt

# sampler offset and clock spacing over the fixed mismatch seeds, typical corner
mismatch:
	signoff sim $(CONFIG) mismatch --corner tt

# slow-corner transistor lane, wire = 2, with the worst mismatch seed's draws on both samplers;
# SEED=N picks another seed
MISMATCH_RUN := build/signoff/khodielane.sim.mismatch/spec/mismatch/tt
mismatch-lane: build
	@test -n "$(SEED)" || test -f $(MISMATCH_RUN)/worst_seed.txt || \
		{ echo "no worst seed: run make mismatch first, or give SEED=N"; exit 1; }
	signoff sim $(CONFIG) lane --corner ss_hot --at wire=2 --out build/mismatch_lane \
		-D lane_options="--sampler-seed $(or $(SEED),$$(cat $(MISMATCH_RUN)/worst_seed.txt))"

drift: build
	signoff sim $(CONFIG) drift --corner $(CORNER)

# transistor lane at ss_hot and ff_cold at lane 0's code after drift tracking, outside CI
DRIFT_LANE_CORNERS := ss_hot ff_cold
drift-lane: build
	status=0; \
	for corner in $(DRIFT_LANE_CORNERS); do \
		KHODIE_DRIFT_LANE=1 signoff sim $(CONFIG) drift --corner $$corner -j 1 --out build/drift_lane/$$corner \
			|| status=1; \
	done; \
	exit $$status

# both supply-split lane benches once at ff_cold, one after the other, outside CI
supply-split: build
	signoff sim $(CONFIG) split_tx_high split_rx_high --corner ff_cold -j 1 --out build/supply_split

# typical parameter set of the logic bench, made by the model bench's characterisation at tt, wire 1
TT_PARAMS := build/signoff/khodielane.sim.model/spec/model/tt_wire_1/params.txt
params-tt: build
	signoff sim $(CONFIG) model --corner tt
	{ echo "# committed copy of the model bench's parameter file at tt, wire 1 (make params-tt)"; cat $(TT_PARAMS); } > tests/cases/params_tt.txt

# package channel: fit, netlist, plot
channel:
	python3 budget/channel_fit.py --write

channel-check:
	python3 budget/channel_fit.py --check

test:
	python3 -m pytest -q tests

# pre-layout timing of the logic: ORFS synthesis at WC, then OpenROAD with ideal
# clocks and the SDC's derate, one corner a session
ORFS := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk KHODIE_ROOT=$(CURDIR)
SYNTH_WORK := build/logic_timing
SYNTH_NETLIST := $(SYNTH_WORK)/results/asap7/khodie_logic/base/1_2_yosys.v
ASAP7_LIB := $(FLOW_HOME)/platforms/asap7/lib/NLDM
logic-timing:
	rm -rf $(SYNTH_WORK) && mkdir -p $(SYNTH_WORK)
	$(ORFS) WORK_HOME=$(CURDIR)/$(SYNTH_WORK) synth > $(SYNTH_WORK).log 2>&1 || { tail -20 $(SYNTH_WORK).log; exit 1; }
	for corner in SS FF; do \
		KHODIE_LIBS="$$(for family in AO INVBUF OA SEQ SIMPLE; do ls $(ASAP7_LIB)/asap7sc7p5t_$${family}_RVT_$${corner}_nldm_2*.lib*; done)" KHODIE_NETLIST=$(SYNTH_NETLIST) \
		KHODIE_SDC=flow/constraint.sdc KHODIE_REPORT=$(SYNTH_WORK)/timing_$$corner.rpt \
		openroad -no_init -exit flow/synth_timing.tcl > $(SYNTH_WORK)/sta_$$corner.log 2>&1 || exit 1; \
	done
	grep -h "worst slack\|tns" $(SYNTH_WORK)/timing_SS.rpt $(SYNTH_WORK)/timing_FF.rpt
	grep -m1 " cells$$" $(SYNTH_WORK)/reports/asap7/khodie_logic/base/synth_stat.txt
	grep "Chip area" $(SYNTH_WORK)/reports/asap7/khodie_logic/base/synth_stat.txt

# The lane slice synthesised alone and the top with the slice as a black box,
# both by the flow's synthesis at WC, then each timed before layout at WC with
# the derate: the slice against the port budgets of flow/lane_slice.sdc, the
# top with its 17 slices' netlists against flow/constraint.sdc. Prints the
# cells, area and worst slacks of each, and fails on a failed step, a negative
# slack or a cell count over its budget.
logic-split:
	python3 flow/logic_split.py

# the logic through the stock ORFS asap7 flow, then the routed design timed
# again at WC and BC; the layout stays in build/flow, and a later run whose
# inputs are unchanged but for the SDC only times it again. Not yet a bench of
# the sign-off run (signoff/pending, flow).
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow_bench python3 benches/flow.py

flow-clean:
	rm -rf build/flow

# picture of the routed logic from build/flow
flow-plot:
	$(PYTHON_EXE) benches/plot_layout.py

signoff:
	signoff run $(CONFIG)

# refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# crossed corners, outside CI: amp_ac, delay_line and model beyond the locked corners
crossed: build
	python3 benches/crossed.py

# small-signal capacitance of the rx_term decap at vmid
decap:
	python3 benches/decap.py tt ss_hot ss_cold ff_cold ff_hot

# wire loads doubled one group at a time on a wire = 1 run's data-path deck, outside CI
WIRE_RUN ?= build/signoff/khodielane/spec/lane/ss_hot_wire_1
wire-share:
	python3 benches/wire_share.py $(WIRE_RUN) build/wire_share
