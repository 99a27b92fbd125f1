# ppf8_filter topology study

## 1 Topologies

ppf8_filter turns the differential drive vp and vn into eight outputs on a 45 degree grid, where
out(k) lags out(k-1). Both topologies below share section A, two RC stages on a four-node ring
with each capacitor taken to input k+1, and both feed an eight-node ring by doubling the four
outputs of section A. They differ in section B.

| Topology | Stage b1 | Stage b2 | Status |
|---|---|---|---|
| interpolating | resistors only, 5 units to input j and 7 units to inputs j-1 and j+1 | RC, capacitor to input j+2 | landed design (ppf8_filter datasheet) |
| reference | RC, capacitor to input j+1 | RC, capacitor to input j+1 | `topology = "reference"`, studied here |

The reference topology follows the polyphase filter of Cryo-CMOS Multi-Frequency Modulator for
2-Qubit Controller, section 3, in which every stage connects its capacitor to the 45 degree
neighbour. Its resistors are equal in all four stages, and the tool places its four poles on a
geometric grid (microsizer architecture, section 4.3). That design uses only four of its eight
outputs, which are immune to the sequence below, while ppf8 must hold all eight on the grid.

Doubling leaves an unwanted phase sequence beside the wanted one. Here the order m of a sequence
is the set in which output k lags output k-1 by m times 45 degrees, so the wanted sequence has
order 1 and common mode order 0. Doubling ideal quadrature gives order -3 at tan 22.5 deg
(0.414) of the wanted sequence, and a unit test holds `model.residuals` to that value. Order -3
is the sequence that microsizer architecture, section 4.1, calls the order-3 sequence. That
section puts the reduction of one RC stage with its capacitor to the 45 degree neighbour at 0.414
at best, which would leave 7 percent after two stages. The sized reference stages, loaded by one
another and by the outputs, leave 3.5 to 6.2 percent (section 4). Stage b1 of the
interpolating topology suppresses orders 3 and -3 by its resistor ratio alone, at every frequency
and corner, and its 7 to 5 ratio lies 1 percent from the square root of 2.

## 2 Sizing

`microsizer study specs/ppf8.toml` sizes both topologies for the same tones (140 and 240 MHz)
with the kit runs, unit cells, MiM side search and pole-spread search of `microsizer filter`.
The specification is used as it stands, with only block.topology replaced. The interpolating
sizing must equal the landed sizing (build/ppf8/filter.json), and the step stops if it does not.
The reference sizing misses the topology budget of 0.65 deg and 0.3 dB. The study reports the
miss and goes on, whereas `microsizer filter` would refuse that sizing.

The two sizings are listed in the table below. The resistor unit is the same for both, res_high_po
of 1.41 um by 9.65 um (2500 Ohm at tt). Capacitances are per arm at tt, without the drawn wiring
across each MiM unit.

| Stage | Interpolating resistor | Interpolating capacitor | Reference resistor | Reference capacitor |
|---|---|---|---|---|
| a1 | 2 units in parallel, 1250 Ohm | 9 units, 972 fF | 2 units in parallel, 1250 Ohm | 4 units, 824 fF |
| a2 | 1 unit, 2500 Ohm | 3 units, 324 fF | 2 units in parallel, 1250 Ohm | 3 units, 618 fF |
| b1 | 5 units and 7 units in series | none | 2 units in parallel, 1250 Ohm | 3 units, 618 fF |
| b2 | 2 units in series, 5000 Ohm | 1 unit, 108 fF | 2 units in parallel, 1250 Ohm | 3 units, 618 fF |

The interpolating filter uses 7.2 um MiM units (108.0 fF) at a pole spread of 1.95. No
candidate of the reference topology meets the budget, so the search returns the one of least
phase error. That is 10 um units (206.0 fF) at a pole spread of 1.40, with poles of 154, 173,
193 and 216 MHz at tt before rounding to whole units. The devices take 10,198 um2
(interpolating) and 13,560 um2 (reference). Both the MiM side and the pole spread of this
candidate lie at the edge of what the search of `microsizer filter` tries (sides up to 10 um,
spreads from 1.40), and its capacitors hold only 3 or 4 units. The reference figures below are
therefore the best of that search, not of the topology, and a narrower grid or finer capacitors
were not tried.

## 3 Phase and amplitude at the locked corners

