# ppf8 buffers and bias

## 1 Design

Each buffer is an inverting amplifier of gain -1 built around a common-source push-pull pair of
nfet_01v8 and pfet_01v8 at L 0.15 um. Rin and Rf are res_high_po strings of the filter's own
resistor unit (1.41 um by 9.65 um, 2500 Ohm at tt), two in series by four in parallel, so each
is 1250 Ohm at tt. The summing node drives both gates through cap_mim_m3_1 plates of 35 um
(2.47 pF at tt), whose bottom plates face the gates to keep their parasitic off the summing
node (Design review of the ppf8 plan, B1 and B4).

The pfet gate is held at the replica's gate voltage (vbp) through a 0.35 um by 300 um
res_high_po (299 kOhm at tt). The nfet gate hangs on vbn through a resistor of the same size,
and each buffer's servo, an error amplifier with an nfet input pair, a pfet mirror load and a
tail of about a microampere, pushes its output current into that gate. The servo compares the
buffer output with mid-supply, so the nfet follows whatever current the pfet carries and the
output sits within a few millivolts of vdd/2. A half-width pfet therefore halves the pair
current and most of the gm (microsizer architecture, section 5).

The bias holds a constant-gm reference, the replica and the mid-supply divider. The reference is
a beta multiplier of pfets at L 0.5 um, one finger against four with the wide device in a well
tied to its source, so that both sit at VSB 0, and an nfet mirror at L 1 um. Its current goes as
1/(mu R^2) and is set by the length of the 1.41 um res_high_po in the wide pfet's source. A
start-up branch (a 300 um res_high_po pull-up and two nfets) pulls the pfet gate low while the
loop carries no current. An eight-finger pfet mirror feeds one nfet finger at L 0.15 um, whose
gate voltage is vbn. The replica is one nfet finger on vbn under eight pfet fingers, not a
diode stack, and its own servo drives vbp until the replica output sits at mid-supply. Each
buffer pfet therefore carries four times the replica current at the same VSG and VSD. A 30 um
MiM from vbp to vdd sets the replica loop's dominant pole. Every error amplifier senses at
mid-supply, 0.81 V at 1.62 V, through nfet inputs above a 2 um long tail of about a
microampere (Design review of the ppf8 plan, B3).

Every device whose current the tool predicts is drawn in fingers of exactly 5 um, the width of
the gm/ID tables, because the kit's models are binned by finger width. In a probe of single
devices at tt with VSG and VSD of 0.9 V, which is not committed, a 3.3 um pfet at L 0.5 um
carried 16 percent more than the 5 um table predicts and a 13.2 um one 16 percent less, while
four fingers of 5 um matched it exactly. Only the servo tails, the tail bias and the start-up
devices are narrower.

## 2 Cells

The tool writes three cells as xschem schematics and symbols, and xschem netlists
build/netlist/ppf8_buffers.spice from them with the kit's xschemrc. Their ports are listed in
the table below.

| Cell | Ports, in order | Contents |
|---|---|---|
| ppf8_buffers | vdd vss inp inn bufp bufn | bias, bufp (inp to bufp), bufn (inn to bufn) |
| ppf8_buffer | vdd vss in out vbp vbn vtail vmid | pair, Rin, Rf, coupling, gate resistors, servo |
| ppf8_bias | vdd vss vbp vbn vtail vmid | reference, start-up, feeds, replica and its servo, divider |

## 3 Devices

The sized devices of one buffer and of the bias are listed in the table below, as the buffer
step wrote them on commit 0f1a5cd.

| Device | Cell | Size |
|---|---|---|
| Mp | buffer | pfet_01v8, 32 fingers of 5 um, L 0.15 um |
| Mn | buffer | nfet_01v8, 4 fingers of 5 um, L 0.15 um |
| Rin, Rf | buffer | 8 units each, 1.41 by 9.65 um, 2 in series by 4 in parallel |
| Ccp, Ccn | buffer | cap_mim_m3_1, 35 by 35 um |
| Rbp, Rbn | buffer | res_high_po, 0.35 by 300 um |
| servo | buffer, bias | nfet inputs 1 by 1 um, pfet loads 1 by 2 um, tail 0.5 by 2 um |
| Mref1, Mref2 | bias | pfet_01v8, 1 and 4 fingers of 5 um, L 0.5 um |
| Rs | bias | res_high_po, 1.41 by 15.32 um (3.8 kOhm at tt) |
| Mref3, Mref4 | bias | nfet_01v8, 5 by 1 um |
| Mfeed, Mdiode | bias | pfet 8 fingers of 5 um at L 0.5 um, nfet 5 by 0.15 um |
| Mpr, Mnr | bias | pfet 8 fingers, nfet 1 finger, 5 um at L 0.15 um |
| Cb, Cm | bias | cap_mim_m3_1, 30 and 20 um |
| Rmu, Rml, Rst | bias | res_high_po, 0.35 by 200, 200 and 300 um |

