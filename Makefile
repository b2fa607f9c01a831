PYTHON_BIN ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
GLEAN := $(PYTHON) -m glean.cli
CORNER ?= tt
CELLS ?= sg13g2_dlhq_1 sg13g2_dfrbp_2
JOBS ?= $(shell nproc)
LIB := build/lib/$(CORNER)/glean_sg13g2_$(CORNER).lib

.PHONY: lib discover characterize test check signoff pending clean

lib: $(VENV)/installed
	$(GLEAN) discover $(CELLS)
	$(GLEAN) characterize --corner $(CORNER) -j $(JOBS) $(CELLS)
	$(GLEAN) report runtime --corner $(CORNER)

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
	status=0; signoff run signoff/glean.toml || status=$$?; \
	$(GLEAN) pending signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