The phase bench (benches/phase.sp) runs on the schematic of each topology, with kit devices and
no layout wiring. It drives vp and vn from ideal sources through 50 Ohm and loads every output
with 50 fF. The prediction is the nodal model of the same schematic, with the R, C and resistor
body factors of each corner from the sizing. The phase error at every locked corner and tone is
listed in the table below, against the 2 deg limit of the phase_error row.

| Corner | Tone (MHz) | Interpolating model (deg) | Interpolating simulated (deg) | Reference model (deg) | Reference simulated (deg) |
|---|---|---|---|---|---|
| tt | 140 | 0.199 | 0.199 | 1.747 | 1.747 |
| tt | 240 | 0.239 | 0.239 | 2.279 | 2.279 |
| ss_hot | 140 | 0.139 | 0.139 | 2.041 | 2.041 |
| ss_hot | 240 | 0.342 | 0.342 | 3.392 | 3.392 |
| ff_cold | 140 | 0.891 | 0.891 | 2.469 | 2.469 |
| ff_cold | 240 | 0.205 | 0.205 | 2.008 | 2.008 |

The amplitude spread is listed in the table below, against the 0.5 dB limit of the
amplitude_spread row.

| Corner | Tone (MHz) | Interpolating model (dB) | Interpolating simulated (dB) | Reference model (dB) | Reference simulated (dB) |
|---|---|---|---|---|---|
| tt | 140 | 0.080 | 0.080 | 0.599 | 0.599 |
| tt | 240 | 0.132 | 0.132 | 0.220 | 0.220 |
| ss_hot | 140 | 0.086 | 0.086 | 0.142 | 0.142 |
| ss_hot | 240 | 0.205 | 0.205 | 0.812 | 0.812 |
| ff_cold | 140 | 0.275 | 0.275 | 1.217 | 1.217 |
| ff_cold | 240 | 0.091 | 0.091 | 0.259 | 0.259 |

The model and the bench agree within 1e-7 deg and 1e-8 dB at every point. The reference filter
misses the phase row at five of the six points, worst 3.39 deg at ss_hot and 240 MHz, and the
spread row at three, worst 1.22 dB at ff_cold and 140 MHz. At tt and 240 MHz it reads 2.28 deg.
The 4.1 deg of microsizer architecture, section 4.1, belongs to the reference values (1 kOhm,
100 to 300 MHz), whereas the tool centres the reference poles on the kit's RC span, which lowers
that figure without meeting the row. The interpolating filter meets both rows with 0.89 deg and
0.28 dB at worst.

The sizing judges its budget with the drawn wiring across every MiM unit added to the model,
which the schematic does not hold. With that wiring the worst predicted figures are 0.640 deg
and 0.247 dB (interpolating) and 3.626 deg and 1.092 dB (reference). The figures of the
extracted interpolating filter are given in the ppf8_filter datasheet, section 5.

## 4 Phase sequences

The size of every unwanted sequence at the outputs, relative to the wanted one, is listed in the
table below for the orders that are not zero. Orders -2, 0, 2 and 4 read below 1e-9 in the
model and in the bench, because the antiphase drive holds out(k+4) at minus out(k). The figures
are those of the nodal model of each schematic. The same residuals taken from the phasors of the
phase bench agree with them within 1e-9 at every corner, tone and order.

| Corner | Tone (MHz) | Interpolating -3 | Interpolating -1 | Interpolating 3 | Reference -3 | Reference -1 | Reference 3 |
|---|---|---|---|---|---|---|---|
| tt | 140 | 0.0038 | 0.0020 | 0.0000 | 0.0432 | 0.0019 | 0.0020 |
| tt | 240 | 0.0058 | 0.0030 | 0.0000 | 0.0367 | 0.0029 | 0.0034 |
| ss_hot | 140 | 0.0050 | 0.0006 | 0.0000 | 0.0353 | 0.0007 | 0.0009 |
| ss_hot | 240 | 0.0080 | 0.0056 | 0.0000 | 0.0478 | 0.0175 | 0.0173 |
| ff_cold | 140 | 0.0030 | 0.0193 | 0.0001 | 0.0622 | 0.0189 | 0.0151 |
| ff_cold | 240 | 0.0042 | 0.0022 | 0.0000 | 0.0365 | 0.0009 | 0.0010 |

