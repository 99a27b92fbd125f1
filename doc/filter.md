# ppf8_filter datasheet

## 1 Design

ppf8_filter is the passive polyphase filter of ppf8. It takes the differential drive vp and vn
and gives eight outputs on a 45 degree grid, where out(k) lags out(k-1). Section A has two RC
stages on a four-node ring (a1, a2) with each capacitor taken to input k+1. Section B doubles
the four outputs of section A onto an eight-node ring. Its first stage (b1) interpolates with
resistors only, 5 units to input j and 7 units to inputs j-1 and j+1, which cancels the phase
sequences of order 3 and -3 by a resistor ratio alone. Its second stage (b2) is an RC stage with
its capacitor taken to input j+2.

The ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vp, vn | input | differential drive, V+ and V- of the buffers |
| out0 ... out7 | output | eight phases, out(k) lags out(k-1) by 45 degrees |
| vss | ground | substrate, resistor bodies and shields |

## 2 Sizing

`microsizer filter specs/ppf8.toml` sizes the filter from the specification and the kit. The
resistor unit is res_high_po of 1.41 um by 9.65 um (6.8 squares), 2500 Ohm at tt from a kit
operating point, with 0.67 percent mismatch sigma from the kit's body and head terms. The first
stage takes two units in parallel (1250 Ohm), a2 one unit and b2 two units in series. The kit's RC
factor spans 0.716 to 1.386 over the locked corners and the crossings, within the 0.71 to 1.40
that the specification allows, and the pole grid of the three RC stages is centred on 182.5 MHz,
the geometric centre of 140 MHz times 0.716 and 240 MHz times 1.386. The tool searches the pole spread and the side of the one MiM unit,
rounds every capacitor to whole units, and takes the fewest units whose worst nodal-model figure
over the locked corners and both tones lies within 0.65 deg and 0.3 dB. The model counts the
body capacitance of every resistor unit and 6 fF of drawn wiring across the plates of every MiM
unit, which was read from the extracted layout with `microsizer extracted`.

The result is listed in the table below.

| Stage | Resistor | Capacitor | Pole at tt |
|---|---|---|---|
| a1 | 2 units in parallel, 1250 Ohm | 9 units | 131 MHz |
| a2 | 1 unit, 2500 Ohm | 3 units | 183 MHz |
| b1 | 5 units and 7 units in series | none | none |
| b2 | 2 units in series, 5000 Ohm | 1 unit | 255 MHz |

The MiM unit is 7.2 um square (108 fF at tt). The filter holds 180 resistor units and 56
capacitor units, besides dummies.

## 3 Layout

The layout is written as Magic Tcl by microsizer/layout and drawn with the kit's device
generators. Section A sits at the inputs and section B, eight identical slices, under the
outputs. A bus band along the bottom carries one metal2 track for each node with a vss track on
either side, and every riser crosses the whole band. The capacitors of a1 and a2 form one array
with a ring of dummy units, one arm to each column and vss walls between the columns. The
capacitors of b2 form a row of eight with a dummy ring. Every resistor row has a dummy at each
end, and every bottom plate is on the input node of its stage.

Section A departs from the plan's common-centroid interleaving. Interleaved units give each arm
other neighbours, and the first extraction of such an array gave 3.8 to 5.3 deg, from couplings
of up to 100 fF between nodes of one class. Identical walled columns keep every node's
surroundings alike under rotation. The MiM mismatch is 0.47 percent over the square root of the
area in um2, so gradients cost little at this size.

The cell is 31,724 um2, as `signoff run signoff/ppf8.toml` reports it.

## 4 Figures

The figures below come from one `signoff run signoff/ppf8.toml` on the sizing above, with the
phase bench (benches/phase.sp) on the extracted netlist. The bench drives vp and vn from ideal
sources through 50 Ohm, at mid-supply, with 50 fF on every output. The prediction is
`microsizer predict`, and the model with wiring is `microsizer extracted`, which adds every
extracted capacitance among the filter nets to the nodal model.

| Corner | Tone | Predicted | Model with wiring | Extracted | Predicted | Model with wiring | Extracted |
|---|---|---|---|---|---|---|---|
| | | deg | deg | deg | dB | dB | dB |
| tt | 140 MHz | 0.23 | 0.45 | 0.44 | 0.09 | 0.05 | 0.10 |
| tt | 240 MHz | 0.24 | 0.38 | 0.30 | 0.13 | 0.07 | 0.11 |
| ss_hot | 140 MHz | 0.13 | 0.32 | 0.30 | 0.08 | 0.05 | 0.09 |
| ss_hot | 240 MHz | 0.49 | 0.73 | 0.68 | 0.25 | 0.18 | 0.29 |
| ff_cold | 140 MHz | 0.63 | 0.78 | 0.76 | 0.19 | 0.19 | 0.20 |
| ff_cold | 240 MHz | 0.16 | 0.42 | 0.39 | 0.08 | 0.05 | 0.09 |

The worst of 40 mismatch samples at tt is 0.79 deg (240 MHz, sample 16) in the same run. The
extracted wiring spreads by 0.34 fF (a1), 1.45 fF (a2), 0.17 fF (b1) and 0.11 fF (out0 to out7)
within each class. The model with wiring reads up to 0.1 dB less spread than the extracted run
because it leaves out the wiring on the inner nodes of the resistor strings.

At the crossings of the operating range, `make crossings` runs the phase bench on the schematic.
The worst crossing is ss with low passives at -40 C and 140 MHz, at 0.96 deg and 0.30 dB.

## 5 Open items

The phase rows are judged on this cell with ideal drive until the buffers exist. The
capacitance-spread check, the study of the reference topology and the faults of the filter are
listed in signoff/pending.