## 4 Sizing

`microsizer buffer specs/ppf8.toml` first runs ngspice once at every corner and crossing. Each
run measures the filter's input admittance under antiphase drive from 1 MHz to 3 GHz with 50 fF
on every output, the resistors and the coupling MiM of the cells, the body capacitance of the
feedback unit and the gate-drain capacitance of a 5 um finger of each pair device. The kit's
gate-drain overlap is not in the gm/ID tables, and the nfet's is about 14 times the pfet's per
um.

The buffer model is a nodal analysis of one buffer at each frequency, with the source
resistance, Rin and Rf with half their body capacitance at each end, the coupling capacitors,
the gate resistors, each device's gm, gds, gate-source and gate-drain capacitance, the servo's
transconductance into the nfet gate and the filter admittance. The summing node carries an
allowance of 150 fF for the layout, the 0.15 pF case of the review (B1). The bandwidth is the
first frequency above 20 MHz where the gain falls 3 dB below its 20 MHz value, as the ac bench
reads it.

At the design corner ss_hot the tool tries 3 to 6 nfet fingers with 3 to 8 times as many pfet
fingers. For each pair it bisects for the least current whose gain at 500 MHz lies 0.5 dB above
the -3 dB line, and it keeps only pairs whose pfet carries at least 0.55 of the gm there. The
least current wins. The reference resistor is then bisected to give that current, with the bias
solved from the tables: the reference loop, the fed diode, the replica current at mid-supply and
the pair current at the replica's VSG. The search on commit 0f1a5cd is summarised in the table
below.

| nfet fingers | pfet fingers | Least current at ss_hot | pfet share of gm |
|---|---|---|---|
| 6 | 36 | 1.053 mA | 0.508 |
| 5 | 40 | 1.134 mA | 0.548 |
| 4 | 32 | 1.299 mA | 0.576 |
| 4 | 24 | 1.395 mA | 0.553 |
| 3 | 24 | 1.764 mA | 0.637 |

The 4 by 32 pair is the cheapest that the pfet leads. The replica and the diode are one nfet
finger each, so together they draw half of one pair's current. That overhead is the price of
predicting the bias from the 5 um tables.

## 5 Predicted and simulated figures

The ac and dc benches drive inp and inn in antiphase through 50 Ohm with the filter as load,
read bufp against inp and bufn against inn, and take the lower of the two bandwidths. The table
below gives the tool's prediction of the schematic beside `signoff sim` of those benches on the
schematic, both on commit 0f1a5cd (`make crossings`, signoff 1.6c). The current is at 1.8 V at
every corner, as the quiescent_current row is judged, and the margin is the gain at 500 MHz
above the -3 dB line.

| Corner | vdd | Predicted bw | Bench bw | Difference | Bench gain at 20 MHz | Bench margin | Predicted current | Bench current | Difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 1127 MHz | 1144 MHz | -1.5 % | -2.58 dB | 1.03 dB | 3.790 mA | 3.851 mA | -1.6 % |
| ss_hot | 1.62 V | 841 MHz | 856 MHz | -1.7 % | -2.30 dB | 0.65 dB | 3.768 mA | 3.845 mA | -2.0 % |
| ff_cold | 1.98 V | 1524 MHz | 1607 MHz | -5.2 % | -3.24 dB | 1.50 dB | 4.083 mA | 4.113 mA | -0.7 % |
| ss_cold_low | 1.62 V | 926 MHz | 965 MHz | -4.0 % | -2.25 dB | 0.81 dB | 3.160 mA | 3.246 mA | -2.6 % |
| ff_hot_low | 1.62 V | 898 MHz | 927 MHz | -3.2 % | -3.55 dB | 0.84 dB | 4.373 mA | 4.411 mA | -0.9 % |
| ss_low_passives | 1.62 V | 1031 MHz | 1039 MHz | -0.7 % | -2.33 dB | 0.92 dB | 4.095 mA | 4.219 mA | -2.9 % |
| ff_high_passives | 1.98 V | 964 MHz | 1025 MHz | -5.9 % | -3.32 dB | 0.97 dB | 3.629 mA | 3.653 mA | -0.7 % |
| ss_hot_low_passives | 1.80 V | 1086 MHz | 1086 MHz | 0.0 % | -2.42 dB | 0.99 dB | 5.695 mA | 5.812 mA | -2.0 % |

