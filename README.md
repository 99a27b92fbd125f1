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

`make` installs the Python packages that are missing, builds every view of the default
specification (specs/ppf8.toml) and the gm/ID tables of its corners, checks the arm symmetry
of the filter netlists and the capacitance spread of the extracted filter, runs the sign-off
and compares the nodal model with the extracted phase bench. `make test` runs the unit tests with pytest.

## 2 Status

The filter cell ppf8_filter is built today. It is sized, netlisted, laid out and predicted by the
tool, and the sign-off judges it in DRC, LVS and extraction and runs the phase bench on its
extracted netlist with ideal 50 Ohm drive. The class-AB buffers, their bias and the top cell ppf8
are not built yet, so the rows buffer_bandwidth, quiescent_current and area cannot be met.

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
| Python 3.11 | the tool, with numpy, scipy, sympy, pandas and pytest, and matplotlib for the gm/ID plots |

`signoff run signoff/ppf8.toml` is the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending, which CI
prints on every run.

## 4 Flow

Each step reads the file of the step before and writes its own, so that any step can be rerun
alone with `microsizer STEP specs/ppf8.toml` (or `python3 -m microsizer.cli STEP ...`).

| Step | Writes |
|---|---|
| spec | nothing, checks the specification |
| poles | prints a pole grid |
| filter | build/ppf8/filter.json, unit cells, counts and corner factors |
| schematic | build/netlist/ppf8_filter.spice, the LVS reference |
| layout | build/layout/ppf8_filter.mag and .gds |
| predict | build/ppf8/predict.json, the nodal model at every corner and tone |
| gmid | build/gmid/CORNER.csv, gm/ID tables of nfet_01v8 and pfet_01v8 at every corner and crossing, each checked at one bias against a separate ngspice run (`--jobs`, `--plot FOLDER` for the plots) |
| capacitance | nothing, checks the spread of the extracted capacitance within each class of filter nets (`--netlist`, by default the netlist of `signoff extract`) |
| extracted | nothing, compares the nodal model with the extracted wiring against the phase bench of the last sign-off run (`--netlist`, `--values`) |
| symmetry | nothing, checks that every arm of every stage holds the same devices (`--netlist` for another netlist) |
| crossings | build/ppf8/crossings.toml, the crossings of the operating range as corners |
| montecarlo | prints the nodal model's unit-mismatch Monte Carlo at tt, worst, mean and sigma at each tone and the spread of the worst over further seeds (`--samples`, `--seed`, `--sets`, `--netlist` for the extracted wiring) |
| study | build/study/, both topologies sized for the same tones with their schematics, signoff configurations and model figures (`--simulated` reads the phase bench runs beside the model) |

A step that fails writes nothing that a later step reads, and a failed layout run keeps the last
good layout. `make symmetry` checks the LVS reference and the netlist of `signoff extract`, and
`make capacitance` checks the same extracted netlist. `make prediction` runs the extracted step
after the sign-off. CI runs all three, and `make gmid` before them. The tables are described in
the datasheet "gm/ID tables of nfet_01v8 and pfet_01v8".
`make crossings` runs the phase bench on the schematic at the crossings, outside CI.
`make study` sizes the interpolating and reference topologies and runs the phase bench on both
schematics at the locked corners, in about 20 s, and CI runs it. Its figures are in the
ppf8_filter topology study.

## 5 Layout of the repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| microsizer/ | the Python package: the command line, the specification reader, the ngspice and Magic runners and the Tcl writer that every block shares |
| microsizer/kit/ | kit characterisation: passive corner factors, gm/ID tables and their plots |
| microsizer/filter/ | ppf8_filter: pole search, nodal model, netlist, sizing-file reader, symmetry, wiring, extracted wiring, study, Monte Carlo, capacitance spread, phase-grid measures and the layout generator |
| specs/ | block specifications |
| benches/ | ngspice decks and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests in the same folders as the package (tests/filter/, tests/kit/), own cases in tests/cases/, fault patches in tests/faults/ |
| doc/ | design review and study notes |
