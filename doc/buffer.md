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
and each buffer's servo pushes its output current into that gate. The servo is an error
amplifier with an nfet input pair, a pfet mirror load and a tail of about a microampere. It
compares the buffer output with mid-supply, so the nfet follows whatever current the pfet
carries. A half-width pfet therefore halves the pair current and most of the gm (microsizer
architecture, section 5).

The bias holds a constant-gm reference, the replica, the tail bias of the servos and the
mid-supply divider. The reference is a beta multiplier of nfets at L 1 um, four fingers against
32, with Rs from the wide device's source to vss and a pfet mirror of eight fingers at L 2 um on
top. Its current goes as 1/(mu R^2) and is set by the length of the 1.41 um res_high_po. The
loop is built of nfets because the pfet's threshold at ss and -40 C is 1.11 V at L 0.5 um and
1.15 V at L 2 um, against 0.67 V for the nfet at L 1 um, and a pfet loop with its nfet mirror
left the mirror 0.2 V at 1.62 V. A start-up branch (a 0.35 um by 150 um pull-up and two
nfets) pulls the pfet mirror's gate low while the loop carries no current. The sense device is
two 5 um fingers at L 0.5 um, so that it sinks the pull-up current with its gate at the
reference diode's voltage and the switch stays off.

The replica is a pfet of eight fingers at L 0.15 um over a sink of 32 nfet fingers at L 1 um that
mirrors the reference diode, so the replica current is eight times the reference current. Its
own servo drives vbp until the replica's drain sits at mid-supply, and each buffer pfet then
carries four times the replica current at the same VSG and VSD. A 25 um MiM from vbp to vdd
sets the replica loop's dominant pole. A copy of the replica pfet feeds one nfet finger at
L 0.15 um, whose gate voltage is vbn, so that vbn sits near the pair nfet's VGS at its current
density. The servo tails are 5 um nfets at L 1 um under a 20 um diode fed by one pfet finger of
the mirror, which keeps them in weak inversion. Their inputs are two 5 um fingers at L 0.5 um,
so that they sense at 0.81 V with the tail node at 0.17 V or more at 1.62 V (Design review of
the ppf8 plan, B3 and B5).

Every device whose current the tool predicts is drawn in fingers of exactly 5 um, the width of
the gm/ID tables, because the kit's models are binned by finger width. The servo loads are
1 um wide at L 2 um, because 5 um loads took 0.036 dB off the margin at 500 MHz at ss_hot in a
probe that is not committed. Their threshold is measured against a 5 um finger in the
buffer step's kit run and enters the bias solution as a shift of about -62 mV. The start-up
switch is 1 um wide and carries no current in operation.

## 2 Cells

The tool writes three cells as xschem schematics and symbols, and xschem netlists
build/netlist/ppf8_buffers.spice from them with the kit's xschemrc. Their ports are listed in
the table below.

| Cell | Ports, in order | Contents |
|---|---|---|
| ppf8_buffers | vdd vss inp inn bufp bufn | bias, bufp (inp to bufp), bufn (inn to bufn) |
| ppf8_buffer | vdd vss in out vbp vbn vtail vmid | pair, Rin, Rf, coupling, gate resistors, servo |
| ppf8_bias | vdd vss vbp vbn vtail vmid | reference, start-up, tail bias, replica and its servo, vbn feed, divider |

inp and inn must be driven in antiphase at equal amplitude. The two buffers are separate
inverters and reject no common mode, and the filter passes common mode to every output, so an
imbalance of the source in amplitude or phase bends the grid and can fail phase_error and
amplitude_spread.

## 3 Devices

The sized devices of one buffer and of the bias are listed in the table below, as the buffer
step wrote them on commit dd95236.

