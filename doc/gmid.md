# gm/ID tables of nfet_01v8 and pfet_01v8

## 1 Sweep

The tables hold the kit's two 1.8 V devices, sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, as the sizing reads them, with gm/ID and the figures that go with it at
every point of a fixed bias grid. The grid has a body-bias axis, with the body below the source
of the nfet and above the source of the pfet. Sources sit at ground, and the pfet gate, drain
and body are driven at the negatives of the nfet's, so both devices see the same bias
magnitudes and the pfet rows give VSG, VSD and VBS.

Each process and temperature is swept by two decks, and each deck reads the kit models once and
holds every device, length and body bias.

- The sweep deck runs one DC analysis of VGS inside VDS. It holds five copies of each device,
  length and body bias, one on the grid and four with the gate or the drain 0.5 mV above or
  below it (280 instances).
- The ramp deck runs one transient analysis of a gate ramp. It holds one copy of each device,
  length, body bias and VDS (1,008 instances).

The plan ("microsizer architecture", section 6) asked for one ngspice process per process and
temperature, loading the models once. The tables keep two decks instead, because one circuit
evaluates every device at every point of every analysis. Both sets of instances in one circuit
would multiply the work of the DC sweep by 1288/280 = 4.6.

The sweep is listed in the table below.

| Quantity | Values |
|---|---|
| devices | nfet_01v8, pfet_01v8 |
| lengths | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 um |
| width | one finger of 5 um |
| diffusions | 0.29 um long, so AD = AS = 1.45 um2 and PD = PS = 10.58 um |
| VGS (VSG) | 0 to 1.8 V by 10 mV, 181 points |
| VDS (VSD) | 0.1 to 1.8 V by 0.1 V, 18 points |
| VSB (VBS of the pfet) | 0, 0.2, 0.4, 0.6 V |
| rows per table | 182,448 (2 devices, 7 lengths, 4 VSB, 18 VDS, 181 VGS) |

## 2 Corners

A table is written for each corner and crossing of the block specification (specs/ppf8.toml).
The devices see only the process and the temperature. Supply and the resistor and capacitor
corners do not change the transistor models, so corners that share process and temperature share
one pair of runs and get one table each, whose first line names the corners it shares the runs
with. Seven tables come from five conditions, each with a sweep run and a ramp run. The ten runs
go in parallel with up to one worker per CPU that the process may use (its affinity), and
`--jobs` sets the count. Formatting one table of 182,448 rows holds the Python interpreter for
about 10 s, so the tables of each condition are formatted and written by a spawned process of
their own while the runs of the other conditions go on.

The corners and their conditions are listed in the table below.

| Corner | Kind | Process | Temperature (C) | VDD (V) | Passives | Condition |
|---|---|---|---|---|---|---|
| tt | locked corner | tt | 27 | 1.8 | typ | tt 27 C |
| ss_hot | locked corner | ss | 125 | 1.62 | high | ss 125 C |
| ff_cold | locked corner | ff | -40 | 1.98 | low | ff -40 C |
| ss_cold_low | crossing | ss | -40 | 1.62 | typ | ss -40 C |
| ss_low_passives | crossing | ss | -40 | 1.62 | low | ss -40 C |
| ff_hot_low | crossing | ff | 125 | 1.62 | typ | ff 125 C |
| ff_high_passives | crossing | ff | 125 | 1.98 | high | ff 125 C |

The crossing at 125 C with low passives, where the constant-gm current is highest, is not yet a
crossing of the specification, so it has no table of its own. It is an open item of
signoff/pending.

## 3 Table format

`python3 -m microsizer.cli gmid specs/ppf8.toml` writes build/gmid/CORNER.csv. The first line
names the generator and the model files, for example

```
# written by microsizer gmid from sky130A continuous models, parameters_fet_tt.spice and corners/tt.spice
```

and ends with ", run shared with ..." where another corner shares the runs. Comment lines follow
with the keys corner, process, temp, width, models and units, then one CSV header line and the
rows. The tables are written to build/gmid.staged first and take the place of build/gmid only
when every one has passed the check of section 7, so a failed run leaves the last good tables.

The columns are listed in the table below. Biases are magnitudes for both devices.

| Column | Unit | Content |
|---|---|---|
| device | | nfet or pfet |
| length | um | drawn length |
| vsb | V | VSB, or VBS of the pfet |
| vds | V | VDS, or VSD of the pfet |
| vgs | V | VGS, or VSG of the pfet |
| id | A | drain terminal current |
| gm | S | terminal transconductance, dID/dVGS |
| gds | S | terminal output conductance, dID/dVDS |
| cgg | F | terminal gate capacitance, from the gate ramp |
| vth | V | threshold voltage magnitude, kit device parameter |
| gm_kit | S | transconductance, kit device parameter |
| gds_kit | S | output conductance, kit device parameter |
| gmb_kit | S | body transconductance, kit device parameter |
| cgg_kit | F | gate capacitance, kit device parameter with overlaps |
| cgs_kit | F | gate to source capacitance, kit device parameter with overlap |
| cgd_kit | F | gate to drain capacitance, kit device parameter with overlap |

The reader refuses a file that is not UTF-8 text, whose first line does not name the generator,
whose header lacks or repeats a key or gives a temperature or width that is not a finite number,
whose columns differ, or which holds a value that is not a finite number. It also refuses a
length, current, cgg or cgg_kit that is not positive, a negative VSB, a device, length and VSB
that does not fill the same VGS by VDS grid as the rest, and a device and length whose VSB values
differ from the rest. The message names the file line. Terminal gm may be negative (section 4),
so gm and gds are not required to be positive.

The figures of this datasheet that come from the tables were taken on the seven tables in
build/gmid, written by the command above with the gm/ID module of commit e2ba9df, which printed
GMID CHECK PASS with 70 of 70 figures within at every corner. The module of commit 5a1ac39
differs from it in line wrapping only (commit 9a0ff51) and writes the same decks. The benches
and plots were run on commit 5a1ac39, apart from the build cost of section 12.

