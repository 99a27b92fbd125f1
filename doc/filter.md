# ppf8_filter datasheet

## 1 Design

ppf8_filter is the passive polyphase filter of ppf8. It takes the differential drive vp and vn
and gives eight outputs on a 45 degree grid, where out(k) lags out(k-1). Section A has two RC
stages on a four-node ring (a1, a2) with each capacitor taken to input k+1. Section B doubles
the four outputs of section A onto an eight-node ring. Its first stage (b1) interpolates with
resistors only, 5 units to input j and 7 units to inputs j-1 and j+1. The ratio of 1.400 lies
1 percent from the ideal square root of 2, so the stage reduces the phase sequences of order 3
and -3 by a resistor ratio alone and leaves about 0.12 deg of them at every corner (Design review
of the ppf8 plan). Its second stage (b2) is an RC stage with its capacitor taken to input j+2.

The ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vp, vn | input | differential drive in exact antiphase at equal amplitude, V+ and V- of the buffers |
| out0 ... out7 | output | eight phases, out(k) lags out(k-1) by 45 degrees |
| vss | ground | substrate, resistor bodies and shields |

## 2 Sizing

`microsizer filter specs/ppf8.toml` sizes the filter from the specification and the kit. The
resistor unit is res_high_po of 1.41 um by 9.65 um (6.8 squares), 2500 Ohm at tt from a kit
operating point, with 0.67 percent mismatch sigma from the kit's body and head terms. The first
stage takes two units in parallel (1250 Ohm), a2 one unit and b2 two units in series.

The corner factors of the MiM unit depend on its side, because the kit grows the side by a corner
offset before it applies the area capacitance. The tool therefore measures square units of 4, 7
and 10 um at every corner in the same ngspice run as the resistor, and takes the factor of every
side that it tries from the quadratic through those three points. A unit test holds that law at
4.6 um to a separate kit run within 0.02 percent, where the factor of a 7 um unit lies 1.3
percent away. The RC factor then spans 0.716 to 1.385 over the locked corners and the crossings
at the chosen side. Sides whose span leaves the 0.71 to 1.40 that the specification allows are
not tried, which rules out 4.0 to 5.4 um.

The tool searches the pole spread and the MiM side from 5.6 to 10 um, rounds every capacitor to
whole units and takes the fewest units whose worst nodal-model figure over the locked corners and
both tones lies within the topology budget of 0.65 deg and 0.3 dB. A sizing that misses the
budget stops with its best figures and writes no sizing file, and one whose units alone exceed
the 60,000 um2 area row stops as well. The model counts the body capacitance of every resistor
unit and the drawn wiring across the plates of every MiM unit (section 3).

The filter step also predicts the bounding box of the cell that the layout step will draw. It
works out the floorplan of the layout generator without Magic, in 20 to 50 ms, for one candidate
after another in the order of preference above, and keeps the first whose cell takes no more
than 40,000 um2. Where some candidates meet the topology budget, only those are tried, so that a
refusal names the area and not the budget. The bound is the 60,000 um2 area row less the 20,000 um2 that
budget.buffers_area_um2 of the specification holds back for the buffers, bias and coupling
capacitors. A candidate whose devices alone exceed the bound is passed over without a floorplan,
because the device footprints take disjoint parts of the cell. When no cell fits, the step stops
with the predicted box and the bound and writes no sizing file. The box is kept in the choice
section of the sizing file as cell_width_um, cell_height_um and cell_area_um2. With tones of 14
and 24 MHz the preferred cell is predicted at 868.26 by 147.63 um (128,181 um2), and the step
stops (`microsizer filter` on a copy of the specification with those tones, commit 3e6bccb).

The chosen filter is listed in the table below. The poles are centred on 182.5 MHz, the geometric
centre of 140 MHz times 0.716 and 240 MHz times 1.385.