| Device | Cell | Size |
|---|---|---|
| Mp | buffer | pfet_01v8, 32 fingers of 5 um, L 0.15 um |
| Mn | buffer | nfet_01v8, 4 fingers of 5 um, L 0.15 um |
| Rin, Rf | buffer | 8 units each, 1.41 by 9.65 um, 2 in series by 4 in parallel |
| Ccp, Ccn | buffer | cap_mim_m3_1, 35 by 35 um |
| Rbp, Rbn | buffer | res_high_po, 0.35 by 300 um |
| servo | buffer, bias | nfet inputs 2 fingers of 5 um at L 0.5 um, pfet loads 1 by 2 um, nfet tail 5 by 1 um |
| Mref1, Mref2 | bias | nfet_01v8, 4 and 32 fingers of 5 um, L 1 um |
| Rs | bias | res_high_po, 1.41 by 9.07 um (2.37 kOhm at tt) |
| Mref3, Mref4 | bias | pfet_01v8, 8 fingers of 5 um each, L 2 um |
| Rst, Mst1, Mst2 | bias | res_high_po 0.35 by 150 um, nfet 2 fingers of 5 um at L 0.5 um, nfet 1 by 1 um |
| Mtfeed, Mtdiode | bias | pfet 1 finger of 5 um at L 2 um, nfet 4 fingers of 5 um at L 1 um |
| Mpr, Mnr | bias | pfet 8 fingers of 5 um at L 0.15 um, nfet 32 fingers of 5 um at L 1 um |
| Mvb, Mdiode | bias | pfet 8 fingers of 5 um at L 0.15 um, nfet 1 finger of 5 um at L 0.15 um |
| Cb, Cm | bias | cap_mim_m3_1, 25 and 15 um |
| Rmu, Rml | bias | res_high_po, 0.35 by 120 um each |

## 4 Sizing

`microsizer buffer specs/ppf8.toml` first runs ngspice once at every corner and crossing. Each
run measures the filter's input admittance under antiphase drive from 1 MHz to 3 GHz with 50 fF
on every output, the resistors and the coupling MiM of the cells, the body capacitance of the
feedback unit, the gate-drain capacitance of a 5 um finger of each pair device and the
threshold of the 1 um servo load against a 5 um finger. The kit's gate-drain overlap is not in
the gm/ID tables, and the nfet's is about 14 times the pfet's per um.

The buffer model is a nodal analysis of one buffer at each frequency, with the source
resistance, Rin and Rf with half their body capacitance at each end, the coupling capacitors,
the gate resistors, each device's gm, gds, gate-source and gate-drain capacitance, the servo's
transconductance into the nfet gate and the filter admittance. The summing node carries an
allowance of 150 fF for the layout, the 0.15 pF case of the review (B1). The bandwidth is the
first frequency above 20 MHz where the gain falls 3 dB below its 20 MHz value, as the ac bench
reads it.

The bias is solved from the tables. The reference loop takes the body bias of the wide nfet,
whose source sits I Rs above vss, and the drain bias of the mirror. Between the stored body
biases of 0, 0.2, 0.4 and 0.6 V the current and gm are interpolated geometrically, because body
bias moves the threshold. The replica sink carries its mirror current at mid-supply, the
replica pfet takes the VSG that carries it, and each servo's tail node is solved from its input's
VGS at half the tail current with that input's source above vss.

At the design corner ss_hot the tool tries 3 to 6 nfet fingers with 3 to 8 times as many pfet
fingers. For each pair it bisects for the least current whose gain at 500 MHz lies 0.5 dB above
the -3 dB line, and it keeps only pairs whose pfet carries at least 0.55 of the gm there. The
least current wins. The reference resistor is then bisected to give that current. The search
on commit dd95236 is summarised in the table below.

| nfet fingers | pfet fingers | Least current at ss_hot | pfet share of gm |
|---|---|---|---|
| 6 | 36 | 1.054 mA | 0.508 |
| 5 | 40 | 1.136 mA | 0.548 |
| 4 | 32 | 1.299 mA | 0.576 |
| 4 | 24 | 1.395 mA | 0.553 |
| 3 | 24 | 1.765 mA | 0.637 |