## 4 Terminal figures

The table's id, gm, gds and cgg are figures at the device terminals. The kit's device parameters
are taken at the internal source and drain nodes, behind the diffusion resistance, so they are
kept beside them as the *_kit columns.

- id is the current of a 0 V source in series with the drain.
- gm and gds are central differences of id over the copies of the sweep deck whose gate or drain
  sits 0.5 mV above and below the grid. That step keeps the truncation error below 0.01 percent
  in weak inversion and stays well above the resolution of the solved currents.
- cgg is the gate current of a ramp of 1 V/s, in steps of 10 mV with backward Euler (Gear
  order 1). Each current is then the change of gate charge over its step divided by the step, the
  chord slope of the charge, and it is read at the middle of the step. The ramp starts 50 mV below
  the grid, so that the first row is read after the start-up steps, and ends 10 mV above it.
  The deck tightens both tolerances of the time-step iteration
  (`.option method=gear maxord=1 reltol=1e-5 abstol=1e-20`). The gate currents of the ramp are
  femtoamperes, far below ngspice's default absolute current tolerance of 1 pA, and the gate
  charge changes by a few tenths of a percent over a step, which the default relative tolerance
  of 1e-3 can leave unsettled. With either default the iteration of a time step can stop before
  the gate charge has settled, and cgg then moves with the other devices in the deck (section 7).

The plan ("microsizer architecture", section 6) called for cgg from an AC run at every point of
the grid. The tables take it from the gate ramp instead, because one transient gives the whole
VGS axis of every copy, while AC runs need an operating point and an AC analysis at each of the
181 VGS values. Both were run over the full grid of tt, 27 C by
`python3 benches/gmid_ramp_ac.py` on commit 5a1ac39, whose AC deck holds the ramp deck's 1,008
copies with their gates driven at 1 MHz. The run had one core with other work on the machine, so
its wall times are indicative only. Its output is listed in the table below.

| Figure | Value |
|---|---|
| gate ramp, 1 transient | 22.6 s |
| AC runs, 181 operating points and AC analyses | 696.0 s, 30.7 times the ramp |
| rows compared | 182,448 |
| median of abs(ramp / AC - 1) | 1.04e-5 |
| 99 percent of rows within | 1.29e-4 |
| 99.9 percent of rows within | 1.95e-4 |
| largest | 2.21e-4 (nfet, L 2 um, VSB 0.2 V, VDS 0.1 V, VGS 0.25 V) |

The ramp's cgg therefore agrees with the AC runs within 2.21e-4 at every row of the grid, well
inside the bench's limit of 1e-3 (it printed GMID RAMP PASS), and the ramp took about a
thirtieth of their time.

The kit reports its intrinsic capacitances as charge derivatives (cgs = dQg/dVs, negative in
inversion) and the overlap capacitances cgso, cgdo and cgbo apart. The kit columns negate cgs
and cgd and add the overlaps (cgg + cgso + cgdo + cgbo, -cgs + cgso, -cgd + cgdo), which gives
the capacitances that a gate drive sees. The tables have no terminal cgs or cgd.

The figures at VDS 0.9 V and VSB 0 are listed in the table below, at the moderate and strong
biases of the check (section 7), with the kit's figures and the table's cgg set against the gate
and drain currents of a separate AC run at 1 MHz. They come from
`python3 benches/gmid_terminal.py` on commit 5a1ac39. The pfet rows give VSG. The table's gm and
gds equal those of the AC run within 0.001 percent at every row.