Order -3 decides the choice of topology. It turns by 180 degrees against the wanted sequence
from one output to the next, so it pushes even and odd outputs apart in phase or in amplitude,
depending on its angle. The two RC stages of the reference section B bring the 0.414 of doubling
down to 0.035 to 0.062, which is worth up to 2.0 to 3.6 deg or 0.6 to 1.1 dB. Stage b1 of the
interpolating filter brings it to 0.003 to 0.008 at every corner. Its residual phase error then
comes from order -1, the quadrature error of section A carried through the doubling, which
reaches 0.019 at ff_cold and 140 MHz, where the tone lies lowest against the poles. Orders -1
and 3 of the reference filter stem from the same quadrature error.

## 5 Runs

The figures of sections 2 to 4 come from `make study` on commit 7de02e9, whose bench runs used
signoff 1.6c. It runs the commands in the table below in about 20 s.

| Figures | Command | Run folder |
|---|---|---|
| sizings, model figures, sequences | `microsizer study specs/ppf8.toml` | build/study |
| simulated, interpolating | `signoff sim build/study/interpolating/signoff.toml phase --schematic --samples 0 -j 2 --out build/study/interpolating/sim` | build/study/interpolating/sim |
| simulated, reference | `signoff sim build/study/reference/signoff.toml phase --schematic --samples 0 -j 2 --out build/study/reference/sim` | build/study/reference/sim |
| model beside the bench, sequences of the bench | `microsizer study specs/ppf8.toml --simulated` | build/study/simulated.json |

`microsizer study` writes the files listed in the table below.

| File | Contents |
|---|---|
| build/study/TOPOLOGY/filter.json | sizing of the topology |
| build/study/TOPOLOGY/ppf8_filter.spice | LVS-reference style schematic of ppf8_filter, same ports as the landed cell |
| build/study/TOPOLOGY/signoff.toml | configuration that includes signoff/ppf8.limits.toml and names this schematic |
| build/study/study.json | both sizings with their figures at every locked corner and tone |

The configuration is named ppf8_study_TOPOLOGY, so `signoff sim` without `--out` writes to
build/signoff/ppf8_study_TOPOLOGY.sim.phase and never to build/signoff/ppf8 of the sign-off.
The signoff sim of the reference filter exits with status 1 because it misses both rows, and
`make study` accepts that status for it alone. A bench run that fails leaves its log out, and
`microsizer study --simulated` then stops on the missing log. The last step compares the model with the bench at every corner and tone
and fails when they differ by more than the prediction tolerance of section 7 (0.02 deg and
0.01 dB), so CI stops on a schematic that the model no longer describes.

The reference filter was run on the schematic at the three locked corners only. It was not laid
out, extracted, run with mismatch samples or run at the crossings.

## 6 Capacitance spread of the extracted filter

Unequal wiring is the largest error of the filter after extraction. In the nodal model 1 fF more
on one output costs about 0.17 deg, and the plan holds the spread within each class of nets to
2 fF (microsizer architecture, section 4.6). `microsizer capacitance specs/ppf8.toml` reads the
netlist of `signoff extract`, sums every extracted capacitance that touches a net and compares the
nets of each class. A class whose greatest and least net differ by more than 2 fF fails the
check, and a class net without any extracted capacitance fails as well. The limit is
budget.class_spread_ff of the block specification. `make capacitance` runs the check in CI.

The classes and their spreads are listed in the table below, from `make capacitance` on commit
e87e574 (signoff 1.6c extraction). The bottom plates of a1 face vp and vn, so the a1 and port
classes carry the wiring across the MiM units of the first stage.

| Class | Nets | Least (fF) | Greatest (fF) | Spread (fF) | Limit (fF) |
|---|---|---|---|---|---|
| a1 | a1_0 to a1_3 | 165.16 (a1_3) | 165.50 (a1_2) | 0.34 | 2 |
| a2 | a2_0 to a2_3 | 149.03 (a2_0) | 150.49 (a2_3) | 1.45 | 2 |
| b1 | b1_0 to b1_7 | 72.81 (b1_0) | 72.98 (b1_7) | 0.17 | 2 |
| b2 | out0 to out7 | 13.01 (out1) | 13.12 (out0) | 0.11 | 2 |
| ports | vp, vn | 248.62 (vn) | 249.00 (vp) | 0.38 | 2 |

