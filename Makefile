PYTHON := build/venv/bin/python
VENV := build/venv/.installed

.PHONY: all venv netlists layout views signoff test unit corners clean distclean
all: netlists layout corners

include xschem/netlist.mk

venv: $(VENV)
$(VENV): pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install -q --upgrade pip
	build/venv/bin/pip install -q -e ".[test]"
	touch $@

$(bitcell_sized): $(VENV)

layout: build/gds/bitcell.gds
build/gds/bitcell.gds build/gds/bitcell_tap.gds build/lef/bitcell.lef build/lef/bitcell_tap.lef: design/bitcell.json kelbit/cell.py $(wildcard kelbit/layout/*.py) $(VENV)
	$(PYTHON) -m kelbit.layout.build design/bitcell.json -o build/gds --lef build/lef

# the schematic figures of the design point at the five corners
corners: build/reports/bitcell_corners.md
build/reports/bitcell_corners.md: build/netlist/bitcell.spice signoff/bitcell.limits.toml $(wildcard benches/*.sp) kelbit/corners.py kelbit/spice.py kelbit/butterfly.py
	mkdir -p $(@D)
	rm -rf build/corners
	$(PYTHON) -m kelbit.corners --netlist build/netlist/bitcell.spice --supply 1.08,1.32 > $@.tmp
	mv $@.tmp $@
	cat $@

# the committed LEF views, which signoff compares with the built ones
views: layout
	cp build/lef/*.lef lef/

signoff: netlists layout
	PATH="$(CURDIR)/build/venv/bin:$$PATH" signoff run signoff/bitcell.toml

unit: netlists layout
	$(PYTHON) -m pytest -q tests

test: unit signoff

# everything that the build writes but the Python environment, which distclean removes too
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi

distclean:
	rm -rf build
