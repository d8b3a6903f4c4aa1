PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/kotan_quench.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= tt
BENCH ?= channel

LEAVES := kq_switch kq_rsense kq_comp kq_bias kq_holdoff kq_ls_up kq_ls_down
CTRL_PORTS := rst gate hit_n awake done_hold done_watch arm assist en start_hold start_watch stop ready
NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/kq_ctrl.spice

.PHONY: all netlists ctrl sim test signoff clean
all: netlists

netlists: $(NETLISTS)
ctrl: build/cells/kq_ctrl.spice

# xschem writes a top cell as a commented .subckt, which ngspice would skip
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp
	mv $@.tmp $@

build/ctrl/kq_ctrl.json: rtl/kq_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/cells/kq_ctrl.spice: build/ctrl/kq_ctrl.json scripts/json2spice.py
	@mkdir -p build/cells
	python3 scripts/json2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice kq_ctrl "$(CTRL_PORTS)" > $@.tmp
	mv $@.tmp $@

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

test: netlists
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