| Corner | Device | L (um) | VGS (V) | ID (uA) | gm (mS) | gds (uS) | cgg (fF) | gm_kit above AC | gds_kit above AC | cgg_kit above AC | cgg against AC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nfet | 0.15 | 0.8 | 89.77 | 1.0592 | 50.9812 | 6.1265 | 1.747 % | 1.747 % | 0.600 % | -0.001 % |
| tt | nfet | 0.15 | 1.2 | 868.41 | 2.3014 | 214.6066 | 6.5398 | 4.158 % | 4.158 % | 1.496 % | 0.000 % |
| tt | nfet | 0.5 | 0.8 | 44.69 | 0.4425 | 4.1059 | 15.8691 | 0.707 % | 0.707 % | 0.449 % | -0.002 % |
| tt | nfet | 0.5 | 1.2 | 363.51 | 1.0613 | 30.1537 | 17.0119 | 1.768 % | 1.768 % | 1.145 % | 0.000 % |
| tt | pfet | 0.15 | 1.1 | 143.75 | 0.6346 | 79.7878 | 5.5457 | 4.106 % | 4.106 % | 2.044 % | -0.000 % |
| tt | pfet | 0.15 | 1.2 | 212.85 | 0.7435 | 100.5782 | 5.5794 | 4.889 % | 4.889 % | 2.435 % | 0.000 % |
| tt | pfet | 0.5 | 1.1 | 7.79 | 0.0885 | 0.7528 | 13.3466 | 0.495 % | 0.495 % | 0.336 % | -0.002 % |
| tt | pfet | 0.5 | 1.2 | 19.99 | 0.1552 | 1.7051 | 14.3087 | 0.871 % | 0.871 % | 0.611 % | -0.001 % |
| ss_hot | nfet | 0.15 | 0.8 | 79.65 | 0.8399 | 26.9834 | 6.0060 | 1.364 % | 1.364 % | 0.495 % | -0.001 % |
| ss_hot | nfet | 0.15 | 1.2 | 712.41 | 1.8533 | 134.8965 | 6.4157 | 3.277 % | 3.277 % | 1.246 % | 0.000 % |
| ss_hot | nfet | 0.5 | 0.8 | 46.66 | 0.3746 | 3.6776 | 15.5268 | 0.597 % | 0.597 % | 0.382 % | -0.001 % |
| ss_hot | nfet | 0.5 | 1.2 | 285.64 | 0.7647 | 25.7212 | 16.7904 | 1.287 % | 1.287 % | 0.830 % | 0.000 % |
| ss_hot | pfet | 0.15 | 1.1 | 183.63 | 0.6126 | 65.6017 | 5.4575 | 3.934 % | 3.934 % | 1.991 % | -0.000 % |
| ss_hot | pfet | 0.15 | 1.2 | 248.74 | 0.6867 | 83.4042 | 5.4963 | 4.511 % | 4.511 % | 2.263 % | 0.000 % |
| ss_hot | pfet | 0.5 | 1.1 | 23.26 | 0.1446 | 1.8533 | 13.8771 | 0.825 % | 0.825 % | 0.571 % | -0.001 % |
| ss_hot | pfet | 0.5 | 1.2 | 40.01 | 0.1896 | 3.1880 | 14.4567 | 1.091 % | 1.091 % | 0.766 % | -0.001 % |
| ff_cold | nfet | 0.15 | 0.8 | 177.03 | 1.9289 | 157.2956 | 6.2679 | 3.407 % | 3.407 % | 1.087 % | -0.001 % |
| ff_cold | nfet | 0.15 | 1.2 | 1205.52 | 2.7569 | 545.7011 | 6.6488 | 5.824 % | 5.824 % | 1.756 % | 0.000 % |
| ff_cold | nfet | 0.5 | 0.8 | 42.90 | 0.5176 | 4.8226 | 16.2373 | 0.828 % | 0.828 % | 0.524 % | -0.001 % |
| ff_cold | nfet | 0.5 | 1.2 | 457.61 | 1.3948 | 36.9034 | 17.1759 | 2.317 % | 2.317 % | 1.500 % | 0.000 % |
| ff_cold | pfet | 0.15 | 1.1 | 133.30 | 0.6817 | 118.0762 | 5.6447 | 4.653 % | 4.653 % | 2.276 % | -0.000 % |
| ff_cold | pfet | 0.15 | 1.2 | 208.41 | 0.8156 | 146.0892 | 5.6619 | 5.634 % | 5.634 % | 2.769 % | 0.000 % |
| ff_cold | pfet | 0.5 | 1.1 | 1.78 | 0.0350 | 0.2442 | 12.5607 | 0.193 % | 0.193 % | 0.127 % | -0.005 % |
| ff_cold | pfet | 0.5 | 1.2 | 8.95 | 0.1132 | 0.9548 | 14.1238 | 0.627 % | 0.626 % | 0.436 % | -0.003 % |

The kit's gm and gds therefore lie 0.19 to 5.82 percent above the terminals, most for the short
devices in strong inversion, and its cgg lies 0.13 to 2.77 percent above. fT taken from the kit's
gm and cgg would read up to 4 percent high. The sizing reads the terminal figures, and the
kit's remain available (section 6). The table's cgg lies within 0.005 percent of the AC run at
every row.

Terminal gm is not above zero in some rows of the off state, where leakage such as gate-induced
drain leakage outgrows the channel current. The same run counts 5,431 such pfet rows at tt (VSG
up to 0.43 V), 430 pfet rows at ss_hot (VSG up to 0.2 V), and 1,437 nfet and 12,839 pfet rows at
ff_cold (VGS up to 0.15 V and 0.59 V), of 91,224 rows per device. Terminal gds is positive in
every row of the three tables, and none of their 3,024 falling branches of gm/ID (section 6)
reaches a row of negative gm.

## 5 Body effect

The threshold rises with VSB, and the current at a fixed gate bias falls. The thresholds at VDS
0.9 V are listed in the table below, taken at VGS 0.8 V (VSG 1.1 V for the pfet). They come
from `python3 benches/gmid_body.py` on commit 5a1ac39.

| Corner | Device | L (um) | vth at VSB 0 (V) | 0.2 V | 0.4 V | 0.6 V |
|---|---|---|---|---|---|---|
| tt | nfet | 0.15 | 0.708 | 0.744 | 0.774 | 0.799 |
| tt | nfet | 0.5 | 0.628 | 0.673 | 0.713 | 0.750 |
| tt | pfet | 0.15 | 0.698 | 0.740 | 0.772 | 0.798 |
| tt | pfet | 0.5 | 0.982 | 1.031 | 1.076 | 1.117 |
| ss_hot | nfet | 0.15 | 0.640 | 0.681 | 0.717 | 0.747 |
| ss_hot | nfet | 0.5 | 0.555 | 0.602 | 0.644 | 0.684 |
| ss_hot | pfet | 0.15 | 0.573 | 0.623 | 0.665 | 0.701 |
| ss_hot | pfet | 0.5 | 0.834 | 0.887 | 0.935 | 0.980 |
| ff_cold | nfet | 0.15 | 0.740 | 0.774 | 0.801 | 0.821 |
| ff_cold | nfet | 0.5 | 0.673 | 0.716 | 0.754 | 0.789 |
| ff_cold | pfet | 0.15 | 0.752 | 0.787 | 0.812 | 0.831 |
| ff_cold | pfet | 0.5 | 1.079 | 1.126 | 1.168 | 1.206 |

At VSB 0.4 V the threshold lies 60 to 101 mV above its value at VSB 0, and more at L 0.5 um than
at 0.15 um. The current per width at that bias and at 1.2 V is listed in the table below, from
the same run, with its ratio to the current at VSB 0.

