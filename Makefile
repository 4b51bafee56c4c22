SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all views test pytest signoff hand review study study-ci clean

# LIBRARY
all: $(VENV)/ready
	$(PYTHON) -m isoslice.build
	$(PYTHON) -m isoslice.array

# Copy the rebuilt abstracts over the committed ones after a layout change
views: all
	cp build/lef/*.lef lef/

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
test: all
	$(MAKE) pytest
	$(MAKE) review
	$(MAKE) study-ci
	$(MAKE) signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/isoslice.toml

# ls_dls_inv_1 bench figures of the last signoff run against hand calculations at tt_027
hand: $(VENV)/ready
	$(PYTHON) -m isoslice.handcheck

# Second review of the plan: rise delay with and without the isolated well, and over temperature at ss
review: $(VENV)/ready
	$(PYTHON) benches/review/run_cases.py

# DLS study: every point on 8 cores, then the report tables in doc/ and plots in build/study
study: all
	$(PYTHON) -m isoslice.study

# Fixed subset of the study against its committed rows, on the GDS of make all
study-ci: $(VENV)/ready
	$(PYTHON) -m isoslice.study --ci

clean:
	rm -rf build
