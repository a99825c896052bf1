PYTHON_EXE ?= /opt/eda/bin/python3
VENV = build/venv
PYTHON = $(VENV)/bin/python -P
PIP = $(VENV)/bin/python -m pip --quiet --disable-pip-version-check --no-cache-dir
TOOLS = 'setuptools>=70.1' pytest cma
INSTALLED = $(VENV)/installed
BASE_CELLS = classe_switch classe_c0 classe_c1 classe_c2 classe_c3 classe_cc classe_l0 classe_l1 classe_bias classe_rb classe_clamp classe_inv
BYPASS_CELLS = bypass_switch bypass_c0 bypass_c1 bypass_c2 bypass_c3 bypass_c4 bypass_cc bypass_l0 bypass_l1 bypass_bias bypass_rb bypass_clamp bypass_inv
CELLS = $(BASE_CELLS) $(BYPASS_CELLS)
BASE_SPIRALS = classe_l0 classe_l1
BYPASS_SPIRALS = bypass_l0 bypass_l1
SPIRALS = $(BASE_SPIRALS) $(BYPASS_SPIRALS)
RINGED = classe_switch classe_bias classe_clamp classe_inv bypass_switch bypass_bias bypass_clamp bypass_inv
DESIGNS = classe_base classe_bypass
SOURCES = $(shell find welgen -name '*.py')
GDS = $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds)
EXTRACTED = $(foreach cell,$(SPIRALS),build/$(cell)/$(cell).extracted.spice)
NETLISTS = $(foreach design,$(DESIGNS),build/$(design)/$(design).spice)

.PHONY: all decks extract setup import-check test check rules study sizing enable drive signoff clean

all: $(GDS) $(EXTRACTED) $(NETLISTS) decks

define CELL_RULE
build/$(1)/$(1).gds: $(INSTALLED)
	$$(PYTHON) -m welgen.build $(1) build/$(1)
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

# BLOCK NETLISTS from the cells, until the blocks are laid out
define BLOCK_RULE
build/$(1)/$(1).spice: $(INSTALLED)
	$$(PYTHON) -m welgen.build $(1) build/$(1)
endef
$(foreach design,$(DESIGNS),$(eval $(call BLOCK_RULE,$(design))))

# BENCH DECKS of the blocks under benches/, written from their cells (a test holds the committed ones)
decks: $(INSTALLED)
	$(PYTHON) -m welgen.benches.decks

# OWN EXTRACTION of the cells that hold a spiral, which Magic cannot extract, at the corners of their design
define EXTRACT_RULE
build/$(1)/$(1).extracted.spice: build/$(1)/$(1).gds
	$$(PYTHON) -m welgen.extract signoff/$(2).limits.toml $$< build/$(1)/$(1).spice $$@
endef
$(foreach cell,$(BASE_SPIRALS),$(eval $(call EXTRACT_RULE,$(cell),classe_base)))
$(foreach cell,$(BYPASS_SPIRALS),$(eval $(call EXTRACT_RULE,$(cell),classe_bypass)))

extract: $(EXTRACTED)

# INSTALL
# make -B remakes both stamps, so each step is skipped when its work is done, and PyPI is
# asked only while pytest, cma or setuptools 70.1 is missing. The stamps are replaced, never touched,
# because a fault copy of the project hard-links the files of this venv.
$(VENV)/ready:
	test -x $(VENV)/bin/python || $(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PIP) install --no-index $(TOOLS) 2>/dev/null || $(PIP) install $(TOOLS)
	rm -f $@ && touch $@

# setuptools can carry a deleted module from an old build/lib into the wheel
$(INSTALLED): pyproject.toml $(SOURCES) $(VENV)/ready
	rm -rf build/lib build/bdist.* welgen.egg-info
	$(PIP) install --no-index --no-deps --no-build-isolation .
	rm -f $@ && touch $@

setup: $(INSTALLED)

# TESTS
# import-check fails unless welgen is imported from the venv, away from the source tree
import-check: $(INSTALLED)
	cd / && $(CURDIR)/$(VENV)/bin/python -P -c 'import sys, welgen; sys.exit(None if welgen.__file__.startswith(sys.prefix + "/") else f"welgen is imported from {welgen.__file__}, outside {sys.prefix}")'

test: import-check
	PYTHONSAFEPATH=1 $(VENV)/bin/python -m pytest -q tests

# OWN LAYOUT CHECKS
check: all
	$(PYTHON) -m welgen.checks.guard_ring $(foreach cell,$(RINGED),build/$(cell)/$(cell).gds)
	$(PYTHON) -m welgen.checks.latchup $(GDS)
	$(PYTHON) -m welgen.checks.spacing $(GDS)

# KIT RULES (the command of the rule_m1e_wrong fault)
rules: $(INSTALLED)
	PYTHONSAFEPATH=1 $(VENV)/bin/python -m pytest -q tests/test_tech_rules.py -k rules_match_kit

# DESIGN STUDY (generated tables under doc/study)
study: $(INSTALLED)
	$(PYTHON) -m welgen.study.study
	$(PYTHON) -m welgen.study.fit