| Corner | Device | L (um) | VGS (V) | ID/W at VSB 0 (uA/um) | ratio at 0.2 V | 0.4 V | 0.6 V |
|---|---|---|---|---|---|---|---|
| tt | nfet | 0.15 | 0.8 | 17.954 | 0.689 | 0.478 | 0.336 |
| tt | nfet | 0.15 | 1.2 | 173.683 | 0.924 | 0.861 | 0.808 |
| tt | nfet | 0.5 | 0.8 | 8.938 | 0.645 | 0.395 | 0.231 |
| tt | nfet | 0.5 | 1.2 | 72.701 | 0.886 | 0.785 | 0.696 |
| tt | pfet | 0.15 | 1.1 | 28.751 | 0.867 | 0.763 | 0.682 |
| tt | pfet | 0.15 | 1.2 | 42.570 | 0.898 | 0.817 | 0.754 |
| tt | pfet | 0.5 | 1.1 | 1.558 | 0.543 | 0.279 | 0.140 |
| tt | pfet | 0.5 | 1.2 | 3.999 | 0.665 | 0.423 | 0.257 |
| ss_hot | nfet | 0.15 | 0.8 | 15.929 | 0.690 | 0.479 | 0.337 |
| ss_hot | nfet | 0.15 | 1.2 | 142.483 | 0.914 | 0.840 | 0.776 |
| ss_hot | nfet | 0.5 | 0.8 | 9.331 | 0.705 | 0.481 | 0.316 |
| ss_hot | nfet | 0.5 | 1.2 | 57.127 | 0.890 | 0.794 | 0.708 |
| ss_hot | pfet | 0.15 | 1.1 | 36.726 | 0.879 | 0.778 | 0.693 |
| ss_hot | pfet | 0.15 | 1.2 | 49.748 | 0.901 | 0.818 | 0.748 |
| ss_hot | pfet | 0.5 | 1.1 | 4.652 | 0.707 | 0.486 | 0.323 |
| ss_hot | pfet | 0.5 | 1.2 | 8.003 | 0.770 | 0.584 | 0.435 |
| ff_cold | nfet | 0.15 | 0.8 | 35.407 | 0.702 | 0.489 | 0.360 |
| ff_cold | nfet | 0.15 | 1.2 | 241.105 | 0.937 | 0.885 | 0.847 |
| ff_cold | nfet | 0.5 | 0.8 | 8.580 | 0.582 | 0.315 | 0.160 |
| ff_cold | nfet | 0.5 | 1.2 | 91.523 | 0.884 | 0.782 | 0.692 |
| ff_cold | pfet | 0.15 | 1.1 | 26.659 | 0.871 | 0.778 | 0.711 |
| ff_cold | pfet | 0.15 | 1.2 | 41.682 | 0.906 | 0.837 | 0.787 |
| ff_cold | pfet | 0.5 | 1.1 | 0.356 | 0.373 | 0.144 | 0.060 |
| ff_cold | pfet | 0.5 | 1.2 | 1.790 | 0.519 | 0.247 | 0.110 |

At a fixed gm/ID the shift goes mostly into the gate bias. The gate bias and current per width
at gm/ID 15 /V, VDS 0.9 V and tt are listed in the table below, from the same run.

| Device | L (um) | Figure | VSB 0 | 0.2 V | 0.4 V | 0.6 V |
|---|---|---|---|---|---|---|
| nfet | 0.15 | VGS (V) | 0.738 | 0.773 | 0.802 | 0.826 |
| nfet | 0.15 | ID/W (uA/um) | 7.808 | 8.395 | 8.824 | 9.171 |
| nfet | 0.5 | VGS (V) | 0.710 | 0.752 | 0.790 | 0.826 |
| nfet | 0.5 | ID/W (uA/um) | 2.945 | 3.015 | 3.067 | 3.120 |
| pfet | 0.15 | VSG (V) | 0.677 | 0.741 | 0.786 | 0.820 |
| pfet | 0.15 | ID/W (uA/um) | 0.652 | 0.917 | 1.121 | 1.293 |
| pfet | 0.5 | VSG (V) | 1.018 | 1.073 | 1.121 | 1.164 |
| pfet | 0.5 | ID/W (uA/um) | 0.531 | 0.570 | 0.598 | 0.620 |

The error amplifier's input pair sits on a tail, and the constant-gm reference has a resistor in
the source of one device, so both see VSB of about 0.1 to 0.5 V. They must be sized from the rows
at that VSB (`gmid.curve(table, device, length, vsb=...)`), because the tables do not
interpolate in VSB, and a VSB between two stored values is bracketed by reading both.

- Input pair. At the same gm/ID the pair needs 64 to 109 mV more gate bias at VSB 0.4 V than at
  VSB 0 (tt), which comes off the input common-mode range and the tail's headroom. Its width at
  a given current changes less, by 4 percent for the nfet of L 0.5 um and by 13 percent for the
  pfet of 0.5 um and the nfet of 0.15 um. The short pfet moves by 72 percent, because gm/ID
  15 /V lies in its hump at VSB 0 (section 10).
- Constant-gm reference. The device with the source resistor runs at a threshold 34 to 53 mV
  higher at VSB 0.2 V and 60 to 101 mV higher at 0.4 V than its partner with the source at
  ground. That difference subtracts from the gate-voltage difference that sets the current in the
  resistor, so a reference sized at VSB 0 carries less current than intended and its gm is no
  longer set by the resistor alone.

## 6 Reader

The reader in microsizer.kit.gmid loads one table per corner and returns the rows of one device,
length and VSB with the sizing figures added: gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg) and the
capacitances per um of width. By default gm, gds and cgg are the terminal figures of section 4,
and `figures="kit"` takes them from the kit columns instead, at the same terminal current. VSB
must be a stored value, and any other fails with a message that lists the stored ones. Lookups
interpolate linearly in VGS along a row of constant VDS and then linearly in VDS between the two
grid rows that bracket the request. A bias outside the table fails.

A lookup by gm/ID uses only the last falling branch of gm/ID at each VDS. It is found by walking
back from the highest VGS and ends where gm/ID dips more than 1 percent below the greatest value
passed so far. Below that branch, gm/ID is not single-valued (section 10), and a request above
the top of the branch fails rather than return a point below it. Smaller dips are passed over,
and where one leaves two crossings on the branch, the lookup takes the one nearer strong
inversion. The branch ends before the rows of negative terminal gm (section 4).

