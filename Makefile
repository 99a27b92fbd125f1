# -----------------------------------------------------------------------------
# Makefile  Sizing flow, views and sign-off of ppf8
# -----------------------------------------------------------------------------

SPEC        ?= specs/ppf8.toml
BASE_PYTHON ?= python3
VENV        =  .venv
PYTHON      =  $(VENV)/bin/python
INSTALLED   =  $(VENV)/installed
TOOL        =  $(PYTHON) -m microsizer.cli
PACKAGES    =  numpy scipy sympy pandas pytest matplotlib

BUILD       =  build
CELL        =  ppf8_filter
CONFIG      =  signoff/ppf8.toml
LIMITS      =  signoff/ppf8.limits.toml
SIZING      =  $(BUILD)/ppf8/filter.json
PREDICT     =  $(BUILD)/ppf8/predict.json
NETLIST     =  $(BUILD)/netlist/$(CELL).spice
LAYOUT      =  $(BUILD)/layout/$(CELL).gds
EXTRACTED   =  $(BUILD)/extracted/$(CELL).spice
BUFFERS     =  $(BUILD)/netlist/ppf8_buffers.spice
BUFFER_SIM  =  $(BUILD)/buffer
CROSSINGS   =  $(BUILD)/ppf8/crossings.toml
CHECKS      =  $(BUILD)/checks
STUDY       =  $(BUILD)/study

# Mismatch runs of the dc bench, which must match buffer.mismatch_corners and
# buffer.mismatch_samples of the specification
MISMATCH_CORNERS = tt,ss_hot_low_passives
MISMATCH_SAMPLES = 40

.PHONY: all install test filter schematic layout predict views gmid buffer symmetry \
	capacitance prediction signoff bufferbench startup buffermc crossings study clean

all: views gmid buffer symmetry capacitance signoff prediction bufferbench startup buffermc

# -----------------------------------------------------------------------------
# Sources of each target
# -----------------------------------------------------------------------------