# SIZING SEARCH
# Three seeds of each network with cma. Each search runs its populations in two processes with one
# ngspice each. A run with the drawn gate drive and the gate's low level at every corner took about
# 7 s of one core in run P4 of the design study (89 minutes for the six searches on 8 cores), and the
# corner checks of run P6 took 17 minutes on 8 workers, so make -j6 sizing takes about 110 minutes.
# The comparison with our own strategy at the same count and score is make compare (run P8).
SEARCH_base-ac-cma-seed1 = base ac --strategy cma --seed 1 --runs 1000 --workers 2
SEARCH_base-ac-cma-seed2 = base ac --strategy cma --seed 2 --runs 1000 --workers 2
SEARCH_base-ac-cma-seed3 = base ac --strategy cma --seed 3 --runs 1000 --workers 2
SEARCH_bypass-ac-cma-seed1 = bypass ac --strategy cma --seed 1 --runs 1000 --workers 2
SEARCH_bypass-ac-cma-seed2 = bypass ac --strategy cma --seed 2 --runs 1000 --workers 2
SEARCH_bypass-ac-cma-seed3 = bypass ac --strategy cma --seed 3 --runs 1000 --workers 2
SEARCHES = $(sort $(patsubst SEARCH_%,%,$(filter SEARCH_base-% SEARCH_bypass-%,$(.VARIABLES))))
SEARCH_FOLDERS = $(sort $(foreach search,$(SEARCHES),build/search/$(search)))

build/search/%/done: | $(INSTALLED)
	mkdir -p build/search/logs
	$(PYTHON) -m welgen.sizing.search $(SEARCH_$*) > build/search/logs/$*.log
	touch $@

build/search/checks.json: $(foreach search,$(SEARCH_FOLDERS),$(search)/done)
	$(PYTHON) -m welgen.sizing.report check $(SEARCH_FOLDERS) --workers 8

sizing: build/search/checks.json
	$(PYTHON) -m welgen.sizing.report report $(SEARCH_FOLDERS)

# STRATEGY COMPARISON: our own strategy at the count and score of the cma searches, in folders of
# its own so that the report does not take its points (run P8 of the design study)
COMPARE_SEEDS = 1 2
build/compare/base-ac-own-seed%/done: | $(INSTALLED)
	mkdir -p build/compare/logs
	$(PYTHON) -m welgen.sizing.search base ac --strategy own --seed $* --runs 1000 --workers 3 --folder build/compare/base-ac-own-seed$* > build/compare/logs/base-ac-own-seed$*.log
	touch $@

.PHONY: compare
compare: $(foreach seed,$(COMPARE_SEEDS),build/compare/base-ac-own-seed$(seed)/done)
	tail -qn1 build/compare/logs/*.log

# enable runs of the chosen points against their bias time constant (about a minute on 3 cores)
enable: $(INSTALLED)
	$(PYTHON) -m welgen.sizing.report enable --workers 3 --output doc/study/enable.md

# GATE DRIVE TESTBENCH at the corners and crossings, and its cost against the ideal drive
# (about 5 minutes with 6 workers)
drive: $(INSTALLED)
	$(PYTHON) -m welgen.benches.drive --workers 6 --output doc/cells/gate_drive_runs.md

# the same with the gate drive cells and the coupling MIM as Magic extracts them
.PHONY: drive-extracted
drive-extracted: all
	signoff extract signoff/classe_base.toml classe_bias classe_rb classe_clamp classe_inv classe_cc
	$(PYTHON) -m welgen.benches.drive --workers 6 --extracted --output doc/cells/gate_drive_extracted.md

# BLOCK BENCHES at the corners and the seven crossings, on the schematic (outside CI, about 8 minutes on 8 cores)
.PHONY: crossings fault-figures
crossings: all
	$(PYTHON) -m welgen.benches.crossings --output doc/cells/block_crossings.md

# the same in a copy of the project with each circuit fault planted
CIRCUIT_FAULTS = switch_half_width c0_missing
build/faults/%/figures.md: | $(INSTALLED)
	rm -rf build/faults/$*
	mkdir -p build/faults/$*/build
	rsync -a --exclude /build --exclude /.git ./ build/faults/$*/
	cp -al $(VENV) build/faults/$*/build/venv
	cd build/faults/$* && patch -p1 < tests/faults/$*.patch && $(MAKE) all && \
		$(PYTHON) -m welgen.benches.crossings --label "with $* planted" --output figures.md

fault-figures: $(foreach fault,$(CIRCUIT_FAULTS),build/faults/$(fault)/figures.md)
	for figures in $^; do cat $$figures; echo; done | sed '$$d' > doc/cells/block_faults.md

# SIGN-OFF
signoff: all
	status=0; for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; exit $$status

# switch wiring, extracted against schematic at every corner (rewrites the table of doc/cells/classe_switch.md)
.PHONY: wiring
wiring: build/classe_switch/classe_switch.gds
	signoff extract signoff/classe_base.toml classe_switch
	$(PYTHON) -m welgen.benches.wiring --workers 3 --note doc/cells/classe_switch.md

clean:
	rm -rf $(foreach cell,$(CELLS),build/$(cell)) build/signoff build/lib build/bdist.* welgen.egg-info