The figures are vgs, vth, gm_id, id_w, gm_gds, ft, cgg_w, cgs_kit_w and cgd_kit_w. Worst and
best take only the figures that the sizing wants large (gm/ID, ID/W, gm/gds and fT), because for
a capacitance or a threshold the least value is not the worst. The reader's calls are listed in
the table below.

| Call | Returns |
|---|---|
| `gmid.load(corner, folder)` | the table of one corner, checked on reading |
| `gmid.curve(table, device, length, vsb=0.0, figures="terminal")` | rows of one device, length and VSB with the sizing figures |
| `gmid.at_vgs(rows, vgs, vds)` | figures at a gate and drain bias |
| `gmid.at_gm_id(rows, gm_id, vds)` | figures where gm/ID takes a value on the falling branch |
| `gmid.across(tables, device, length, vds, figure, gm_id=..., vsb=0.0, figures="terminal")` | one figure of every table, by corner (`vgs=...` also accepted) |
| `gmid.worst(tables, device, length, vds, figure, gm_id=..., vsb=0.0, figures="terminal")` | corner and value of the least figure (`vgs=...` also accepted) |
| `gmid.best(tables, device, length, vds, figure, gm_id=..., vsb=0.0, figures="terminal")` | corner and value of the greatest figure |
| `gmid.extreme(gmid.across(...), "least")` | the least or greatest of any figure, for example a capacitance |
| `gmid.grid_row(table, device, length, vds, vgs, vsb=0.0)` | the stored row at one bias, never interpolated |
| `gmidplot.write(tables, folder, lengths, vds)` | the plots of section 8 |

## 7 Check

After the tables are written, the same command checks stored rows of each device in every table
against a separate deck at the three biases listed in the table below (`gmid.CHECK_POINTS`).

| Bias | L (um) | VDS (V) | VGS nfet (V) | VSG pfet (V) | VSB (V) |
|---|---|---|---|---|---|
| moderate | 0.5 | 0.9 | 0.8 | 1.1 | 0 |
| strong | 0.15 | 0.9 | 1.2 | 1.2 | 0 |
| body | 0.5 | 0.9 | 0.8 | 1.1 | 0.4 |

The separate deck holds each device alone at each bias, with the table's geometry, in an
operating point and an AC run at 1 MHz. Three copies of each device are driven at the gate, the
drain and the source. The tolerances are as follows.

- id, gm and gds must lie within 1 percent of the operating point's drain current and of the
  drain currents of the AC run with gate and drain driven.
- cgg must lie within 2 percent of the gate current of the AC run.
- vth and the kit columns must lie within 1 percent of the operating point's device parameters.
- At the moderate bias, cgs_kit and cgd_kit must also lie within 2 percent of the gate currents
  with source and drain driven (cgs_ac, cgd_ac). The kit's pair lies a fraction of a percent off
  the terminals in moderate inversion, so it is held there only.

That is 26 figures at the moderate bias and 22 at each of the others, 70 per corner. A miss
prints both values, and the command ends with GMID CHECK FAIL and exit code 1. The unit tests
also hold fT at the moderate bias against the short-circuit current gain of an AC run at
100 MHz, extrapolated at -20 dB per decade, within 1 percent for both devices.

The largest errors are listed in the table below, from `python3 benches/gmid_check.py` on commit
5a1ac39. The bench loads every table of build/gmid, runs the check of each corner in
build/gmid_check and printed 70 of 70 within for every corner and GMID CHECK PASS. The terminal
id, gm and gds lie within 0.002 percent of the AC run at every bias and corner.

| Corner | Within | Moderate | Strong | Body |
|---|---|---|---|---|
| tt | 70 of 70 | 0.639 % (nfet cgs_ac) | 0.000 % (pfet cgg) | 0.003 % (nfet cgg) |
| ss_hot | 70 of 70 | 0.796 % (pfet cgs_ac) | 0.000 % (pfet cgg) | 0.002 % (pfet cgg) |
| ff_cold | 70 of 70 | 0.748 % (nfet cgs_ac) | 0.000 % (pfet cgg) | 0.002 % (pfet gm) |
| ff_high_passives | 70 of 70 | 0.941 % (pfet cgs_ac) | 0.001 % (pfet cgg) | 0.002 % (nfet cgg) |
| ff_hot_low | 70 of 70 | 0.941 % (pfet cgs_ac) | 0.001 % (pfet cgg) | 0.002 % (nfet cgg) |
| ss_cold_low | 70 of 70 | 0.536 % (nfet cgs_ac) | 0.000 % (pfet cgg) | 0.004 % (nfet cgg) |
| ss_low_passives | 70 of 70 | 0.536 % (nfet cgs_ac) | 0.000 % (pfet cgg) | 0.004 % (nfet cgg) |
| every corner | | 0.941 % (ff_high_passives pfet cgs_ac) | 0.001 % (ff_high_passives pfet cgg) | 0.004 % (ss_cold_low nfet cgg) |

The gate current of the ramp at 1 V/s is some 10 fA, and the gate charge changes by a few tenths
of a percent over a step. At ngspice's default tolerances (reltol 1e-3, abstol 1 pA) the iteration
of each time step therefore stops at a point that depends on the rest of the circuit, so the gate
charge, and with it cgg, moves with the other instances in the deck while the DC figures are
unaffected. The ramp deck sets reltol to 1e-5 and abstol to 1e-20 A to avoid this (section 4). The
effect and its cure were measured with `python3 benches/gmid_ramp.py` on commit 5a1ac39, on ramp
decks of the tool that hold the pfet of the body bias (L 0.5 um, VSB 0.4 V, VSD 0.9 V) at one VSB
and VSD. The cgg at VSG 1.1 V against the AC gate current is listed in the table below for three
decks: the tool's deck with the pfet and its own nfet only, the tool's deck with a pfet and an
nfet of L 0.15 um beside them, and the second deck with both tolerance options removed, so that
ngspice takes its defaults.