| Stage | Resistor | Capacitor | Pole at tt (MHz) |
|---|---|---|---|
| a1 | 2 units in parallel, 1250 Ohm | 9 units | 131 |
| a2 | 1 unit, 2500 Ohm | 3 units | 183 |
| b1 | 5 units and 7 units in series | none | none |
| b2 | 2 units in series, 5000 Ohm | 1 unit | 255 |

The MiM unit is 7.2 um square (108.0 fF at tt, 1.144 times that at ss_hot and 0.867 times at
ff_cold). The filter holds 180 resistor units and 56 capacitor units besides dummies, whose
footprints take 10,198 um2.

The sizing is written to build/ppf8/filter.json through a temporary file in the same folder, so
an interrupted run leaves the previous sizing whole. Every later step reads the whole file before
it starts any work and stops on an unknown, missing or garbled field, which it names with its
place (for example `capacitor_unit.wiring_farad: unknown field`). A step run before the filter
step stops and asks for it. The fields that some step reads are required, as listed in the table
below. The other fields of the choice and of the corner factors are written for the reader, and
they are checked only when present.

| Section | Required fields | Read by |
|---|---|---|
| top level | cell, ports, resistor_unit, capacitor_unit, stages, choice | every step |
| resistor_unit | model, w, l, ohms, body_farads | schematic, layout, nodal model, montecarlo |
| capacitor_unit | model, w, l, farads, wiring_farads | schematic, layout, predict, montecarlo, study |
| stages | name, kind, inputs, outputs, resistor, then capacitor (rc) or neighbour (interpolating) | every step |
| choice | meets_budget (true), corner_factors | predict, extracted, montecarlo, study |
| choice.corner_factors | resistor and capacitor of every corner, body_farads of tt, ss_hot and ff_cold | predict, extracted, montecarlo, study |

## 3 Drawn wiring across a MiM unit

The extraction finds capacitance between the two plate nets of every capacitor group beyond the
kit's device. Per unit it follows the area of the unit, not its perimeter, as the table below
shows. The figures come from `microsizer wiring specs/ppf8.toml --sides 6.0 7.2 5.6 9.0 10.0
--fit 6.0 7.2`, which draws and extracts the landed unit counts at each side (commit 1d52d16,
signoff 1.6c). The law is fitted on 6.0 and 7.2 um, and the other sides check it.

| Side (um) | Extracted per unit (fF) | Area law (fF) | Perimeter law (fF) |
|---|---|---|---|
| 5.6 | 3.721 | 3.729 | 3.669 |
| 6.0 | 4.165 | fitted | fitted |
| 7.2 | 5.652 | fitted | fitted |
| 9.0 | 8.375 | 8.390 | 7.883 |
| 10.0 | 10.125 | 10.175 | 9.123 |

The sizing takes 0.785 fF plus 0.0939 fF/um2 times the unit area, 5.65 fF at 7.2 um. A lone
7.2 um kit cell extracted by Magic with the kit's rules already shows 5.12 fF between its plates,
so nearly all of the law is metal4 over the metal3 plate, added to the kit's MiM model. Because
the sign-off simulates the extracted netlist, the sizing follows it. If that overlap is counted
twice, the filter on silicon has about 4.7 percent less MiM capacitance than the sign-off sees,
and the nodal model then reads 0.87 deg at ff_cold and 140 MHz instead of 0.64 deg. This is
listed in signoff/pending.

## 4 Layout

The layout is written as Magic Tcl by microsizer/filter/layout and drawn with the kit's device
generators. Section A sits at the inputs and section B, eight identical slices, under the
outputs. A bus band along the bottom carries one metal2 track for each node with a vss track on
either side, and every riser crosses the whole band. The capacitors of a1 and a2 form one array
with a ring of dummy units, one arm to each column and vss walls between the columns. The
capacitors of b2 form a row of eight with a dummy ring. Every resistor row has a dummy at each
end, and every bottom plate is on the input node of its stage. In each slice of section B the
node and main risers take the nearest lane that keeps a riser pitch of 0.64 um from the
capacitor riser and its two vss shields, and a sizing that leaves no such lane is refused.
MiM units are drawn from 3 to 30 um.