The predicted bandwidth lies within 6 percent of the bench and the current within 3 percent,
against the 10 percent that `make bufferbench` allows. The model reads up to 6 percent low at
the fast corners, and the cause is not traced. With the layout
allowance of 150 fF on the summing node the model predicts 644 MHz and a margin of 0.51 dB at
ss_hot. Both buffers read the same on the schematic, because nothing in it tells them apart.

The buffer_bandwidth row in `signoff run` uses the extracted filter, which loads the buffers
less at high frequency. In a probe that is not committed it read 2.80 mS with 0.79 pF at 500 MHz
at ss_hot, against 3.25 mS with 0.52 pF for the schematic filter. The sizing against the
schematic filter is therefore the more cautious one.

A probe on commit 0f1a5cd, not committed, halved the pfet of bufp alone and kept the replica,
as the specification's fault does. The ac bench on the schematic then read 287 MHz at ss_hot
against 856 MHz, and 417 MHz at tt against 1144 MHz, with bufp 54 mV below mid-supply at
ss_hot. The planted fault comes with the top cell.

## 6 Start-up and servo settling

The startup bench ramps vdd from 0 in 10 us with both inputs following to mid-supply, and at
150 us lifts both inputs by 50 mV. Each buffer's servo then pulls its output back to mid-supply.
The table below gives the bench's figures on the schematic, on commit 0f1a5cd. settle_us is the
time from the start of the ramp until both outputs and vbp stay within 5 mV of their values
before the step, and the overshoot is taken past the final value as a fraction of the first
excursion.

| Corner | settle_us | Output offset | Overshoot after the step | Step settled to 1 mV |
|---|---|---|---|---|
| tt | 11.0 us | 2.8 mV | 0.029 % | 1.7 us |
| ss_hot | 12.2 us | 2.4 mV | 0.038 % | 2.8 us |
| ff_cold | 10.0 us | 2.0 mV | 0.023 % | 1.1 us |
| ss_cold_low | 17.1 us | 4.1 mV | 0.029 % | 2.5 us |
| ff_hot_low | 10.0 us | 3.8 mV | 0.037 % | 1.9 us |
| ss_low_passives | 15.7 us | 4.3 mV | 0.023 % | 2.0 us |
| ff_high_passives | 11.3 us | 0.3 mV | 0.039 % | 1.9 us |
| ss_hot_low_passives | 10.0 us | 2.4 mV | 0.025 % | 1.6 us |

The reference and every servo start at each corner and crossing, and no step rings. The servo
gain from output to nfet gate is its transconductance times the gate resistor, 2.7 to 3.4
over the corners as predicted, so its loop leaves a few millivolts of offset and stays slow against the 20 MHz
reference of the ac bench.

## 7 Budgets

Both buffers and the bias draw 3.85 mA at tt against the budget of 4.3 mA, and at most
5.81 mA at 1.8 V, at ss with low passives at 125 C, against 6.5 mA. That crossing carries the
highest current because the reference current goes as 1/(mu R^2). The tool estimates the
area of both buffers and the bias at 19,756 um2 against 20,000 um2. The estimate adds the MiM
plates with the capm.11 clearance of 1.34 um, the resistors and fingers at a fixed pitch and a
routing factor of 1.6, and it is only as good as that factor until the buffers are laid out.

## 8 Limits of the model

The tables do not hold drain junction capacitance, and the kit's gate-drain overlap comes from
the separate run of section 4. The servo tails are 0.5 um wide, off the table's finger width,
so their current (about a microampere) is predicted less closely, and the servo
transconductance with it. The bias is solved at VSB 0 throughout, and the servo input pairs,
whose sources sit near 0.3 V, enter the model only through their transconductance.