The 4 by 32 pair is the cheapest that the pfet leads. The replica and the vbn diode each draw a
quarter of one pair's current, the price of predicting the bias from the 5 um tables.

## 5 Predicted and simulated figures

The ac and dc benches drive inp and inn in antiphase through 50 Ohm with the filter as load,
read bufp against inp and bufn against inn, and take the lower of the two bandwidths. The table
below gives the tool's prediction of the schematic beside `signoff sim` of those benches on the
schematic, the benches by `make crossings` on commit dd95236 with signoff 1.6c. The predictions
are those of the buffer step after the model took the servo's transconductance from the solved
bias on commit adbe16d, 0.1 percent from those of dd95236 on the same netlist. The current is at 1.8 V
at every corner, as the quiescent_current row is judged, and the margin is the gain at 500 MHz
above the -3 dB line.

| Corner | vdd | Predicted bw | Bench bw | Difference | Bench gain at 20 MHz | Predicted margin | Bench margin | Predicted current | Bench current | Difference |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 1046 MHz | 1040 MHz | +0.6 % | -2.61 dB | 0.95 dB | 0.93 dB | 3.320 mA | 3.315 mA | +0.1 % |
| ss_hot | 1.62 V | 849 MHz | 856 MHz | -0.8 % | -2.31 dB | 0.66 dB | 0.66 dB | 3.428 mA | 3.439 mA | -0.3 % |
| ff_cold | 1.98 V | 1359 MHz | 1393 MHz | -2.4 % | -3.19 dB | 1.35 dB | 1.31 dB | 3.430 mA | 3.416 mA | +0.4 % |
| ss_cold_low | 1.62 V | 973 MHz | 992 MHz | -1.9 % | -2.26 dB | 0.86 dB | 0.85 dB | 2.852 mA | 2.862 mA | -0.4 % |
| ff_hot_low | 1.62 V | 914 MHz | 930 MHz | -1.8 % | -3.55 dB | 0.85 dB | 0.85 dB | 3.923 mA | 3.911 mA | +0.3 % |
| ss_low_passives | 1.62 V | 1074 MHz | 1077 MHz | -0.2 % | -2.33 dB | 1.00 dB | 0.97 dB | 3.455 mA | 3.475 mA | -0.6 % |
| ff_high_passives | 1.98 V | 889 MHz | 929 MHz | -4.2 % | -3.33 dB | 0.81 dB | 0.83 dB | 3.367 mA | 3.360 mA | +0.2 % |
| ss_hot_low_passives | 1.80 V | 1006 MHz | 990 MHz | +1.6 % | -2.42 dB | 0.92 dB | 0.89 dB | 4.876 mA | 4.895 mA | -0.4 % |

The predicted bandwidth lies within 4.2 percent of the bench and the current within 0.6 percent,
against the 10 percent that `make bufferbench` allows. With the layout allowance of 150 fF on
the summing node the model predicts 649 MHz and a margin of 0.52 dB at ss_hot. A copy of the
netlist with 150 fF on each summing node, which is not committed, read 0.525, 0.517 and
0.508 dB at ss_hot at 1.62, 1.59 and 1.56 V, so 60 mV of supply drop costs 0.017 dB. Both
buffers read the same on the schematic, because nothing in it tells them apart.

The buffer_bandwidth row in `signoff run` uses the extracted filter, which loads the buffers
less at high frequency. In a probe that is not committed it read 2.80 mS with 0.79 pF at 500 MHz
at ss_hot, against 3.25 mS with 0.52 pF for the schematic filter. The sizing against the
schematic filter is therefore the more cautious one.

## 6 Supply and headroom