| Condition | Tool's deck, own nfet only | Tool's deck, beside L 0.15 um | Beside L 0.15 um, default tolerances |
|---|---|---|---|
| tt 27 C | -0.0067 % | -0.0067 % | -0.8212 % |
| ss 125 C | -0.0036 % | -0.0036 % | -0.4238 % |

At the default tolerances the shorter devices move the pfet's cgg by 0.81 percent at tt and by
0.42 percent at ss 125 C. The tool's deck gives the same cgg in both decks to the four decimals
printed, and the body bias of the check lies within 0.004 percent at every corner.

The same run sets the tables' cgg against the AC gate current at 840 rows per locked corner
(every length and VSB, VDS 0.1, 0.9 and 1.8 V, VGS 0.2 to 1.8 V by 0.4 V). The largest errors
are listed in the table below. No row lies beyond 0.1 percent, and the largest error of the three
corners is 0.020 percent, well inside the 2 percent tolerance of the check.

| Corner | Device | Largest error | At L, VSB, VDS, VGS | Rows beyond 0.1 % |
|---|---|---|---|---|
| tt | nfet | +0.020 % | 2 um, 0 V, 0.1 V, 0.2 V | 0 of 420 |
| tt | pfet | +0.007 % | 2 um, 0 V, 1.8 V, 0.2 V | 0 of 420 |
| ss_hot | nfet | +0.008 % | 2 um, 0.6 V, 0.1 V, 0.2 V | 0 of 420 |
| ss_hot | pfet | +0.006 % | 2 um, 0.2 V, 0.1 V, 0.6 V | 0 of 420 |
| ff_cold | nfet | +0.006 % | 2 um, 0 V, 0.1 V, 0.2 V | 0 of 420 |
| ff_cold | pfet | +0.008 % | 2 um, 0.6 V, 0.1 V, 1.0 V | 0 of 420 |

## 8 Sizing figures

### 8.1 Figures at tt

A few figures at tt and VDS 0.9 V, with the terminal figures, are listed in the table below.
They come from the command below, run on commit 5a1ac39. The last column gives the top of the
falling branch, above which a lookup by gm/ID fails.

```
python3 - <<'EOF'
from microsizer.kit import gmid
table = gmid.load("tt")
for device in gmid.DEVICES:
    for length in (0.15, 0.18, 0.5):
        rows = gmid.curve(table, device, length)
        top = gmid.falling_branch(rows[rows["vds"] == 0.9]).iloc[0]
        print(f"{device} L {length:g} um, branch from {top['gm_id']:.1f} /V at {top['vgs']:.2f} V")
        for gm_id in (10, 15):
            point = gmid.at_gm_id(rows, gm_id, 0.9)
            print(f"  gm/ID {gm_id}: VGS {point['vgs']:.3f} V, ID/W {point['id_w'] * 1e6:.2f} uA/um, "
                  f"fT {point['ft'] / 1e9:.2f} GHz, gm/gds {point['gm_gds']:.1f}")
EOF
```

| Device | L (um) | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds | Branch top (1/V at V) |
|---|---|---|---|---|---|---|---|
| nfet | 0.15 | 10 | 0.837 | 26.98 | 34.57 | 19.7 | 24.3 at 0.24 |
| nfet | 0.15 | 15 | 0.738 | 7.81 | 15.63 | 22.1 | |
| nfet | 0.18 | 10 | 0.858 | 25.09 | 27.91 | 37.1 | 24.6 at 0.27 |
| nfet | 0.18 | 15 | 0.773 | 8.75 | 15.03 | 41.3 | |
| nfet | 0.5 | 10 | 0.798 | 8.76 | 4.39 | 108.4 | 26.8 at 0.25 |
| nfet | 0.5 | 15 | 0.710 | 2.95 | 2.33 | 130.5 | |
| pfet | 0.15 | 10 | 0.836 | 4.96 | 7.55 | 8.7 | 15.3 at 0.63 |
| pfet | 0.15 | 15 | 0.677 | 0.65 | 1.66 | 8.7 | |
| pfet | 0.18 | 10 | 0.957 | 5.06 | 6.83 | 20.4 | 15.5 at 0.75 |
| pfet | 0.18 | 15 | 0.810 | 0.78 | 1.78 | 21.3 | |
| pfet | 0.5 | 10 | 1.133 | 2.21 | 1.28 | 108.7 | 29.0 at 0.51 |
| pfet | 0.5 | 15 | 1.018 | 0.53 | 0.52 | 135.5 | |

The pfet figures give VSG. The branch of the nfet starts near VGS 0.25 V, below which gm/ID of
the drain terminal current falls again.

### 8.2 Plots

The plots below show ID/W and fT against gm/ID at VDS 0.9 V and VSB 0 for L 0.15, 0.5 and 1 um
at tt, ss_hot and ff_cold, with the terminal figures, on the falling branch of section 6. Where a
pfet curve runs nearly vertical, gm/ID stays almost constant over a decade of current. At tt and
L 0.5 and 1 um this is a plateau near 17 /V, and at ss_hot and L 0.15 um a dip of 0.60 percent
near 11.8 /V that the branch passes over (section 10). The axes stop at 10 pA/um and 100 kHz,
because weak inversion holds gm/ID nearly flat over many decades of current. Each file carries
the text "written by microsizer gmid --plot from build/gmid tables" in its PNG Description field.

![gm/ID of nfet_01v8](gmid_nfet.png)

![gm/ID of pfet_01v8](gmid_pfet.png)

The plots were drawn by gmidplot.write from the locked corners' tables on commit 5a1ac39, with

```
python3 -c "from microsizer.kit import gmid, gmidplot; gmidplot.write([gmid.load(corner) for corner in ('tt', 'ss_hot', 'ff_cold')], 'doc')"
```