Every class lies within the limit. The a2 class comes closest. Its net a2_3 has 111.4 fF to vss,
against 108.9 to 109.9 fF for the other three nets. A layout with the a2 columns of the section A
array in reverse order, and one with the a2 tracks of the bus band in reverse order, extract to
the same netlist, so neither placement causes it. The part of the layout that adds it has not
been traced, and this is listed in signoff/pending.

Unit tests hold the check to a spread of 1.9 fF that passes and 2.1 fF that fails, to 5 fF added
to out0 that fails, to the greatest and least net picked in both orders, and to a missing, cut,
empty or garbled netlist that fails with a message.

## 7 Extracted capacitances in the prediction

`microsizer extracted specs/ppf8.toml` adds every capacitance of the extracted netlist to the
nodal model of the sizing. Capacitances between filter nets and to vss enter as they are. The
inner nets of each resistor string are found by walking the string from its output, and the
model then draws each unit of that string as its own branch, so that their wiring lands at the
right place. A net outside the filter that couples only to vss carries no signal and is left
out, while one that couples to a filter net fails the step. The devices, their corner factors and
the resistor body capacitance come from the sizing, so the step compares the sizing, not the
layout, with the extraction. It reads the extracted netlist and the values of the last
`signoff run` and fails when a figure lies outside its tolerance. `make prediction` runs it in CI
after the sign-off.

The tolerance is 0.02 deg on the phase error and 0.01 dB on the amplitude spread at every locked
corner and tone (budget.prediction_deg and budget.prediction_db of the block specification). The
table below compares the model with the phase bench on the extracted netlist, from `signoff run
signoff/ppf8.toml` and `make prediction` on commit e87e574 (signoff 1.6c).

| Corner | Tone (MHz) | Model (deg) | Bench (deg) | Model (dB) | Bench (dB) |
|---|---|---|---|---|---|
| tt | 140 | 0.4405 | 0.4405 | 0.0970 | 0.0970 |
| tt | 240 | 0.2974 | 0.2974 | 0.1102 | 0.1102 |
| ss_hot | 140 | 0.2958 | 0.2958 | 0.0869 | 0.0869 |
| ss_hot | 240 | 0.6753 | 0.6753 | 0.2902 | 0.2902 |
| ff_cold | 140 | 0.7596 | 0.7596 | 0.1958 | 0.1958 |
| ff_cold | 240 | 0.3884 | 0.3884 | 0.0861 | 0.0861 |

The model and the bench agree within 1e-6 at every point. The tolerance is wide enough for the
six significant digits that the sign-off prints and narrow enough for the errors below, each of
which lies outside it at tt on the same extracted netlist. The table comes from
`python3 benches/prediction_errors.py` after the same sign-off run, which edits the sizing as
each row says and compares the model with the bench values of that run.

| Error in the model | Model at 140 MHz (deg) | Model at 240 MHz (deg) | Bench (deg) |
|---|---|---|---|
| every MiM unit at twice its capacitance | 0.260 | 2.781 | 0.440, 0.297 |
| the a2 capacitors of every arm doubled | 0.358 | 0.575 | 0.440, 0.297 |
| every capacitor sense swapped | 164.4 | 162.5 | 0.440, 0.297 |
| resistor unit at twice its value | 0.319 | 3.456 | 0.440, 0.297 |
| extracted wiring left out | 0.199 | 0.239 | 0.440, 0.297 |

Unit tests run ngspice on an extracted netlist of the filter with wiring added on an output, on
inner nets of b1 and b2 and between two stage nets, and hold the model to it within 0.002 deg
and 0.002 dB. The same tests show that a doubled MiM unit, a swapped sense and the wiring left
out fall outside the tolerance, and that differences of 0.019 deg and 0.009 dB pass while 0.021
deg and 0.011 dB fail, in both signs.

## 8 Mismatch Monte Carlo at tt

### 8.1 Model

`microsizer montecarlo` draws a relative error for every resistor unit and every MiM unit of the
sizing (180 resistor units and 56 capacitor units, dummies excluded), under the instance names of
the netlist writer. Each error is Gaussian with the sigma of its kind, drawn from numpy's default
generator with a fixed seed, and the nodal model is solved at tt at both tones for each sample.
Sample k holds the same errors at both tones, as a sample of the sign-off does. The wiring is
either the sizing's own wiring across each MiM unit or, with `--netlist`, the extracted wiring of
section 7. Buffer imbalance is not drawn, because the buffers are not built.