The supply bench sweeps vdd from 1.5 to 1.98 V with the inputs at mid-supply and reads the block
current, the reference current (the drain current of Mref2) and each pair current. At 1.62 V it
also prints VDS and the gm/ID saturation voltage 2 ID/gm of every transistor of the bias and of
one buffer. The tool defines VDSAT the same way. In a probe at tt, ss_low_passives,
ss_hot_low_passives and ff_cold, which is not committed, it read above BSIM4's own vdsat at
every device. The table below gives the bench on the schematic at every corner and crossing
(`signoff sim build/ppf8/crossings.toml supply --schematic` on commit dd95236) beside the
prediction of the buffer step. The margin is VDS less VDSAT at 1.62 V, least over every
transistor but the start-up switches, and the pair change is the pair current at 1.62 V against
1.8 V.

| Corner | idd at 1.5, 1.56, 1.62, 1.8, 1.98 V | Predicted at 1.62, 1.8, 1.98 V | Reference at 1.8 V | Pair change, bench and predicted | Least margin, bench | Least margin, predicted |
|---|---|---|---|---|---|---|
| tt | 3.077, 3.134, 3.184, 3.315, 3.438 mA | 3.201, 3.320, 3.430 mA | 39.8 uA | -3.4 %, -2.9 % | 147 mV, bias Mservo_tail | 147 mV, bias Mservo_tail |
| ss_hot | 3.254, 3.296, 3.334, 3.439, 3.535 mA | 3.329, 3.428, 3.517 mA | 41.1 uA | -2.7 %, -2.4 % | 180 mV, bias Mservo_tail | 178 mV, bias Mservo_tail |
| ff_cold | 3.072, 3.163, 3.233, 3.416, 3.587 mA | 3.273, 3.430, 3.579 mA | 40.7 uA | -4.6 %, -3.5 % | 122 mV, bias Mservo_tail | 123 mV, bias Mservo_tail |
| ss_cold_low | 2.615, 2.685, 2.735, 2.862, 2.979 mA | 2.733, 2.852, 2.955 mA | 34.3 uA | -3.9 %, -3.5 % | 101 mV, bias Mservo_tail | 100 mV, bias Mservo_tail |
| ff_hot_low | 3.662, 3.717, 3.769, 3.911, 4.044 mA | 3.801, 3.923, 4.038 mA | 46.8 uA | -3.1 %, -2.4 % | 175 mV, buffer Mservo_inp | 189 mV, bias Mservo_inp |
| ss_low_passives | 3.137, 3.255, 3.321, 3.475, 3.612 mA | 3.312, 3.455, 3.580 mA | 41.9 uA | -3.9 %, -3.5 % | 93 mV, bias Mservo_tail | 92 mV, bias Mservo_tail |
| ff_high_passives | 3.145, 3.192, 3.236, 3.360, 3.477 mA | 3.262, 3.367, 3.466 mA | 40.0 uA | -3.1 %, -2.3 % | 192 mV, buffer Mservo_inp | 202 mV, bias Mservo_inp |
| ss_hot_low_passives | 4.607, 4.682, 4.742, 4.895, 5.030 mA | 4.732, 4.876, 5.001 mA | 59.1 uA | -2.8 %, -2.5 % | 148 mV, buffer Mservo_inp | 159 mV, bias Mservo_tail |

Every device keeps at least 93 mV above its VDSAT at 1.62 V, against 50 mV, and the pair current
moves 2.7 to 4.6 percent from 1.8 to 1.62 V, against 10 percent. The reference's wide nfet keeps
110 mV at ss_low_passives, its tightest point. The buffer step fails where a predicted margin
falls under budget.headroom_mv or the pair change passes budget.low_supply_pct, and prints the
least margin of every device over the corners. `make crossings` runs the bench at tt and
ss_low_passives and `microsizer buffersupply` compares it with the prediction. Currents must
agree within 10 percent, VDS within 15 percent or 20 mV, VDSAT within 20 percent or 10 mV and
the pair change within 25 percent or 0.5 points. At 1.5 V the current falls a further 3 to
6 percent, because the reference's wide nfet reaches the edge of saturation there (3 mV short
at ss_low_passives in the same probe).

