SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
OPENROAD ?= openroad
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: all layout characterise views ring test pytest signoff hand periodic review study study-ci study-second clean

# LIBRARY
all: layout characterise

layout: $(VENV)/ready
	$(PYTHON) -m isoslice.build
	$(PYTHON) -m isoslice.array

# Liberty and Verilog from ngspice on signoff's extraction, into build/lib and build/verilog
characterise: layout
	$(SIGNOFF) extract signoff/isoslice.toml ls_dls_inv_1
	$(SIGNOFF) extract signoff/isoslice.toml ls_dls_buf_1
	$(PYTHON) -m isoslice.characterise

# Copy the rebuilt views over the committed ones after a layout or circuit change
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Pad-ring case: kit pads with a slice on each output pad, routed by OpenROAD on one thread and
# streamed with the kit's GDS into build/gds/pad_ring.gds for signoff's drc and lvs
ring: layout
	mkdir -p build/ring
	RING_OUT=build/ring RING_VERILOG=ring/pad_ring.v RING_SLICE_LEF="$(sort $(wildcard build/lef/ls_*.lef))" \
	  RING_SLICE_LIB=lib/isoslice_tt_027.lib $(OPENROAD) -no_init -threads 1 -exit ring/pad_ring.tcl \
	  > build/ring/openroad.log 2>&1 || { tail -20 build/ring/openroad.log; exit 1; }
	$(PYTHON) -m isoslice.ring

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
# The pad-ring case reads the committed Liberty, so it is routed beside the characterisation.
# pytest, the review cases, the study subset and the periodic check read nothing that signoff
# writes, so they run beside it, each target's output printed when it ends; make hand reads
# signoff's figures and runs after it
test: layout
	$(MAKE) -j2 --output-sync=target characterise ring
	$(MAKE) -j6 --output-sync=target pytest review study-ci signoff periodic
	$(MAKE) hand

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/isoslice.toml

# Bench figures of the last signoff run at tt_027 against hand calculations (ls_dls_inv_1) and
# second simulations (the buffer's glitch, share landing and both cells' rise under load), and the
# characteriser's rise energy
hand: $(VENV)/ready
	$(PYTHON) -m isoslice.characterise.hand
	$(PYTHON) -m isoslice.handcheck
	$(PYTHON) -m isoslice.crosscheck

# Liberty's rise at tt_027 into 5 fF against the rise after three cycles of 1 ms holds on the same
# netlist, one cell a job; a gap where Liberty is the shorter must stand in signoff/pending
PERIODIC_CELLS := ls_dls_inv_1 ls_dls_buf_1

periodic: $(addprefix periodic-,$(PERIODIC_CELLS))

periodic-%: $(VENV)/ready
	$(PYTHON) -m isoslice.characterise.periodic $* --out build/periodic/$*

# Second review of the plan: rise delay with and without the isolated well, and over temperature at ss
review: $(VENV)/ready
	$(PYTHON) benches/review/run_cases.py

# DLS study: every point on 8 cores, then the report tables in doc/ and plots in build/study
study: all
	$(PYTHON) -m isoslice.study

# Second stage of ls_dls_buf_1: L(MN2) candidates on the study's benches, three workers
study-second: layout
	$(PYTHON) -m isoslice.study.second --workers 3

# Fixed subset of the study against its committed rows, on the GDS of make all
study-ci: $(VENV)/ready
	$(PYTHON) -m isoslice.study --ci

clean:
	rm -rf build
