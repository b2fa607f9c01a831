PYTHON_BIN ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
GLEAN := $(PYTHON) -m glean.cli
CORNER ?= tt
# cells recognised, compared with the kit and confirmed in ngspice
RECOGNISED ?= sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_lgcp_1 sg13g2_dlhq_1
# cells characterised into the library
CELLS ?= $(RECOGNISED)
# cells that make check characterises afresh and splices into the committed library
SAMPLE ?= sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_dfrbp_2
JOBS ?= $(shell nproc)
LIB := build/lib/$(CORNER)/glean_sg13g2_$(CORNER).lib
TIMING_LIB := build/lib/$(CORNER)/timing/glean_sg13g2_$(CORNER).lib
# the add-on's output for the cells built here, kept apart from the spliced library
ADDON_LIB := build/lib/$(CORNER)/addon/glean_sg13g2_$(CORNER).lib
COMMITTED := lib/glean_sg13g2_$(CORNER).lib
RUN ?= glean characterize
TIMES := build/reports/check_times.tsv
# wall, user and system seconds of one part of make check, its children included
timed = /usr/bin/time -a -o $(TIMES) -f "$(1)\t%e\t%U\t%S" $(2)

.PHONY: lib discover compare confirm characterize addon write write-sample rehidden rewrite splice check-addon check-power map dcalc checks test check release signoff pending clean

lib: discover compare confirm characterize

discover: $(VENV)/installed
	$(GLEAN) discover $(RECOGNISED)

compare: $(VENV)/installed
	$(GLEAN) compare arcs $(RECOGNISED)

confirm: $(VENV)/installed
	$(GLEAN) confirm --corner $(CORNER) -j $(JOBS) $(RECOGNISED)

# the timing-only library, then power added to it as to any seed
characterize: $(VENV)/installed
	$(GLEAN) characterize --corner $(CORNER) -j $(JOBS) --run "$(RUN)" $(CELLS)
	$(MAKE) --no-print-directory addon
	$(GLEAN) report runtime --corner $(CORNER)
	$(GLEAN) report timing --corner $(CORNER)

addon: $(VENV)/installed
	$(GLEAN) addon --corner $(CORNER) -j $(JOBS) $(TIMING_LIB) -o $(ADDON_LIB)
	cp $(ADDON_LIB) $(LIB)

# the add-on's output against its seed
check-addon: $(VENV)/installed
	$(GLEAN) check addon $(TIMING_LIB) $(ADDON_LIB)

# the libraries again from the results, with no simulation
write: $(VENV)/installed
	$(GLEAN) write --corner $(CORNER) $(CELLS)

# the fresh sample cells in place of their groups in the committed library
splice: $(VENV)/installed
	$(GLEAN) splice $(COMMITTED) $(ADDON_LIB) -o $(LIB) $(SAMPLE)

# hidden power of some cells again from their flat netlists, then the spliced library, as the clock-length fault needs it
rehidden: $(VENV)/installed
	$(GLEAN) hidden --corner $(CORNER) -j $(JOBS) $(CELLS)
	$(MAKE) --no-print-directory rewrite

# the sample's libraries again from its results, before any splice
write-sample: $(VENV)/installed
	$(MAKE) --no-print-directory write CELLS="$(SAMPLE)"
	mkdir -p $(dir $(ADDON_LIB)) && cp $(LIB) $(ADDON_LIB)

# the spliced library again from the sample's results, as the planted writer faults need it
rewrite: write-sample
	$(MAKE) --no-print-directory splice

# the project's own checks of what signoff does not simulate, on every cell of the built library
check-power: $(VENV)/installed
	$(GLEAN) check power --corner $(CORNER) -j $(JOBS) $(RECOGNISED)

# the counter onto the built library alone
map: $(VENV)/installed
	$(GLEAN) map --corner $(CORNER) --library $(LIB)

# report_dcalc on every timing group of the built library
dcalc: $(VENV)/installed
	$(GLEAN) check dcalc --corner $(CORNER)

checks: $(VENV)/installed
	status=0; \
	$(GLEAN) check constraints --corner $(CORNER) -j $(JOBS) $(RECOGNISED) || status=1; \
	$(MAKE) --no-print-directory check-power || status=1; \
	$(MAKE) --no-print-directory dcalc || status=1; \
	$(GLEAN) compare power --corner $(CORNER) $(RECOGNISED) || status=1; \
	$(MAKE) --no-print-directory map || status=1; \
	exit $$status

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
	$(GLEAN) pending signoff/pending --library $(LIB) --results build/results/$(CORNER)

# the pending list and the time of each part are printed whatever the checks and signoff said
check:
	mkdir -p $(dir $(TIMES)) && rm -f $(TIMES)
	$(call timed,install,$(MAKE) --no-print-directory $(VENV)/installed)
	$(call timed,tests,$(MAKE) --no-print-directory test)
	$(call timed,recognition and confirmation,$(MAKE) --no-print-directory discover compare confirm)
	$(call timed,sample characterisation,$(MAKE) --no-print-directory characterize CELLS="$(SAMPLE)")
	$(call timed,add-on check,$(MAKE) --no-print-directory check-addon)
	$(call timed,splice,$(MAKE) --no-print-directory splice)
	status=0; \
	$(call timed,own checks,$(MAKE) --no-print-directory checks) || status=1; \
	$(call timed,signoff,signoff run signoff/glean.toml) || status=1; \
	$(GLEAN) pending signoff/pending --library $(LIB) --results build/results/$(CORNER) || status=1; \
	$(GLEAN) report check --corner $(CORNER) || status=1; \
	exit $$status

# all cells from an empty cache into the committed library, then the same checks
release: $(VENV)/installed
	rm -rf build/cache build/results build/lib build/checks build/confirm
	$(MAKE) --no-print-directory discover compare confirm
	$(MAKE) --no-print-directory characterize RUN="make release on commit $$(git describe --always --dirty), $$(date -u +%F)"
	$(MAKE) --no-print-directory check-addon
	cp $(LIB) $(COMMITTED)
	status=0; \
	$(MAKE) --no-print-directory checks || status=1; \
	signoff run signoff/glean.toml || status=1; \
	$(GLEAN) pending signoff/pending --library $(LIB) --results build/results/$(CORNER) || status=1; \
	exit $$status

clean:
	rm -rf build
