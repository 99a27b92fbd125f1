# microsizer

On a fresh machine, two commands are run from the repository root.

```
make
make test
```

microsizer sizes small analog blocks on SKY130 from a block specification and writes their
netlists, layouts and benches. The first block is ppf8, two matched class-AB buffers driving a
four-to-eight-phase RC polyphase filter whose eight outputs sit on a 45 degree grid at 140 and
240 MHz.

## 1 Getting started

`make` first makes a virtual environment in .venv inside the checkout (`make install`). It sees the
machine's Python packages, fetches from PyPI only those of numpy, scipy, sympy, pandas, pytest and
matplotlib that are missing, and holds the tool itself as an editable install of this checkout, for
which pip fetches the setuptools build backend. The machine's Python and any other clone are left
alone. The sign-off configuration runs its post script and its own fault check with the Python of
.venv, so `make install` must come before a `signoff run` by hand. `make` then builds every view of
the default specification (specs/ppf8.toml), the gm/ID tables of its corners and the buffers
sized from them, checks the arm symmetry of the filter netlists and the capacitance spread of the
extracted filter, runs the sign-off, compares the nodal model with the extracted phase bench and
the buffer predictions with the ac and dc benches on the schematic, runs the startup bench, and
compares the predicted spread of the block current with 40 mismatch samples of the dc bench.
`make test` runs the unit tests with pytest. The steps can be run alone with `.venv/bin/microsizer STEP specs/ppf8.toml`, or
with `microsizer STEP specs/ppf8.toml` once `.venv/bin/activate` is sourced.

The wall times below were measured in a fresh clone on this project's machine, with every command
held to 2 cores by `taskset -c 0,1`, one after the other on commit dd95236.

| Command | Wall time | Work done |
|---|---|---|
| `make`, first run | 6 min 26 s | virtual environment, every view, gm/ID tables, buffers, checks, sign-off, predictions, the startup bench and the mismatch runs |
| `make test` | 3 min 19 s | 1474 tests and 2 listed misses |
| `make`, second run | 0.03 s | none |

Every step and check of the flow is a file target whose prerequisites are its inputs and the
modules that it runs, and each check leaves a stamp in build/checks/ when it passes. A second
`make` therefore finds nothing to do, and a changed source reruns only what depends on it (a
change to microsizer/kit/gmid.py reruns the gm/ID tables alone, one to benches/phase_post.py the
sign-off and the prediction). The faults of the sign-off rebuild the views in patched copies of
the project, so every source of the views is an input of the sign-off as well.

`make` exits 0 when the sign-off ends in SIGNOFF OPEN. `signoff run` gives that verdict, with
exit code 0, when every failing item is a row of signoff/pending, which lists the figures not
yet met and the parts of the plan not yet built. A SIGNOFF FAIL, an item that fails without a
pending row, or any failing step or check stops `make` with exit code 1.

## 2 Status

The filter cell ppf8_filter is built today. It is sized, netlisted, laid out and predicted by the
tool, and the sign-off judges it in DRC, LVS and extraction and runs the phase bench on its
extracted netlist with ideal 50 Ohm drive. The class-AB buffers and their bias are sized and
predicted by the tool and written as xschem schematics (cell ppf8_buffers), and the sign-off holds
the rows buffer_bandwidth and quiescent_current to that schematic, with the extracted filter as
load. The buffers have no layout and the top cell ppf8 is not built yet, so those two rows and
the area row cannot be met. The buffers are described in the datasheet "ppf8 buffers and bias".

Until the buffers land, the expected verdict of `signoff run signoff/ppf8.toml` is SIGNOFF OPEN,
whose failing items are all rows of signoff/pending. That list also names every part of the plan
that is not built, under microsizer: keys. Only a run whose last line reads SIGNOFF PASS is
signed off, and no release is made while the list holds a row. The figures of the filter, with
the runs that made them, are in doc/filter.md.

## 3 Tools

The project needs the tools below on the PATH, with the SKY130 PDK under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| `signoff` | DRC, LVS, extraction and the benches on the extracted netlist (version 1.6c) |
| ngspice | kit characterisation and the benches |
| Magic | layout, from the Tcl that the tool writes |
| xschem | netlists of the buffer schematics, with the kit's xschemrc |
| Python 3.11 or later | the tool, in .venv, with numpy, scipy, sympy, pandas and pytest, and matplotlib for the gm/ID plots |

`signoff run signoff/ppf8.toml` is the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending, which CI
prints on every run.

## 4 Flow

Each step reads the file of the step before and writes its own, so that any step can be rerun
alone with `microsizer STEP specs/ppf8.toml` (or `.venv/bin/python -m microsizer.cli STEP ...`).
The specification names its limits file in block.limits, as a path from the project root, which
is the folder above the one that holds the specification. For specs/ppf8.toml that is
signoff/ppf8.limits.toml of this repository.

The steps are listed in the table below. The times were measured on 2 cores, in the first
`make` of commit 7fdeece, and for the gmid and buffer steps in the first `make` of commit
dd95236.

