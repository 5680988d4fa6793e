# the machine's environment may name another PDK, so this one is fixed
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= build/venv/bin/python
BUILD ?= build
BITCELL_DESIGN ?= design/bitcell.json
DAC_DESIGN ?= design/dac.json

bitcell_cells := bitcell bitcell_tap array8x8

bitcell_sized := $(bitcell_cells:%=$(BUILD)/xschem/%.sch)
bitcell_symbols := $(bitcell_cells:%=$(BUILD)/xschem/%.sym)
bitcell_netlists := $(bitcell_cells:%=$(BUILD)/netlist/%.spice)

# dac6 is written whole from the design point, its two subcells sized like the bitcell
dac_subcells := dac_inv dac_tgate
dac_sized := $(dac_subcells:%=$(BUILD)/xschem/%.sch)
dac_symbols := $(dac_subcells:%=$(BUILD)/xschem/%.sym)
dac_netlists := $(BUILD)/netlist/dac6.spice

# top_is_subckt writes the cell as a .subckt with no .end; the sized cells' folder is searched for the array's symbols
xschem_netlist = XSCHEM_USER_LIBRARY_PATH=$(abspath $(BUILD)/xschem) xschem -n -s -q -x \
	--rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

# an including Makefile keeps its own default goal
bitcell_default_goal := $(.DEFAULT_GOAL)

.PHONY: netlists
netlists: $(bitcell_netlists) $(dac_netlists)

$(bitcell_sized): $(BUILD)/xschem/%.sch: xschem/%.sch $(BITCELL_DESIGN) xschem/set_sizes.py kelbit/cell.py $(wildcard kelbit/layout/*.py)
	$(PYTHON) xschem/set_sizes.py --design $(BITCELL_DESIGN) -o $(@D) $<

$(dac_sized): $(BUILD)/xschem/%.sch: xschem/%.sch $(DAC_DESIGN) xschem/set_sizes.py kelbit/dac/__init__.py
	$(PYTHON) xschem/set_sizes.py --design $(DAC_DESIGN) -o $(@D) $<

$(BUILD)/xschem/dac6.sch $(BUILD)/xschem/dac6.sym &: xschem/dac6.py $(DAC_DESIGN) kelbit/dac/__init__.py
	$(PYTHON) xschem/dac6.py --design $(DAC_DESIGN) -o $(@D)

# xschem takes the port order from a symbol beside the schematic
$(bitcell_symbols) $(dac_symbols): $(BUILD)/xschem/%.sym: xschem/%.sym
	mkdir -p $(@D)
	cp $< $@

# the sch_path comment names the build folder, so it is dropped to keep the netlist reproducible
$(bitcell_netlists) $(dac_netlists): $(BUILD)/netlist/%.spice: $(BUILD)/xschem/%.sch $(BUILD)/xschem/%.sym
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@ $@.xschem
	$(xschem_netlist) -o $(abspath $(@D)) -N $(@F).xschem $(abspath $<)
	sed -e '/^\*\* sch_path:/d' -e '/^\.end$$/d' $@.xschem > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp || { echo "$@: no .subckt $* line" >&2; exit 1; }
	! grep -Eiq '^\.(global|include|lib|end)\b|is missing' $@.tmp || { echo "$@: missing symbol or stray control line" >&2; exit 1; }
	rm -f $@.xschem
	mv $@.tmp $@

# the array's netlist holds the sized cells beside it
$(BUILD)/netlist/array8x8.spice: $(BUILD)/xschem/bitcell.sch $(BUILD)/xschem/bitcell.sym $(BUILD)/xschem/bitcell_tap.sch $(BUILD)/xschem/bitcell_tap.sym

# and the DAC's holds its two subcells
$(BUILD)/netlist/dac6.spice: $(dac_sized) $(dac_symbols)

.DEFAULT_GOAL := $(bitcell_default_goal)
