PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/kotan_quench.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= tt
BENCH ?= channel

LEAVES := kq_switch kq_rsense kq_comp kq_bias kq_holdoff kq_ls_up kq_ls_down kq_stop
CTRL_PORTS := rst gate hit_n awake late stop done_hold done_watch arm assist en start_hold start_watch stop_set_n ready
NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/kq_ctrl.spice
DRAWN := kq_rsense kq_bias kq_comp kq_switch
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

CTRL_RTL ?= rtl/kq_ctrl.sv
LOGIC_DIR ?= build/logic
MODEL_PARAMS ?= model/kq_channel_tt.params
RECORD_DIR ?= build/model_record
# rate in MHz and number of 10 us gates
RECORD_RATES := 0.1:200 1:100 3:50 10:20 30:10

.PHONY: all netlists layouts layout-plots ctrl logic logic-reset model-params model-record flow sim test signoff crossings vddh-ramp detect-curve clean
all: netlists layouts

layouts: $(LAYOUTS)

netlists: $(NETLISTS)
ctrl: build/cells/kq_ctrl.spice

# xschem writes a top cell as a commented .subckt, which ngspice would skip
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp
	mv $@.tmp $@

# magic runs in the cell's own folder, since it writes its subcells' .mag files beside the GDS
build/layout/%.gds: layout/%.tcl layout/add_extblock.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/$*/$*.gds
	$(PYTHON_EXE) layout/add_extblock.py build/layout/$*/$*.gds $@

build/ctrl/kq_ctrl.json: rtl/kq_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/cells/kq_ctrl.spice: build/ctrl/kq_ctrl.json scripts/json2spice.py
	@mkdir -p build/cells
	python3 scripts/json2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice kq_ctrl "$(CTRL_PORTS)" > $@.tmp
	mv $@.tmp $@

# Icarus reset test of the controller RTL, prints unknown_outputs
logic-reset:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp $(CTRL_RTL) benches/kq_ctrl_reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset.vvp

# the reset test, then the self-checking bench of the RTL inside the model, prints failures
logic: logic-reset
	iverilog -g2012 -o $(LOGIC_DIR)/ctrl.vvp model/kq_channel.sv $(CTRL_RTL) benches/kq_ctrl_tb.sv
	vvp -n $(LOGIC_DIR)/ctrl.vvp +kq_params=$(MODEL_PARAMS)

# the model's parameters at tt, written by the model bench and committed for users of the model
model-params: netlists layouts
	signoff sim $(CONFIG) model --corner tt
	{ echo "# written by benches/model.py at tt through make model-params on $$(date +%F)"; \
	  grep -v '^#' build/signoff/kotan_quench.sim.model/spec/model/tt/model_params.txt; } > model/kq_channel_tt.params

# outside CI: seeded random arrivals in many 10 us gates on the model
model-record:
	@mkdir -p $(RECORD_DIR)
	iverilog -g2012 -o $(RECORD_DIR)/record.vvp model/kq_channel.sv rtl/kq_ctrl.sv benches/model_record_tb.sv
	for pair in $(RECORD_RATES); do \
	  vvp -n $(RECORD_DIR)/record.vvp +kq_params=$(MODEL_PARAMS) +rate_mhz=$${pair%%:*} +gates=$${pair##*:} +seed=7 \
	    > $(RECORD_DIR)/rate_$${pair%%:*}.txt || exit 1; \
	  tr '\n' ' ' < $(RECORD_DIR)/rate_$${pair%%:*}.txt; echo; \
	done

# the kit's OpenROAD flow on the controller RTL, in build/flow; prints its routing and slack figures
flow:
	flow/run_flow.sh

include rules/rules.mk

sim: netlists layouts
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layouts
	signoff run $(CONFIG)

test: netlists layouts rules
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# committed pictures of the drawn blocks
layout-plots: layouts
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png; done

# outside CI: the blocks' shortest benches at the crossing corners
crossings: netlists layouts
	signoff run -j $(JOBS) crossings/crossings.toml

# outside CI: vddh down to 0 V and back up with the cathode bias on, gate low and gate open
vddh-ramp: netlists layouts
	for bench in vddh_ramp vddh_ramp_armed; do \
	  for corner in tt ss_hot; do signoff sim supply/vddh_ramp.toml $$bench --corner $$corner || exit 1; done; \
	done

# outside CI: detect delay against the anode peak at tt, and its plot
detect-curve: netlists layouts
	rm -f build/detect_curve.csv
	signoff sim curves/detect_curve.toml detect_curve --corner tt
	python3 scripts/plot_detect_curve.py build/detect_curve.csv doc/detect_curve.png

clean:
	rm -rf build