`python3 -m microsizer.cli gmid specs/ppf8.toml --plot doc` draws the same plots after a build.

## 9 Corner order near threshold

The slowest corner is not the same at every gate bias. Near threshold the cold corner's higher
threshold outweighs the hot corner's lower mobility, so ff_cold can carry the least current and
ss_hot the most. The drain current of one 5 um finger at VDS 0.9 V and VSB 0 is listed in the
table below, from `python3 benches/gmid_corners.py` on commit 5a1ac39. The pfet rows give VSG.

| Device | L (um) | VGS (V) | ss_hot (uA) | tt (uA) | ff_cold (uA) | Slowest |
|---|---|---|---|---|---|---|
| nfet | 0.15 | 0.6 | 5.554 | 3.178 | 3.807 | tt |
| nfet | 0.15 | 0.8 | 79.65 | 89.77 | 177.0 | ss_hot |
| nfet | 0.15 | 1.0 | 351.0 | 425.4 | 662.9 | ss_hot |
| nfet | 0.15 | 1.2 | 712.4 | 868.4 | 1206 | ss_hot |
| nfet | 0.15 | 1.4 | 1085 | 1335 | 1762 | ss_hot |
| nfet | 0.15 | 1.6 | 1459 | 1803 | 2325 | ss_hot |
| nfet | 0.15 | 1.8 | 1829 | 2258 | 2887 | ss_hot |
| nfet | 0.5 | 0.6 | 4.343 | 1.968 | 0.8574 | ff_cold |
| nfet | 0.5 | 0.8 | 46.66 | 44.69 | 42.90 | ff_cold |
| nfet | 0.5 | 1.0 | 147.3 | 173.8 | 207.4 | ss_hot |
| nfet | 0.5 | 1.2 | 285.6 | 363.5 | 457.6 | ss_hot |
| nfet | 0.5 | 1.4 | 450.0 | 592.0 | 755.1 | ss_hot |
| nfet | 0.5 | 1.6 | 630.5 | 842.1 | 1075 | ss_hot |
| nfet | 0.5 | 1.8 | 816.0 | 1100 | 1402 | ss_hot |
| pfet | 0.15 | 0.6 | 7.542 | 1.001 | 0.1895 | ff_cold |
| pfet | 0.15 | 0.8 | 44.01 | 16.83 | 8.082 | ff_cold |
| pfet | 0.15 | 1.0 | 126.8 | 86.69 | 73.07 | ff_cold |
| pfet | 0.15 | 1.2 | 248.7 | 212.8 | 208.4 | ff_cold |
| pfet | 0.15 | 1.4 | 396.7 | 377.8 | 391.2 | tt |
| pfet | 0.15 | 1.6 | 556.0 | 562.5 | 597.7 | ss_hot |
| pfet | 0.15 | 1.8 | 711.2 | 748.4 | 806.4 | ss_hot |
| pfet | 0.5 | 0.6 | 0.05648 | 0.0007504 | 0.000005297 | ff_cold |
| pfet | 0.5 | 0.8 | 1.205 | 0.06493 | 0.00289 | ff_cold |
| pfet | 0.5 | 1.0 | 11.26 | 1.999 | 0.2146 | ff_cold |
| pfet | 0.5 | 1.2 | 40.01 | 19.99 | 8.951 | ff_cold |
| pfet | 0.5 | 1.4 | 85.69 | 63.02 | 48.18 | ff_cold |
| pfet | 0.5 | 1.6 | 144.1 | 126.5 | 116.3 | ff_cold |
| pfet | 0.5 | 1.8 | 210.5 | 205.4 | 207.1 | tt |

The gate voltages where the slowest corner changes are listed in the table below, from the same
run, on the full 10 mV grid and linear between grid points, with the thresholds at a gate bias
of 1.2 V.

| Device | L (um) | vth ss_hot, tt, ff_cold (V) | Slowest corner by gate bias |
|---|---|---|---|
| nfet | 0.15 | 0.642, 0.710, 0.743 | tt below 0.735 V, ss_hot above |
| nfet | 0.5 | 0.556, 0.629, 0.674 | ff_cold below 0.823 V, ss_hot above |
| pfet | 0.15 | 0.574, 0.700, 0.753 | ff_cold below 1.257 V, tt to 1.553 V, ss_hot above |
| pfet | 0.5 | 0.834, 0.982, 1.079 | ff_cold below 1.776 V, tt above |

The pfet of L 0.5 um at VSG 1.2 V carries 40.01 uA at ss_hot, 19.99 uA at tt and 8.95 uA at
ff_cold, and ss_hot is never its slowest corner between 0.6 and 1.8 V. The buffer sizing must
therefore take the least current over the corners at each device's own bias (`gmid.worst` by
id_w), and must not assume ss_hot.

## 10 Hump of the pfet

gm/ID of the pfet does not fall steadily with VSG at every length and corner. At tt and VSD
0.9 V, terminal gm/ID of the 0.15 um pfet falls to 14.19 /V at VSG 0.41 V, rises again to
15.32 /V at 0.63 V and only then falls for good. The falling branch of section 6 starts at the
top of that second rise, so a lookup by gm/ID above it fails although the device reaches higher
gm/ID at lower VSG. At ff_cold every length shows the hump, and the branch tops out between 19.58
and 22.32 /V.

The pfets whose dip exceeds 1 percent at VSD 0.9 V and VSB 0 are listed in the table below, from
`python3 benches/gmid_hump.py` on commit 5a1ac39.

