# -----------------------------------------------------------------------------
# Makefile  Sizing flow, views and sign-off of ppf8
# -----------------------------------------------------------------------------

SPEC      ?= specs/ppf8.toml
PYTHON    ?= python3
TOOL      =  $(PYTHON) -m microsizer.cli
BUILD     =  build
SIZING    =  $(BUILD)/ppf8/filter.json
PREDICT   =  $(BUILD)/ppf8/predict.json
NETLIST   =  $(BUILD)/netlist/ppf8_filter.spice
LAYOUT    =  $(BUILD)/layout/ppf8_filter.gds
EXTRACTED =  $(BUILD)/extracted/ppf8_filter.spice
STUDY     =  $(BUILD)/study

.PHONY: all install test filter schematic layout predict views gmid symmetry capacitance \
	prediction signoff crossings study clean

all: install views gmid symmetry capacitance signoff prediction

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------
# The microsizer command is installed again unless it is this checkout's own.

install:
	@$(PYTHON) -c "import numpy, scipy, sympy, pandas, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy scipy sympy pandas pytest matplotlib
	@installed=$$(cd / && $(PYTHON) -c "import microsizer, os; \
		print(os.path.dirname(os.path.realpath(microsizer.__file__)))" 2>/dev/null); \
		[ "$$installed" = "$(realpath microsizer)" ] || $(PYTHON) -m pip install --quiet -e .

# -----------------------------------------------------------------------------
# Flow steps
# -----------------------------------------------------------------------------

$(SIZING): $(SPEC) signoff/ppf8.limits.toml microsizer/filter/search.py \
		microsizer/kit/passives.py microsizer/filter/model.py microsizer/filter/layout/units.py
	$(TOOL) filter $(SPEC)

$(NETLIST): $(SIZING) microsizer/filter/netlist.py microsizer/filter/sizing.py
	$(TOOL) schematic $(SPEC)

$(LAYOUT): $(SIZING) microsizer/filter/sizing.py $(wildcard microsizer/filter/layout/*.py) \
		microsizer/magic.py microsizer/tcl.py
	$(TOOL) layout $(SPEC)

$(PREDICT): $(SIZING) microsizer/filter/model.py microsizer/filter/sizing.py microsizer/cli.py
	$(TOOL) predict $(SPEC)

filter: $(SIZING)
schematic: $(NETLIST)
layout: $(LAYOUT)
predict: $(PREDICT)

views: schematic layout predict

# gm/ID tables of both devices at every corner and crossing, each checked at
# one bias against a separate operating point and AC run, about 10 s
gmid:
	$(TOOL) gmid $(SPEC)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

$(EXTRACTED): $(LAYOUT) $(NETLIST)
	@echo "signoff extract: Magic extraction of ppf8_filter"
	signoff extract signoff/ppf8.toml ppf8_filter

# Arm symmetry of the LVS reference and of the extracted filter
symmetry: views $(EXTRACTED)
	$(TOOL) symmetry $(SPEC) --netlist $(NETLIST)
	$(TOOL) symmetry $(SPEC) --netlist $(EXTRACTED)

# Capacitance spread within each class of nets of the extracted filter
capacitance: views $(EXTRACTED)
	$(TOOL) capacitance $(SPEC) --netlist $(EXTRACTED)

# Nodal model with the extracted wiring against the phase bench of the last
# sign-off run, on the netlist that the run extracted
prediction:
	$(TOOL) extracted $(SPEC)

signoff: views
	@echo "signoff run: DRC, LVS, extraction, the phase bench at three corners and 40 samples, about a minute"
	signoff run signoff/ppf8.toml

# Crossings of the operating range, run outside CI on the schematic
crossings: schematic
	$(TOOL) crossings $(SPEC)
	signoff sim $(BUILD)/ppf8/crossings.toml phase --schematic --samples 0

# Both filter topologies, model and phase bench on the schematic at the locked
# corners, about 20 s. The reference filter misses the phase and spread rows,
# so its signoff sim exits 1 by design. A run that fails outright leaves a log
# out, and the comparison after it stops on that.
study: $(SIZING)
	$(TOOL) study $(SPEC)
	OMP_NUM_THREADS=1 signoff sim $(STUDY)/interpolating/signoff.toml phase --schematic \
		--samples 0 -j 2 --out $(STUDY)/interpolating/sim
	@echo "signoff sim: the reference filter is expected to miss the phase and spread rows"
	OMP_NUM_THREADS=1 signoff sim $(STUDY)/reference/signoff.toml phase --schematic \
		--samples 0 -j 2 --out $(STUDY)/reference/sim || [ $$? -eq 1 ]
	$(TOOL) study $(SPEC) --simulated

clean:
	rm -rf $(BUILD)