The box that the filter step predicts is held against the GDS that Magic writes at the three
sizings in the table below. The landed box comes from `microsizer layout specs/ppf8.toml` and the
two others from `python3 -m microsizer.filter.layout` on test cases that change the MiM side and
the unit counts of the landed sizing, all on commit 3e6bccb. The unit tests allow 0.005 um on
each side, one step of Magic's grid, and hold the landed box exactly. Every box agreed to the
1 nm grid of the GDS.

| Sizing | MiM side (um) | Units a1, a2, b2 | Predicted (um) | Drawn (um) | Area (um2) |
|---|---|---|---|---|---|
| landed | 7.2 | 9, 3, 1 | 341.74 x 92.83 | 341.74 x 92.83 | 31,724 |
| test case | 10.0 | 9, 3, 1 | 421.54 x 101.23 | 421.54 x 101.23 | 42,672 |
| test case | 4.4 | 25, 7, 2 | 425.94 x 90.43 | 425.94 x 90.43 | 38,518 |

Section A departs from the common-centroid interleaving of microsizer architecture, section 9.
Interleaved units give each arm other neighbours, and the first extraction of such an array read
3.8 to 5.3 deg, from couplings of up to 128 fF (microsizer architecture, section 9). Identical
walled columns keep every node's surroundings alike under rotation. The kit's MiM mismatch is
0.47 percent over the square root of the area in um2 (the kit parameter sw_mm_cmim), so
gradients cost little at this size.

`microsizer symmetry` reads a netlist of the filter and checks that every arm of a stage holds
the same strings and capacitor groups, unit for unit and size for size, with the start nets that
the ring rotation asks for. `make symmetry` runs it on the LVS reference and on the netlist of
`signoff extract`, and CI runs it. The fault b1_string_long draws string b1_7p with 8 units in
both views, which LVS matches, and the check fails it.

## 5 Figures

The figures below come from the CI run of commit 1d52d16 (`.ci/run`, signoff 1.6c), whose
`signoff run signoff/ppf8.toml` runs the phase bench (benches/phase.sp) on the extracted netlist.
The bench drives vp and vn from ideal sources through 50 Ohm at mid-supply, with 50 fF on every
output. The prediction is `microsizer predict specs/ppf8.toml`. The model with wiring is
`microsizer extracted specs/ppf8.toml` on commit e87e574, which adds every extracted capacitance,
on the inner nets of the resistor strings too, to the nodal model of the sizing (ppf8_filter
topology study, section 7). The extracted netlist of both commits is the same. Phase error is
listed first and amplitude spread after it.

| Corner | Tone (MHz) | Predicted (deg) | Model with wiring (deg) | Extracted (deg) | Limit (deg) |
|---|---|---|---|---|---|
| tt | 140 | 0.23 | 0.44 | 0.44 | 2 |
| tt | 240 | 0.24 | 0.30 | 0.30 | 2 |
| ss_hot | 140 | 0.13 | 0.30 | 0.30 | 2 |
| ss_hot | 240 | 0.48 | 0.68 | 0.68 | 2 |
| ff_cold | 140 | 0.64 | 0.76 | 0.76 | 2 |
| ff_cold | 240 | 0.17 | 0.39 | 0.39 | 2 |

| Corner | Tone (MHz) | Predicted (dB) | Model with wiring (dB) | Extracted (dB) | Limit (dB) |
|---|---|---|---|---|---|
| tt | 140 | 0.09 | 0.10 | 0.10 | 0.5 |
| tt | 240 | 0.13 | 0.11 | 0.11 | 0.5 |
| ss_hot | 140 | 0.08 | 0.09 | 0.09 | 0.5 |
| ss_hot | 240 | 0.25 | 0.29 | 0.29 | 0.5 |
| ff_cold | 140 | 0.20 | 0.20 | 0.20 | 0.5 |
| ff_cold | 240 | 0.08 | 0.09 | 0.09 | 0.5 |