| Corner | L (um) | Dip (1/V at VSG) | Branch top (1/V at VSG) | Highest gm/ID below (1/V) |
|---|---|---|---|---|
| tt | 0.15 | 14.19 at 0.41 V | 15.32 at 0.63 V | 24.56 |
| tt | 0.18 | 14.96 at 0.60 V | 15.54 at 0.75 V | 26.52 |
| ff_cold | 0.15 | 17.49 at 0.41 V | 19.58 at 0.70 V | 23.90 |
| ff_cold | 0.18 | 18.45 at 0.63 V | 19.82 at 0.85 V | 29.25 |
| ff_cold | 0.25 | 19.34 at 0.84 V | 19.79 at 0.94 V | 34.12 |
| ff_cold | 0.35 | 20.09 at 0.90 V | 20.78 at 1.01 V | 34.86 |
| ff_cold | 0.5 | 20.77 at 0.92 V | 21.64 at 1.03 V | 35.35 |
| ff_cold | 1 | 20.74 at 0.97 V | 21.40 at 1.06 V | 34.72 |
| ff_cold | 2 | 21.20 at 0.96 V | 22.32 at 1.08 V | 33.12 |

The same run prints the two smaller dips that the branch passes over, 0.60 percent at ss_hot and
L 0.15 um (11.792 /V against 11.864 /V) and 0.42 percent at tt and L 2 um (17.531 /V against
17.605 /V).

A worst or best by gm/ID of the pfet over the three locked corners is therefore bounded by the
lowest branch top, 15.32 /V (tt) at L 0.15 um and 15.54 /V (tt) at L 0.18 um. For every other
length the bound lies between 19.79 /V (ff_cold, L 0.25 um) and 21.08 /V (ss_hot, L 0.5 um).

## 11 Finger width

The tables hold one finger of 5 um, and ID/W scales to other widths only for fingers of about
that width, because the kit's models are binned in width and carry narrow-width terms. The
buffers must therefore be drawn in fingers of the table's width, or the tables built again at
their own (gmid.Sweep takes the width).

The figures at tt, 27 C, VDS 0.9 V and VSB 0 are listed in the table below, from
`python3 benches/gmid_width.py` on commit 5a1ac39, which runs its own sweep and ramp at each
width. The ratio is ID/W against the 5 um finger.

| Device | L (um) | VGS (V) | ID/W at W 1 um | at 2 um | at 10 um |
|---|---|---|---|---|---|
| nfet | 0.18 | 0.9 | 0.780 | 0.893 | 0.987 |
| nfet | 0.5 | 0.9 | 0.840 | 0.905 | 1.047 |
| pfet | 0.18 | 1.1 | 1.226 | 1.103 | 0.983 |
| pfet | 0.5 | 1.1 | 1.687 | 1.250 | 0.908 |

Cgg/W lies within 5.8 percent of the 5 um finger's at every width listed.

## 12 Build cost

Each process and temperature runs one sweep deck and one ramp deck, and each deck reads the kit
models once. `python3 benches/gmid_cost.py specs/ppf8.toml` measured this build on commit
e2ba9df (OMP_NUM_THREADS=1, ngspice-45, 8 allowed CPUs, one worker per CPU for the parallel
runs). In the same run it timed the tables of commit e7b8702
(one deck per process and temperature, VSB 0 only and the kit's figures, the set before the
body-bias axis), loaded from that commit's module, and the per-point build of the new sweep for
tt, one sweep deck and one ramp deck per length, VSB and VDS.

The wall times are listed in the table below.

| Run | Processes | Workers | Wall time (s) | Against the old set | Against the new set |
|---|---|---|---|---|---|
| old set, every corner and crossing | 5 | 5 | 14.93 | 1.00 | 0.19 |
| new set, every corner and crossing | 10 | 8 | 77.38 | 5.18 | 1.00 |
| new set, tt alone | 2 | 1 | 73.48 | 4.92 | 0.95 |
| new set, tt alone | 2 | 2 | 50.21 | 3.36 | 0.65 |
| new set, tt per point | 1008 | 1 | 494.50 | 33.13 | 6.39 |
| new set, tt per point | 1008 | 8 | 76.12 | 5.10 | 0.98 |

The new set holds four times the rows of the old one, with five copies of each device in the
sweep and a transient ramp beside it, and costs 5.2 times as much on 8 CPUs. Built per point,
the tt table takes 6.7 times as long on one worker as its two decks in series, and on 8 workers
it still takes 1.5 times as long as the two decks run side by side on 2. The old set took 5.48 s
on 8 cores in the run of commit 06b885f. The model loads of this run were slower (0.46 s with
the tool's header and 10.40 s with the `.lib tt` section of the combined library, against 0.19
and 2.90 s then), so the old set is compared within this run only.

Formatting a table of 182,448 rows holds the Python interpreter for about 10 s, so the tables
are written by spawned processes while the runs of other conditions go on. In the old set the
seven tables were written one after the other.

The per-point tables were compared row by row with the tt table of the two decks in series. The
largest relative differences are listed in the table below. Rows whose two values both lie below
1e-6 of the column's largest magnitude are left out, because terminal gm crosses zero in the off
state.

| Figure | Largest difference | Limit | At |
|---|---|---|---|
| id | 1.6e-8 | 1e-6 | nfet L 1 um, VSB 0.4 V, VDS 1.8 V, VGS 0.43 V |
| gm | 2.0e-5 | 1e-4 | nfet L 2 um, VSB 0.6 V, VDS 1.8 V, VGS 0.37 V |
| gds | 1.3e-5 | 1e-4 | nfet L 0.15 um, VSB 0.2 V, VDS 1.8 V, VGS 0.34 V |
| cgg | 2.0e-4 | 1e-4 | pfet L 2 um, VSB 0.4 V, VDS 0.3 V, VGS 0.82 V |
| vth and the kit columns | 1.5e-9 | 1e-6 | |

The bench therefore ended with GMID COST FAIL on cgg, and the miss stands. The central
differences and the ramp are differences of solved currents and charges over 1 and 10 mV, so the
solver's last digits, which follow the size of the deck, weigh more in them. The difference
between the two builds stays below the ramp's own largest departure from the AC runs (section 4),
but the limit of 1e-4 was set before the run and is not raised after it.