ROOT_CODE    = microsizer/__init__.py microsizer/cli.py microsizer/spec.py microsizer/files.py
KIT_CODE     = microsizer/ngspice.py microsizer/kit/passives.py
LAYOUT_CODE  = $(wildcard microsizer/filter/layout/*.py) microsizer/magic.py microsizer/tcl.py
MODEL_CODE   = $(addprefix microsizer/filter/, model.py measure.py netlist.py sizing.py)
SIZING_CODE  = $(ROOT_CODE) $(KIT_CODE) $(MODEL_CODE) $(LAYOUT_CODE) \
	microsizer/filter/search.py microsizer/filter/poles.py
GMID_CODE    = $(ROOT_CODE) $(KIT_CODE) microsizer/kit/gmid.py
WIRING_CODE  = $(ROOT_CODE) $(MODEL_CODE) microsizer/values.py microsizer/filter/parasitics.py \
	microsizer/filter/symmetry.py microsizer/filter/extracted.py
STUDY_CODE   = $(SIZING_CODE) microsizer/filter/study.py
BUFFER_CODE  = $(ROOT_CODE) $(KIT_CODE) microsizer/xschem.py microsizer/kit/gmid.py \
	microsizer/kit/mismatch.py microsizer/filter/netlist.py \
	$(filter-out %/compare.py %/spread.py %/supply.py, $(wildcard microsizer/buffer/*.py))
BENCHES      = benches/phase.sp benches/phase_post.py
BUFFER_BENCH = benches/ac.sp benches/ac_post.py benches/dc.sp benches/wrdata.py
SIGNOFF_IN   = $(CONFIG) $(LIMITS) signoff/pending $(BENCHES) $(BUFFER_BENCH) $(BUFFERS) \
	benches/startup.sp benches/startup_post.py $(wildcard tests/faults/*.patch)

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------
# The tool lives in a virtual environment inside the checkout, so that two
# clones never share one editable install. It sees the machine's packages and
# fetches only those that are missing.

install: $(INSTALLED)

# A venv without its own pip borrows the machine's, which saves 10 s; where the
# machine has none, ensurepip puts one in.
$(INSTALLED): pyproject.toml
	[ -x $(PYTHON) ] || $(BASE_PYTHON) -m venv --system-site-packages --without-pip $(VENV)
	$(PYTHON) -m pip --version >/dev/null 2>&1 || $(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c "import importlib, sys; [importlib.import_module(name) for name in sys.argv[1:]]" \
		$(PACKAGES) 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

# -----------------------------------------------------------------------------
# Flow steps
# -----------------------------------------------------------------------------

$(SIZING): $(SPEC) $(LIMITS) $(SIZING_CODE) | $(INSTALLED)
	$(TOOL) filter $(SPEC)

$(NETLIST): $(SIZING) $(ROOT_CODE) $(MODEL_CODE) | $(INSTALLED)
	$(TOOL) schematic $(SPEC)

$(LAYOUT): $(SIZING) $(ROOT_CODE) $(LAYOUT_CODE) microsizer/filter/netlist.py \
		microsizer/filter/sizing.py | $(INSTALLED)
	$(TOOL) layout $(SPEC)

$(PREDICT): $(SIZING) $(ROOT_CODE) $(MODEL_CODE) | $(INSTALLED)
	$(TOOL) predict $(SPEC)

filter: $(SIZING)
schematic: $(NETLIST)
layout: $(LAYOUT)
predict: $(PREDICT)

views: $(NETLIST) $(LAYOUT) $(PREDICT)

# gm/ID tables of both devices at every corner and crossing, each checked at
# three biases against a separate operating point and AC run, about 80 s on 2 cores
$(CHECKS)/gmid: $(SPEC) $(LIMITS) $(GMID_CODE) | $(INSTALLED)
	$(TOOL) gmid $(SPEC)
	@mkdir -p $(@D) && touch $@

gmid: $(CHECKS)/gmid

# Buffer pair and bias sized from the tables at the design corner, with the
# filter load and passives of a kit run at every corner and crossing. xschem
# then netlists the schematics. About a minute on 2 cores
$(BUFFERS): $(CHECKS)/gmid $(SIZING) $(SPEC) $(LIMITS) $(BUFFER_CODE) | $(INSTALLED)
	$(TOOL) buffer $(SPEC)

buffer: $(BUFFERS)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q

$(EXTRACTED): $(LAYOUT) $(NETLIST) $(CONFIG)
	@echo "signoff extract: Magic extraction of $(CELL)"
	signoff extract $(CONFIG) $(CELL)

# Arm symmetry of the LVS reference and of the extracted filter
$(CHECKS)/symmetry: $(NETLIST) $(EXTRACTED) $(SIZING) $(ROOT_CODE) microsizer/filter/symmetry.py \
		microsizer/filter/sizing.py | $(INSTALLED)
	$(TOOL) symmetry $(SPEC) --netlist $(NETLIST)
	$(TOOL) symmetry $(SPEC) --netlist $(EXTRACTED)
	@mkdir -p $(@D) && touch $@

# Capacitance spread within each class of nets of the extracted filter
$(CHECKS)/capacitance: $(EXTRACTED) $(SIZING) $(ROOT_CODE) microsizer/filter/parasitics.py \
		microsizer/filter/sizing.py | $(INSTALLED)
	$(TOOL) capacitance $(SPEC) --netlist $(EXTRACTED)
	@mkdir -p $(@D) && touch $@

symmetry: $(CHECKS)/symmetry
capacitance: $(CHECKS)/capacitance

# The sign-off exits 0 on SIGNOFF OPEN, where every failing item is a row of
# signoff/pending, and 1 on SIGNOFF FAIL. The faults rebuild the views in
# patched copies, so the views stand for the sources that they read.
$(CHECKS)/signoff: $(NETLIST) $(LAYOUT) $(PREDICT) $(SIGNOFF_IN) | $(INSTALLED)
	@echo "signoff run: DRC, LVS, extraction, the phase bench at three corners and 40 samples, and the faults, about three minutes on 2 cores"
	signoff run $(CONFIG)
	@mkdir -p $(@D) && touch $@

signoff: $(CHECKS)/signoff

# Nodal model with the extracted wiring against the phase bench of the last
# sign-off run, on the netlist that the run extracted
$(CHECKS)/prediction: $(CHECKS)/signoff $(SIZING) $(WIRING_CODE) | $(INSTALLED)
	$(TOOL) extracted $(SPEC)
	@mkdir -p $(@D) && touch $@

prediction: $(CHECKS)/prediction

# Predicted bandwidth and current against the ac and dc benches on the
# schematic at the three corners
$(CHECKS)/bufferbench: $(BUFFERS) $(CONFIG) $(LIMITS) $(BUFFER_BENCH) \
		microsizer/buffer/compare.py microsizer/values.py | $(INSTALLED)
	signoff sim $(CONFIG) ac --schematic --out $(BUFFER_SIM)/ac
	signoff sim $(CONFIG) dc --schematic --out $(BUFFER_SIM)/dc
	$(TOOL) bufferbench $(SPEC)
	@mkdir -p $(@D) && touch $@

bufferbench: $(CHECKS)/bufferbench

# Operating point, then ramps of 100 ns, 10 us and 1 ms from a dead supply, each
# with a common-mode step, on the schematic at the three corners, about 5 s a
# corner. The post script fails a run that ends away from the operating point
$(CHECKS)/startup: $(BUFFERS) $(CONFIG) $(LIMITS) benches/startup.sp benches/startup_post.py \
		benches/wrdata.py | $(INSTALLED)
	signoff sim $(CONFIG) startup --schematic --out $(BUFFER_SIM)/startup
	@mkdir -p $(@D) && touch $@

startup: $(CHECKS)/startup

# Crossings of the operating range as corners of the sign-off configuration
$(CROSSINGS): $(SPEC) $(ROOT_CODE) | $(INSTALLED)
	$(TOOL) crossings $(SPEC)

# Block current over the mismatch samples of the dc bench on the schematic,
# against the predicted sigma and the current budgets. The step fails on runs
# whose corners or samples differ from the specification
$(CHECKS)/buffermc: $(BUFFERS) $(CROSSINGS) $(CONFIG) $(LIMITS) benches/dc.sp $(ROOT_CODE) \
		microsizer/buffer/spread.py microsizer/buffer/sizing.py | $(INSTALLED)
	OMP_NUM_THREADS=1 signoff sim $(CROSSINGS) dc --schematic --samples $(MISMATCH_SAMPLES) \
		--corner $(MISMATCH_CORNERS) --out $(BUFFER_SIM)/mismatch
	$(TOOL) buffermc $(SPEC)
	@mkdir -p $(@D) && touch $@

buffermc: $(CHECKS)/buffermc

# Crossings of the operating range, run outside CI on the schematic
crossings: $(CROSSINGS) $(NETLIST) $(BUFFERS) benches/supply.sp microsizer/buffer/supply.py \
		| $(INSTALLED)
	signoff sim $(BUILD)/ppf8/crossings.toml phase --schematic --samples 0 \
		--out $(BUFFER_SIM)/crossings/phase
	for bench in ac dc startup; do \
		signoff sim $(BUILD)/ppf8/crossings.toml $$bench --schematic \
			--out $(BUFFER_SIM)/crossings/$$bench || exit 1; \
	done
	$(TOOL) bufferbench $(SPEC) --bench-values $(BUFFER_SIM)/crossings/ac/spec/values.csv \
		$(BUFFER_SIM)/crossings/dc/spec/values.csv
	OMP_NUM_THREADS=1 signoff sim $(BUILD)/ppf8/crossings.toml supply --schematic \
		--corner tt,ss_low_passives --out $(BUFFER_SIM)/crossings/supply
	$(TOOL) buffersupply $(SPEC)

# Both filter topologies, model and phase bench on the schematic at the locked
# corners, about 35 s on 2 cores. The reference filter misses the phase and spread rows,
# so its signoff sim exits 1 by design. A run that fails outright leaves a log
# out, and the comparison after it stops on that.
$(CHECKS)/study: $(SIZING) $(SPEC) $(LIMITS) $(STUDY_CODE) $(BENCHES) | $(INSTALLED)
	$(TOOL) study $(SPEC)
	OMP_NUM_THREADS=1 signoff sim $(STUDY)/interpolating/signoff.toml phase --schematic \
		--samples 0 -j 2 --out $(STUDY)/interpolating/sim
	@echo "signoff sim: the reference filter is expected to miss the phase and spread rows"
	OMP_NUM_THREADS=1 signoff sim $(STUDY)/reference/signoff.toml phase --schematic \
		--samples 0 -j 2 --out $(STUDY)/reference/sim || [ $$? -eq 1 ]
	$(TOOL) study $(SPEC) --simulated
	@mkdir -p $(@D) && touch $@

study: $(CHECKS)/study

clean:
	rm -rf $(BUILD)
