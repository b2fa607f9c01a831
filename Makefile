PYTHON_BIN ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
GLEAN := $(PYTHON) -m glean.cli
CORNER ?= tt
# cells recognised, compared with the kit and confirmed in ngspice
RECOGNISED ?= sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_lgcp_1 sg13g2_dlhq_1
# cells characterised into the library
CELLS ?= $(RECOGNISED)
JOBS ?= $(shell nproc)
LIB := build/lib/$(CORNER)/glean_sg13g2_$(CORNER).lib

.PHONY: lib discover compare confirm characterize checks test check signoff pending clean

lib: discover compare confirm characterize

discover: $(VENV)/installed
	$(GLEAN) discover $(RECOGNISED)

compare: $(VENV)/installed
	$(GLEAN) compare arcs $(RECOGNISED)

confirm: $(VENV)/installed
	$(GLEAN) confirm --corner $(CORNER) -j $(JOBS) $(RECOGNISED)

characterize: $(VENV)/installed
	$(GLEAN) characterize --corner $(CORNER) -j $(JOBS) $(CELLS)
	$(GLEAN) report runtime --corner $(CORNER)
	$(GLEAN) report timing --corner $(CORNER)

# the project's own checks of what signoff does not simulate
checks: $(VENV)/installed
	$(GLEAN) check constraints --corner $(CORNER) -j $(JOBS) $(CELLS)

$(VENV)/installed: pyproject.toml
	$(PYTHON_BIN) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/glean.toml

pending: $(VENV)/installed
	$(GLEAN) pending signoff/pending

# the pending list is printed whatever signoff said
check: test lib
	status=0; $(GLEAN) check constraints --corner $(CORNER) -j $(JOBS) $(CELLS) || status=1; \
	signoff run signoff/glean.toml || status=1; \
	$(GLEAN) pending signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
