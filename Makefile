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

.PHONY: all netlist layout plots sim blocks test signoff ci clean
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

build/layout/%.gds: layout/%.tcl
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

# the main job: the whole amplifier at typical
sim: $(NETLISTS)
	signoff sim signoff/ebeseg.toml function --corner tt

test: $(NETLISTS)
	python3 -m pytest -q tests

# every configuration: each drawn block on its own, then the whole amplifier
CONFIGS := $(DRAWN:%=signoff/%.toml) signoff/ebeseg.toml

signoff: $(NETLISTS) $(LAYOUTS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs: build, tests, the open items, then the whole sign-off
ci: $(NETLISTS) $(LAYOUTS)
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
