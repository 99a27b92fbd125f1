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
is the sequence that microsizer architecture, section 4.1, calls the order-3 sequence. An RC
stage with its capacitor to the 45 degree neighbour reduces it by 0.414 at best. Stage b1 of the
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
phase error. That is 10 um units (206.0 fF) at a pole spread of 1.40, the narrowest grid
that the search tries, with poles of 154, 173, 193 and 216 MHz at tt before rounding to whole
units. The devices take 10,198 um2 (interpolating) and 13,560 um2 (reference).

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
`microsizer study --simulated` then stops on the missing log.

The reference filter was run on the schematic at the three locked corners only. It was not laid
out, extracted, run with mismatch samples or run at the crossings.