## 7 Mismatch of the block current

The current is set by a chain of matched pairs: the reference loop (Mref1 and Mref2 with their
mirror Mref3 and Mref4, and Rs), the replica sink against the reference diode (Mnr against
Mref1) and the pair pfets against the replica pfet (Mp against Mpr). The tool predicts the sigma
of the block current at 1.8 V from the kit's mismatch parameters. It takes each transistor's
threshold sigma from the kit's expression (3.356 mV um for the nfet with its three geometry
terms, 5.856 mV um for the pfet, over the root of the gate area), and Rs's from the kit's body
and head terms. Each instance's part is the central difference of the solved supply current
over a threshold or resistance step times that sigma, and the parts add in quadrature. At tt
the largest parts are Mref1 (0.059 mA), Mpr (0.056 mA), Mref3 and Mref4 (0.028 mA each) and Rs
(0.026 mA). The predicted worst of 40 samples is the nominal current plus the mean greatest of
40 normal samples, 2.16 sigma, and the buffer step holds the nominal plus 3 sigma to the budgets.

The table below gives the prediction beside the dc bench with 40 mismatch samples at 1.8 V on
the schematic at every corner and crossing (`signoff sim build/ppf8/crossings.toml dc
--schematic --samples 40 --at vdd=1.8` on commit dd95236).

| Corner | Predicted nominal | Predicted sigma | Predicted worst of 40 | Simulated mean | Simulated sigma | Simulated worst of 40 | Sigma against the prediction |
|---|---|---|---|---|---|---|---|
| tt | 3.320 mA | 0.098 mA | 3.531 mA | 3.294 mA | 0.095 mA | 3.470 mA | -3.3 % |
| ss_hot | 3.428 mA | 0.087 mA | 3.617 mA | 3.421 mA | 0.081 mA | 3.564 mA | -6.9 % |
| ff_cold | 3.430 mA | 0.116 mA | 3.681 mA | 3.391 mA | 0.110 mA | 3.604 mA | -5.1 % |
| ss_cold_low | 2.852 mA | 0.104 mA | 3.077 mA | 2.839 mA | 0.101 mA | 3.035 mA | -3.2 % |
| ff_hot_low | 3.923 mA | 0.092 mA | 4.122 mA | 3.893 mA | 0.085 mA | 4.043 mA | -7.0 % |
| ss_low_passives | 3.455 mA | 0.122 mA | 3.718 mA | 3.449 mA | 0.115 mA | 3.668 mA | -5.7 % |
| ff_high_passives | 3.367 mA | 0.083 mA | 3.547 mA | 3.344 mA | 0.077 mA | 3.482 mA | -7.8 % |
| ss_hot_low_passives | 4.876 mA | 0.110 mA | 5.113 mA | 4.873 mA | 0.104 mA | 5.041 mA | -5.5 % |

The sigma is 2.9 percent of the current at tt, against 7.6 percent for the pfet reference that
it replaces, and the worst of 40 samples is 3.470 mA at tt against 4.3 mA and 5.041 mA at
ss_hot_low_passives against 6.5 mA. `make buffermc` runs the tt and ss_hot_low_passives samples
in CI and fails where the simulated sigma lies more than 30 percent from the prediction or the
worst sample passes a budget. A 40-sample sigma has a standard error of 11 percent, so 30
percent passes a correct prediction in all but about one draw in 100 and catches a factor of 2.
The prediction reads 3 to 8 percent high at every corner, with the same seeds throughout.

## 8 Start-up and servo settling

The startup bench first solves the operating point at full supply. It then runs three
transients from a dead supply, with vdd ramped from 0 in 100 ns, 10 us and 1 ms and both inputs
following to mid-supply, and 50 us after each ramp lifts both inputs by 50 mV. Just before the
step and at the end of each run, vbp, vbn and both outputs must lie within 10 mV of the
operating point and the reference current (the voltage across Rs) at 90 percent of it or more.
The operating point must hold at least 20 mV across Rs, where the running reference holds 77 mV
or more and a dead one a few microvolts. A run that misses fails. The table below gives the
bench on the schematic by `make crossings` on commit dd95236. The settling time runs from the
start of the ramp until every judged signal stays within its band, and the offset is the
outputs' distance from mid-supply.