| Step | Writes | Time |
|---|---|---|
| spec | nothing, checks the specification | |
| poles | prints a pole grid | |
| filter | build/ppf8/filter.json, unit cells, counts, corner factors and the predicted cell box | 12 s |
| schematic | build/netlist/ppf8_filter.spice, the LVS reference | 2 s |
| buffer | build/ppf8/buffer.json, the buffer pair and bias sized from the gm/ID tables at ss_hot with the predictions at every corner and crossing (bandwidth, current at 1.62, 1.8 and 1.98 V, headroom at 1.62 V and the current's sigma from the kit's mismatch) and the estimated area, and build/xschem/ with their schematics and symbols, netlisted by xschem into build/netlist/ppf8_buffers.spice (needs the gmid step) | 23 s |
| bufferbench | nothing, compares the predicted bandwidth and current with the ac and dc benches on the schematic (`--bench-values` for other values.csv files) | 1 s |
| buffermc | nothing, compares the sample sigma of the block current over the mismatch runs of the dc bench in build/buffer/mismatch with the predicted sigma, and holds the worst sample to the current budgets | |
| buffersupply | nothing, compares the predicted currents and headroom with the supply bench in build/buffer/crossings/supply | |
| layout | build/layout/ppf8_filter.mag and .gds | 17 s |
| predict | build/ppf8/predict.json, the nodal model at every corner and tone | 2 s |
| gmid | build/gmid/CORNER.csv, gm/ID tables of nfet_01v8 and pfet_01v8 at every corner and crossing, with a body-bias axis and the figures seen at the terminals, each checked at three biases against a separate ngspice run (`--jobs`, by default the CPUs that the process may use, `--plot FOLDER` for the plots) | 91 s |
| symmetry | nothing, checks that every arm of every stage holds the same devices (`--netlist` for another netlist) | 2 s a netlist |
| capacitance | nothing, checks the spread of the extracted capacitance within each class of filter nets (`--netlist`, by default the netlist of `signoff extract`) | 2 s |
| extracted | nothing, compares the nodal model with the extracted wiring against the phase bench of the last sign-off run (`--netlist`, `--values`) | 2 s |
| crossings | build/ppf8/crossings.toml, the crossings of the operating range as corners | |
| montecarlo | prints the nodal model's unit-mismatch Monte Carlo at tt, worst, mean and sigma at each tone and the spread of the worst over further seeds (`--samples`, `--seed`, `--sets`, `--netlist` for the extracted wiring) | |
| study | build/study/, both topologies sized for the same tones with their schematics, signoff configurations and model figures (`--simulated` reads the phase bench runs beside the model) | |
| wiring | build/wiring/, the filter drawn and extracted at several MiM sides and the law of the drawn wiring per unit that the sizing uses (`--sides`, `--fit`), about a minute a side | |

In the run of commit 7fdeece, `signoff extract` took 4 s and `signoff run signoff/ppf8.toml`
177 s, of which the faults took 107 s. On commit dd95236 the faults took 101 s, the start-up
fault among them.

A step that fails writes nothing that a later step reads. Every output file is written to a
temporary file in its folder and then renamed, and a failed layout run keeps the last good
layout. The layout step draws in a scratch folder, and Magic ends with the step, also when the
step is killed. A later run removes the scratch folders and temporary files that a killed run
left. A step run before the filter step stops and asks for it, and the sizing file is read
strictly, so an unknown or missing field stops every step that reads it.

`make symmetry` checks the LVS reference and the netlist of `signoff extract`, and `make
capacitance` checks the same extracted netlist. `make prediction` runs the extracted step after
the sign-off. CI runs all three, and `make gmid` before them. The tables are described in the
datasheet "gm/ID tables of nfet_01v8 and pfet_01v8", and the eight of them take about 270 MB in
build/gmid. `make buffer` runs the buffer step, `make bufferbench` runs the ac and dc benches on
the schematic at the three corners with `signoff sim` and then the bufferbench step, and `make
startup` runs the startup bench there, whose post script fails a run that ends away from the
operating point of its corner after any of its three supply ramps. CI runs all three. `make
buffermc` runs the dc bench on the schematic with 40 mismatch samples at tt and
ss_hot_low_passives and then the buffermc step, and CI runs it after them. On 2 cores `make
buffermc` took 38 s and `make startup` 8 s (commit dd95236). `make
crossings` runs the phase, ac, dc and startup benches on the schematic at the crossings and
compares the predictions there, then runs the supply bench at tt and ss_low_passives and the
buffersupply step, outside CI. `make study` sizes the interpolating and reference
topologies and runs the phase bench on both schematics at the locked corners, in 34 s on 2 cores
(commit 7fdeece), and CI runs it. Its figures are in the ppf8_filter topology study.

## 5 Layout of the repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| microsizer/ | the Python package: the command line, the specification reader, the ngspice and Magic runners and the Tcl writer that every block shares |
| microsizer/kit/ | kit characterisation: passive corner factors, gm/ID tables and their plots, the kit's mismatch coefficients |
| microsizer/filter/ | ppf8_filter: pole search, nodal model, netlist, sizing-file reader, symmetry, wiring, extracted wiring, study, Monte Carlo, capacitance spread, phase-grid measures and the layout generator |
| microsizer/buffer/ | ppf8_buffers: device lists, table lookups, bias and small-signal models, the spread of the current from mismatch, kit runs of the filter load, sizing and the comparisons with the benches |
| specs/ | block specifications |
| benches/ | ngspice decks and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests in the same folders as the package (tests/filter/, tests/kit/, tests/buffer/), own cases in tests/cases/, fault patches in tests/faults/ |
| doc/ | design review, datasheets and study notes |
