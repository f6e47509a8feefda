PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KITLIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

CELLS := ebeseg_out ebeseg_drv ebeseg_cmfb ebeseg_bias ebeseg_dly ebeseg_decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := ebeseg_drv ebeseg_cmfb ebeseg_out
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CORNER ?= tt

.PHONY: all netlist layout plots sim blocks cosim logic test flow mismatch signoff ci clean
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is read back before it is kept
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	python3 tools/netcheck.py $@ $*

# drawn blocks, one Magic script each; magic exits 0 after a script error, so the
# gds is removed first and looked for after
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i error build/layout/$*.log; exit 1; }

# layout plots in doc/, redrawn on every call
plots: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  klayout -b -r tools/layout_png.py -rd gds=build/layout/$$cell.gds \
	    -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# block benches: plain ngspice on the kit's combined library, one corner
blocks: $(NETLISTS)
	@mkdir -p build/blocks
	for deck in benches/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  python3 tools/blockrun.py $$deck $(CORNER) build/blocks/$$name || exit 1; \
	done

# the segment controller in its bench wrapper, for the function bench's d_cosim
COSIM := build/cosim/ebeseg_ctrl_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/ebeseg_ctrl_cosim.sv rtl/ebeseg_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s ebeseg_ctrl_cosim -o $@ $^

# the main job: the whole amplifier at typical
sim: $(NETLISTS) $(COSIM)
	signoff sim signoff/ebeseg.toml function --corner tt

# controller testbench and reset test in Icarus, logs in LOGIC_DIR
# The target fails only when a bench doesn't compile, stops early or prints no figure;
# failed checks are judged from the figures. These are printed without the leading
# "logic.", which signoff adds from the bench's name.
LOGIC_DIR ?= build/logic
# The self-checking testbench runs the controller into the envelope model, with
# a nominal core's parameters from tests/cases.
LOGIC_BENCHES := ebeseg_ctrl_tb ebeseg_ctrl_reset_tb
LOGIC_SOURCES_ebeseg_ctrl_tb := model/ebeseg_model.sv
LOGIC_ARGS_ebeseg_ctrl_tb := +ebeseg_params=tests/cases/ebeseg_model_nominal.params

logic:
	@mkdir -p $(LOGIC_DIR)
	@set -- $(foreach b,$(LOGIC_BENCHES),$(b) "$(LOGIC_SOURCES_$(b))" "$(LOGIC_ARGS_$(b))"); \
	while [ $$# -ge 3 ]; do \
	  bench=$$1; sources=$$2; args=$$3; shift 3; \
	  log=$(LOGIC_DIR)/$$bench.log; \
	  iverilog -g2012 -s $$bench -o $(LOGIC_DIR)/$$bench.vvp rtl/ebeseg_ctrl.sv $$sources tb/$$bench.sv || exit 1; \
	  vvp -n $(LOGIC_DIR)/$$bench.vvp $$args > $$log 2>&1 || { cat $$log; exit 1; }; \
	  test "$$(grep -Ec '^logic\.[a-z_]+ = [0-9]+$$' $$log)" -eq 1 || \
	    { cat $$log; echo "logic: $$bench printed no figure" >&2; exit 1; }; \
	  sed 's/^logic\.\([a-z_]* = [0-9]*\)$$/\1/' $$log; \
	done; \
	test $$# -eq 0

test: $(NETLISTS)
	python3 -m pytest -q tests

# the controller through the stock OpenROAD flow, worked in build/flow
flow:
	python3 flow/run_flow.py

# gain steps over 200 mismatch samples at tt, outside CI; the seed is this target's own,
# so the samples differ from the sign-off's 20
MISMATCH_SAMPLES ?= 200
MISMATCH_SEED ?= 20261
MISMATCH_CORES ?= $(shell nproc)
# A sample outside the limits makes signoff sim exit non-zero, and is counted below; a
# sample that did not run is missing from values.csv, which the count refuses.
mismatch: $(NETLISTS) $(LAYOUTS)
	@mkdir -p build
	-signoff sim signoff/ebeseg.toml steps --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_CORES) \
	  --seed $(MISMATCH_SEED) --out build/mismatch > build/mismatch.log 2>&1
	grep -E '^(steps|row)' build/mismatch.log
	python3 tools/mismatch.py build/mismatch/spec/values.csv signoff/ebeseg.limits.toml \
	  gain_step_mismatch --expect $(MISMATCH_SAMPLES) --band 5.6 6.4

# every configuration: each drawn block on its own, then the whole amplifier
CONFIGS := $(DRAWN:%=signoff/%.toml) signoff/ebeseg.toml

signoff: $(NETLISTS) $(LAYOUTS) $(COSIM)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs: build, tests, the open items, then the whole sign-off
ci: $(NETLISTS) $(LAYOUTS) $(COSIM)
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