| Corner | Reference at the operating point | Settled, 100 ns ramp | Settled, 10 us ramp | Settled, 1 ms ramp | Output offset | Overshoot after the step | Step settled within 10 mV |
|---|---|---|---|---|---|---|---|
| tt | 94.1 mV | 0.77 us | 9.96 us | 994.7 us | 4.9 mV | 0.039 % | 0.31 us |
| ss_hot | 114.2 mV | 0.68 us | 9.95 us | 994.0 us | 9.7 mV | 0.053 % | 0.44 us |
| ff_cold | 82.4 mV | 0.69 us | 9.97 us | 995.3 us | 4.6 mV | 0.029 % | 0.22 us |
| ss_cold_low | 76.7 mV | 2.74 us | 10.85 us | 994.0 us | 11.0 mV | 0.037 % | 0.35 us |
| ff_hot_low | 116.1 mV | 0.99 us | 10.01 us | 994.2 us | 12.0 mV | 0.050 % | 0.33 us |
| ss_low_passives | 79.9 mV | 2.15 us | 10.36 us | 993.9 us | 12.7 mV | 0.028 % | 0.26 us |
| ff_high_passives | 115.9 mV | 1.50 us | 10.12 us | 995.3 us | 5.0 mV | 0.056 % | 0.40 us |
| ss_hot_low_passives | 125.2 mV | 0.40 us | 9.96 us | 994.6 us | 9.1 mV | 0.033 % | 0.26 us |

The reference and every servo start at each corner and crossing with all three ramps, and no
step rings. The signals follow the supply during the slower ramps, so they settle at the end of
the ramp. The overshoot figures lie at the resolution of the 100 ns step limit. The output
offsets of 4.6 to 12.7 mV are those of the operating point and are not judged. They come from
the vbn feed, whose VSD at 1.62 V is 0.17 V below the replica pfet's, and from the servos' own
systematic offset. In a probe that is not committed, each millivolt between vbn and the gate
voltage that the pair needs left about 0.26 mV at the output, on top of about 6 mV from the
servo itself at ss_low_passives. With Rst, Mst1 and Mst2 removed, the bench fails at tt and
ff_cold, where the reference current stays under 0.003 percent of the operating point's (the
start-up fault of the sign-off configuration). In a run of that netlist at the crossings, which
is not committed, leakage started the reference at the hot corners and it passed there.

## 9 Budgets

Both buffers and the bias draw 3.32 mA at tt against the budget of 4.3 mA, and at most
4.90 mA at 1.8 V, at ss with low passives at 125 C, against 6.5 mA. That crossing carries the
highest current because the reference current goes as 1/(mu R^2). The worst of 40 mismatch
samples stays under both budgets, with 0.83 mA and 1.46 mA to spare. The tool estimates the area
of both buffers and the bias at 19,602 um2 against 20,000 um2. The estimate takes every device
of the cells, the MiM plates with the capm.11 clearance of 1.34 um and the resistors and fingers
at a fixed pitch, times a routing factor of 1.6, and it is only as good as that factor until the
buffers are laid out.

## 10 Limits of the model

The tables do not hold drain junction capacitance, and the kit's gate-drain overlap comes from
the separate run of section 4. The servo loads are off the table's finger width and are taken
as a 5 um finger shifted by the threshold difference that the kit run measures at the servo's
current density. Body bias is interpolated between planes 0.2 V apart. The tool leaves out the
threshold mismatch of the start-up switches, the divider and the feedback resistors, which set
no current, and the supply bench reads VDS inside the series resistance of each device, up to
about 1.5 mV short of its terminals.