Both sigmas are measured from the kit's mismatch model with 1000 instances in one ngspice deck
(seed 7), as listed in the table below.

| Unit | Sigma (kit, 1000 instances) | Kit formula |
|---|---|---|
| res_high_po, 1.41 um by 9.65 um | 0.694 % | 0.671 % (body and head terms) |
| cap_mim_m3_1, 7.2 um square | 0.0656 % | 0.0639 % (4.7e-3 over the root of the area, each side grown by 0.15 um) |

Both lie within 3.5 percent of their formulas, against a sampling error of about 2.2 percent for
1000 instances. Unit tests hold the MiM sigma to the formula at 7.2 um and 2.0 um within 15
percent, which fails a factor of 2 or of the square root of 2.

### 8.2 Runs

The figures of this section come from the runs in the table below, made on commit e87e574 with
signoff 1.6c, except run D, which was made on commit 4f6b3fb. Both commits hold the same layout,
and the extracted netlist of every run is the same byte for byte.

| Run | Command | Wall time |
|---|---|---|
| C | `signoff sim signoff/ppf8.toml phase --corner tt --samples 40 -j 2` | 35 s |
| D | the same with `--seed N --out build/signoff/mc_seedN`, N = 2 to 11 | 30 to 34 s each |
| E | `microsizer montecarlo specs/ppf8.toml --samples 40 --seed 1` | 21 s |
| F | `microsizer montecarlo specs/ppf8.toml --samples 40 --seed 1 --netlist build/extracted/ppf8_filter.spice` | 33 s |

The mean and sigma of runs C and D are taken from the values of each sample in spec/values.csv
of the run. Every sigma in this section is the sample standard deviation.

### 8.3 Figures

The phase error of 40 samples at each tone is listed in the table below, for the nodal model with
seed 1 and for the phase bench on the extracted netlist.

| Source | Tone (MHz) | Nominal (deg) | Mean (deg) | Sigma (deg) | Worst (deg) | Sample |
|---|---|---|---|---|---|---|
| model, sizing's own wiring (E) | 140 | 0.232 | 0.401 | 0.102 | 0.646 | 20 |
| model, sizing's own wiring (E) | 240 | 0.241 | 0.426 | 0.121 | 0.799 | 5 |
| model, extracted wiring (F) | 140 | 0.440 | 0.508 | 0.121 | 0.857 | 20 |
| model, extracted wiring (F) | 240 | 0.297 | 0.423 | 0.106 | 0.716 | 5 |
| bench, extracted netlist (C) | 140 | 0.440 | 0.520 | 0.113 | 0.748 | 8 |
| bench, extracted netlist (C) | 240 | 0.297 | 0.411 | 0.111 | 0.788 | 16 |

One worst of 40 is a noisy figure, so the step also draws 50 further sets of 40 samples (seeds 2
to 51) and gives the median and range of their worst. Runs C and D give the same for the bench
over 11 sets. Both are listed in the table below.

| Source | Sets | Median of the worst of 40 (deg) | Range (deg) |
|---|---|---|---|
| model, sizing's own wiring (E) | 50 | 0.743 | 0.619 to 0.942 |
| model, extracted wiring (F) | 50 | 0.770 | 0.675 to 0.885 |
| bench, extracted netlist (C and D) | 11 | 0.803 | 0.701 to 0.890 |

### 8.4 Comparison

With the extracted wiring the model and the bench agree. The mean lies within 0.012 deg at both
tones and the sigma within 0.008 deg, which is less than the sampling error of a sigma from 40
samples (11 percent). The bench's worst of 40, 0.788 deg at 240 MHz (sample 16), lies within the
range of the model's worst of 40, 0.675 to 0.885 deg, and 0.018 deg above its median. The bench's
own 11 sets span 0.701 to 0.890 deg, whose top lies 0.005 deg above the model's greatest, and
their median of 0.803 deg lies 0.033 deg above the model's.

Without the extracted wiring the model is optimistic at 140 MHz, because the wiring moves the
nominal error there from 0.23 to 0.44 deg. The Monte Carlo of the filter is therefore run with
`--netlist` once a layout exists.

The filter alone takes about 0.8 deg of the 2.5 deg that the plan gives the worst of 40 samples
of filter and buffers (microsizer architecture, section 15). The row phase_error_mc is judged on
the block once the buffers exist, and buffer imbalance then enters the tool's Monte Carlo.