The worst extracted phase error, 0.76 deg, lies above the 0.65 deg of the sizing because the two
figures cover different things. The sizing holds the topology at the locked corners within
0.65 deg, with only the wiring across each MiM unit in its model. The extraction adds the rest of
the drawn wiring, such as 17 fF between a1 and a2 nodes, 5.6 fF between b1 and output nodes and
spreads of up to 1.45 fF within one class of nodes, which moves the grid by a further 0.06 to
0.22 deg. The plan budgets that part apart, at 0.35 deg for a spread of 2 fF (microsizer
architecture, section 15), so the two budgets together come to 1.0 deg against the 2 deg row.
The model with wiring meets the extracted figures within 1e-6, and CI holds it there within
0.02 deg and 0.01 dB (`make prediction`).

The extracted capacitance within each class of nets spreads by 0.34 fF (a1), 1.45 fF (a2),
0.17 fF (b1), 0.11 fF (out0 to out7) and 0.38 fF (vp and vn), against the 2 fF of the plan. CI
checks it with `make capacitance` (ppf8_filter topology study, section 6). The further figures
are listed in the table below.

| Figure | Value | Limit | Run |
|---|---|---|---|
| worst of 40 mismatch samples, extracted, tt | 0.79 deg (240 MHz, sample 16) | 4 deg | CI run of commit 1d52d16 |
| worst of 40 mismatch samples, schematic, tt | 1.03 deg (240 MHz, sample 16) | 4 deg | `signoff sim signoff/ppf8.toml phase --schematic --corner tt --samples 40`, commit 1d52d16 |
| worst crossing, schematic | 0.96 deg, 0.30 dB (ss with low passives, -40 C, 140 MHz) | 2 deg, 0.5 dB | `make crossings`, commit 1d52d16 |
| cell area, predicted | 341.74 x 92.83 um, 31,724 um2 | 40,000 um2, the area row less 20,000 um2 for the buffers | `microsizer filter specs/ppf8.toml`, commit 3e6bccb |
| cell area, drawn | 31,724 um2 | 60,000 um2 for the whole block | CI run of commit 1d52d16 |

## 6 Faults

The faults of the specification that concern the filter are planted by the sign-off in a copy of
the project, one patch each, and must fail the check named in the table below. Each patch starts
with the words "Deliberate test bug" and is kept in tests/faults/.

| Fault | Patch | Must fail | Caught by (commit eb82ed2, signoff 1.6c) |
|---|---|---|---|
| inner capacitor doubled in one arm | a2 arm 1 at 6 MiM units in the netlist writer and the layout | spec:phase_error | 7.06 deg at ff_cold and 140 MHz, least 3.14 deg at ss_hot and 240 MHz |
| two filter outputs shorted | one metal2 strap from out0 to out1 in the layout | lvs | the ports out0 and out1 are shorted |
| MiM spacing cut | unit a1_0_4 placed 0.8 um low in the section A array | drc, rule capm.2a | one capm.2a error of 0.80 um against 0.84 um |
| b1 string one unit long | string b1_7p with 8 units in the netlist writer and the layout | `microsizer symmetry` | b1 arm 7: string from a2_0 has 8 units, the other arms 7 |

The spec fault passes LVS and DRC on its patched copy, so the phase bench runs on a clean
extraction of the doubled capacitor. The least of its six figures, at ss_hot and 240 MHz, is the
corner of least margin, and it still lies above the 2 deg row. The spacing fault also breaks
capm.2b and capm.11, because the array meets those two spacings exactly, but it shorts and opens
nothing, so LVS passes. The figures come from `signoff run signoff/ppf8.toml --only faults -v`
on commit eb82ed2 and from `--only spec`, `--only lvs` and `--only drc` runs on patched copies of
commits 255126c to e7d11b2, which hold the same filter.

## 7 Open items

The phase rows are judged on this cell with ideal drive until the buffers exist. The 20,000 um2
held back for the buffers, bias and coupling capacitors is a budget until they are drawn, and
the area row is judged on the whole block. The possible double count of the MiM plate overlap
is listed in signoff/pending, with the parts of the plan that are not built.
