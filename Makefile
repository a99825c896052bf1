PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= $(PYTHON_EXE)
VENV = build/venv
CELLS = classe_switch classe_c0
RINGED = classe_switch
DESIGNS = classe_base classe_bypass
SOURCES = $(shell find welgen -name '*.py')
GDS = $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds)

.PHONY: all setup test check study signoff clean

all: $(GDS)

define CELL_RULE
build/$(1)/$(1).gds: $$(SOURCES)
	$$(PYTHON) -m welgen.build $(1) build/$(1)
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

# TESTS
$(VENV)/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest

setup: $(VENV)/bin/pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# OWN LAYOUT CHECKS
check: all
	$(PYTHON) -m welgen.checks.guard_ring $(foreach cell,$(RINGED),build/$(cell)/$(cell).gds)

# DESIGN STUDY (generated tables under doc/study)
study:
	$(PYTHON) -m welgen.classe.study
	$(PYTHON) -m welgen.classe.fit

# SIGN-OFF
signoff: all
	status=0; for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; exit $$status

clean:
	rm -rf $(foreach cell,$(CELLS),build/$(cell)) build/signoff
