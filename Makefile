PYTHON := build/venv/bin/python

# the interpreter that build/venv is made from, 3.11 or later
PYTHON3 ?= python3
VENV := build/venv/.installed

.PHONY: all venv netlists layout views rules signoff test unit corners butterfly mc rtn rtn-check rtn-bench size size-bench dac clean distclean
KELBIT := build/venv/bin/kelbit

# ngspice runs at a time for every command that takes --workers; empty leaves each command its own default
WORKERS ?=
workers := $(if $(strip $(WORKERS)),--workers $(WORKERS))

# the user's flow on the committed design point, as far as it is built
all: netlists layout corners butterfly mc rtn

include xschem/netlist.mk

venv: $(VENV)
$(VENV): pyproject.toml
	$(PYTHON3) -m venv build/venv
	build/venv/bin/pip install -q --upgrade pip
	build/venv/bin/pip install -q -e ".[test]"
	touch $@

$(bitcell_sized) $(dac_sized) $(BUILD)/xschem/dac6.sch: $(VENV)

layout: build/gds/bitcell.gds
build/gds/bitcell.gds build/gds/bitcell_tap.gds build/gds/array8x8.gds build/gds/bitcell_strip.gds build/gds/dac6.gds build/lef/bitcell.lef build/lef/bitcell_tap.lef build/lef/array8x8.lef build/lef/dac6.lef &: design/bitcell.json design/dac.json kelbit/cell.py kelbit/dac/__init__.py $(wildcard kelbit/layout/*.py) $(VENV)
	$(PYTHON) -m kelbit.layout.build design/bitcell.json design/dac.json -o build/gds --lef build/lef

# the schematic figures of the design point at the five corners
corners: build/reports/bitcell_corners.md
build/reports/bitcell_corners.md: build/netlist/bitcell.spice signoff/bitcell.limits.toml $(wildcard benches/*.sp) kelbit/corners.py kelbit/spice.py kelbit/butterfly.py
	mkdir -p $(@D)
	$(PYTHON) -m kelbit.corners --netlist build/netlist/bitcell.spice --supply 1.08,1.32 $(workers) > $@.tmp
	mv $@.tmp $@
	cat $@

# the read butterfly of the committed design point at tt, with each lobe's square and signed margin
butterfly: build/butterfly/read_tt_1.2V/read_tt_1.2V_butterfly.png
build/butterfly/read_tt_1.2V/read_tt_1.2V_butterfly.png: design/bitcell.json benches/snm.sp kelbit/butterfly.py kelbit/netlist.py kelbit/spice.py $(VENV)
	$(KELBIT) butterfly design/bitcell.json --mode read --signed

# 40 mismatch samples of the committed design point at each of the five corners, seeds 11 to 50
mc: build/mc/summary.json
build/mc/summary.json: design/bitcell.json benches/snm.sp kelbit/mc.py kelbit/netlist.py kelbit/spice.py kelbit/butterfly.py $(VENV)
	$(KELBIT) mc design/bitcell.json --runs 40 --seed 11 $(workers)

# the read-margin loss to telegraph noise of the committed design point at tt and the nominal bias, with the
# chapter's example trap means; S1 takes the q0 lobe of the mc summary above
rtn: build/rtn/rtn.json
build/rtn/rtn.json: build/mc/summary.json design/bitcell.json benches/snm.sp $(wildcard kelbit/rtn/*.py) $(VENV)
	$(KELBIT) rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13 $(workers)

# the fast method against the Markov chain of equation 7, and the chance of a trap set against its joint chain
rtn-check: $(VENV)
	$(PYTHON) -m kelbit.rtn.check
	$(PYTHON) -m kelbit.rtn.check --joint --seed 7

# a benchmark, not a test: cells a second of the sampled and integrated forms on 1e6 cells at three read
# counts, and of the Markov chain on the cells that it must step at N = 1e4, on one core
rtn-bench: $(VENV)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m kelbit.rtn.bench

# the sizer's search, 5730 ngspice runs in some 8 minutes on eight cores; it writes build/cell.json, which is committed
# as design/bitcell.json only after signoff passes with it
size: $(VENV)
	$(KELBIT) size cell --vdd 1.2 --corners tt,ff,ss,fs,sf --objective area $(workers)

# sizes the DAC's unit resistor and switches and runs its transfer and settling on the schematic at the five corners;
# it writes build/dac.json, which is committed as design/dac.json only after signoff passes with it
dac: $(VENV)
	$(KELBIT) dac --bits 6 --span 0.6:1.2 --res rppd $(workers)

# a benchmark, not a test: the trials that the sizer needs on a 36-point grid scanned exhaustively
size-bench: $(VENV)
	$(PYTHON) -m kelbit.size_bench $(workers)

# the committed LEF views, which signoff compares with the built ones
views: layout
	cp build/lef/*.lef lef/

# both configurations run even when the first fails, and the target fails when either does
SIGNOFF_CONFIGS := signoff/bitcell.toml signoff/dac.toml
signoff: netlists layout
	status=0; for config in $(SIGNOFF_CONFIGS); do PATH="$(CURDIR)/build/venv/bin:$$PATH" signoff run $$config || status=1; done; exit $$status

unit: netlists layout
	$(PYTHON) -m pytest -q tests

# kelbit's own scripts for LU.b and the wide-metal spacing, on the array, dac6 and a strip of tap, bitcell and tap
rules: layout
	$(PYTHON) -m kelbit.checks.run build/gds

test: unit rules signoff

# everything that the build writes but the Python environment, which distclean removes too
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi

distclean:
	rm -rf build
