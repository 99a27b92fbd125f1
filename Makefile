# -----------------------------------------------------------------------------
# Makefile  Sizing flow, views and sign-off of ppf8
# -----------------------------------------------------------------------------

SPEC    ?= specs/ppf8.toml
PYTHON  ?= python3
TOOL     = $(PYTHON) -m microsizer.cli
BUILD    = build
SIZING   = $(BUILD)/ppf8/filter.json
NETLIST  = $(BUILD)/netlist/ppf8_filter.spice
LAYOUT   = $(BUILD)/layout/ppf8_filter.gds

.PHONY: all install test filter schematic layout predict views signoff crossings clean

all: install views signoff

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------

install:
	@$(PYTHON) -c "import numpy, scipy, sympy, pandas, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy scipy sympy pandas pytest
	@command -v microsizer >/dev/null || $(PYTHON) -m pip install --quiet -e .

# -----------------------------------------------------------------------------
# Flow steps
# -----------------------------------------------------------------------------

$(SIZING): $(SPEC) signoff/ppf8.limits.toml microsizer/filter.py microsizer/kit.py microsizer/model.py
	$(TOOL) filter $(SPEC)

$(NETLIST): $(SIZING) microsizer/netlist.py
	$(TOOL) schematic $(SPEC)

$(LAYOUT): $(SIZING) $(wildcard microsizer/layout/*.py)
	$(TOOL) layout $(SPEC)

filter: $(SIZING)
schematic: $(NETLIST)
layout: $(LAYOUT)

predict: $(SIZING)
	$(TOOL) predict $(SPEC)

views: schematic layout predict

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/ppf8.toml

# Crossings of the operating range, run outside CI on the schematic
crossings: schematic
	$(TOOL) crossings $(SPEC)
	signoff sim $(BUILD)/ppf8/crossings.toml phase --schematic --samples 0

clean:
	rm -rf $(BUILD)
