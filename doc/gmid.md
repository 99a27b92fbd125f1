# gm/ID tables of nfet_01v8 and pfet_01v8

## 1 Sweep

The tables hold the kit's two 1.8 V devices, sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, as the sizing reads them, with gm/ID and the figures that go with it at
every point of a fixed bias grid. One ngspice deck holds both devices at every length and sweeps
VGS inside VDS in a single DC analysis. Body and source are tied to ground, so the tables do not
hold the body effect of a device whose source sits above its body, such as the input pair of an
error amplifier. The pfet gate and drain are driven at the negatives of the nfet's, so both
devices see the same bias magnitudes, and the pfet rows give VSG and VSD.

The sweep is listed in the table below.

| Quantity | Values |
|---|---|
| devices | nfet_01v8, pfet_01v8 |
| lengths | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 um |
| width | one finger of 5 um |
| diffusions | 0.29 um long, so AD = AS = 1.45 um2 and PD = PS = 10.58 um |
| VGS (VSG) | 0 to 1.8 V by 10 mV, 181 points |
| VDS (VSD) | 0.1 to 1.8 V by 0.1 V, 18 points |
| rows per table | 45,612 (2 devices, 7 lengths, 18 VDS, 181 VGS) |

## 2 Corners

A table is written for each corner and crossing of the block specification (specs/ppf8.toml).
The devices see only the process and the temperature. Supply and the resistor and capacitor
corners do not change the transistor models, so corners that share process and temperature share
one ngspice run and get one table each, whose first line names the corners it shares the run
with. Seven tables come from five runs, which run in parallel with up to one worker per core
(`--jobs` sets the count).

The corners and their runs are listed in the table below.

| Corner | Kind | Process | Temperature (C) | VDD (V) | Passives | Run |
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

and ends with ", run shared with ..." where another corner shares the run. Comment lines follow
with the keys corner, process, temp, width, models and units, then one CSV header line and the
rows. The tables are written to build/gmid.staged first and take the place of build/gmid only
when every one has passed the check of section 6, so a failed run leaves the last good tables.

The reader refuses a file that is not UTF-8 text, whose first line does not name the generator,
whose header lacks or repeats a key or gives a temperature or width that is not a finite number,
whose columns differ, or which holds a value that is not a finite number. It also refuses a
length, current, gm, gds or cgg that is not positive, and a device and length that does not fill
the same VGS by VDS grid as the rest. The message names the file line.

The columns are listed in the table below. Biases are magnitudes for both devices.

| Column | Unit | Content |
|---|---|---|
| device | | nfet or pfet |
| length | um | drawn length |
| vds | V | VDS, or VSD of the pfet |
| vgs | V | VGS, or VSG of the pfet |
| id | A | drain current magnitude |
| gm | S | transconductance, kit device parameter |
| gds | S | output conductance, kit device parameter |
| vth | V | threshold voltage magnitude |
| cgg | F | gate capacitance, intrinsic and overlaps |
| cgs | F | gate to source capacitance, intrinsic and overlap |
| cgd | F | gate to drain capacitance, intrinsic and overlap |

## 4 Capacitances

The kit's device parameters cgg, cgs and cgd are derivatives of the intrinsic gate charge, so
cgs (dQg/dVs) comes out negative in inversion, and the overlap capacitances cgso, cgdo and cgbo
are reported apart. The table negates cgs and cgd and adds the overlaps (cgg + cgso + cgdo +
cgbo, -cgs + cgso, -cgd + cgdo), which gives the capacitances that a gate drive sees. Without
the overlaps, cgg of an nfet of L 0.15 um at VGS = VDS = 0.9 V reads 3.91 fF against 6.31 fF
from the gate current of an AC run at 1 MHz, and fT would read 61 percent high. The table's cgg
at that bias is 6.38 fF, 1.0 percent above the AC run. These figures come from the run of
section 9.

## 5 Reader

The reader in microsizer.kit.gmid loads one table per corner and returns the rows of one device
and length with the sizing figures added: gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg) and the
capacitances per um of width. Lookups interpolate linearly in VGS along a row of constant VDS
and then linearly in VDS between the two grid rows that bracket the request. A bias outside the
table fails.

A lookup by gm/ID uses only the last falling branch of gm/ID at each VDS. It is found by walking
back from the highest VGS and ends where gm/ID dips more than 1 percent below the greatest value
passed so far. Below that branch, gm/ID is not single-valued (section 10), and a request above
the top of the branch fails rather than return a point below it. Smaller dips are passed over,
and where one leaves two crossings on the branch, the lookup takes the one nearer strong
inversion.

Worst and best take only the figures that the sizing wants large (gm/ID, ID/W, gm/gds and fT),
because for a capacitance or a threshold the least value is not the worst. The reader's calls are
listed in the table below.

| Call | Returns |
|---|---|
| `gmid.load(corner, folder)` | the table of one corner, checked on reading |
| `gmid.curve(table, device, length)` | rows of one device and length with the sizing figures |
| `gmid.at_vgs(rows, vgs, vds)` | figures at a gate and drain bias |
| `gmid.at_gm_id(rows, gm_id, vds)` | figures where gm/ID takes a value on the falling branch |
| `gmid.worst(tables, device, length, vds, figure, gm_id=...)` | corner and value of the least figure (`vgs=...` also accepted) |
| `gmid.best(tables, device, length, vds, figure, gm_id=...)` | corner and value of the greatest figure |
| `gmid.extreme(gmid.across(...), "least")` | the least or greatest of any figure, for example a capacitance |
| `gmidplot.write(tables, folder, lengths, vds)` | the plots of section 8 |

## 6 Check

After the tables are written, the same command checks one stored row of each device in every
table against a separate run. The separate deck holds each device alone with the table's
geometry at L 0.5 um, VDS 0.9 V, and VGS 0.8 V (nfet) or VSG 1.1 V (pfet), in moderate
inversion for both. Three copies of each device are driven at the gate, the drain and the source
in an AC run at 1 MHz, and the gate current of each copy gives cgg, cgd and cgs at the
terminals. The table's id, gm, gds, vth, cgg, cgs and cgd must match the operating point within
1 percent, and its cgg, cgs and cgd must match the gate currents within 2 percent. That is 20
figures per corner. The gate currents are the independent part of the check, because the table
and the operating point share the mapping of section 4, and they catch a lost overlap or a
flipped sign by far more than 2 percent. A miss prints both values, and the command ends with
GMID CHECK FAIL and exit code 1.

The check holds the table against the kit parameters that it was built from, so it does not see
the terminal transconductance of section 9. The unit tests also hold the table's fT at the check
bias against the short-circuit current gain of an AC run at 100 MHz, extrapolated at -20 dB per
decade, within 1 percent for both devices.

The largest error per corner is listed in the table below, from
`python3 -m microsizer.cli gmid specs/ppf8.toml` on commit f72fd95 with ngspice-45, which
printed 20 of 20 within for every corner and GMID CHECK PASS. In every corner the largest error
is a gate current, and the margin is thinnest at ff and 125 C.

| Corner | Largest error | Figure |
|---|---|---|
| tt | 0.639 % | nfet cgs_ac |
| ss_hot | 0.796 % | pfet cgs_ac |
| ff_cold | 0.748 % | nfet cgs_ac |
| ss_cold_low | 0.536 % | nfet cgs_ac |
| ff_hot_low | 0.941 % | pfet cgs_ac |
| ss_low_passives | 0.536 % | nfet cgs_ac |
| ff_high_passives | 0.941 % | pfet cgs_ac |

## 7 Sizing figures

A few figures at tt and VDS 0.9 V are listed in the table below. They come from the command
below, run on the tables of section 6 (commit f72fd95). The last column gives the top of the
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
| nfet | 0.15 | 10 | 0.842 | 28.33 | 35.96 | 19.6 | 24.4 at 0.00 |
| nfet | 0.15 | 15 | 0.741 | 8.14 | 16.23 | 22.0 | |
| nfet | 0.18 | 10 | 0.862 | 26.11 | 28.78 | 36.7 | 24.7 at 0.00 |
| nfet | 0.18 | 15 | 0.776 | 9.11 | 15.55 | 41.3 | |
| nfet | 0.5 | 10 | 0.799 | 8.89 | 4.44 | 108.0 | 27.0 at 0.00 |
| nfet | 0.5 | 15 | 0.710 | 2.98 | 2.36 | 130.4 | |
| pfet | 0.15 | 10 | 0.841 | 5.19 | 7.82 | 8.7 | 15.3 at 0.63 |
| pfet | 0.15 | 15 | 0.681 | 0.69 | 1.74 | 8.7 | |
| pfet | 0.18 | 10 | 0.961 | 5.27 | 7.05 | 20.3 | 15.6 at 0.75 |
| pfet | 0.18 | 15 | 0.812 | 0.82 | 1.84 | 21.3 | |
| pfet | 0.5 | 10 | 1.135 | 2.25 | 1.30 | 108.3 | 30.5 at 0.00 |
| pfet | 0.5 | 15 | 1.019 | 0.54 | 0.53 | 135.4 | |

The pfet figures give VSG. The fT column uses the table's gm, which lies above the terminal gm
(section 9).

## 8 Plots

The plots below show ID/W and fT against gm/ID at VDS 0.9 V for L 0.15, 0.5 and 1 um at tt,
ss_hot and ff_cold, on the falling branch of section 5. Where a pfet curve runs nearly vertical,
gm/ID stays almost constant over a decade of current. At tt and L 0.5 and 1 um this is a plateau
near 17 /V, and at ss_hot and L 0.15 um a dip of 0.68 percent near 11.9 /V that the branch passes
over (section 10). The axes stop at 10 pA/um and 100 kHz,
because weak inversion holds gm/ID nearly flat over many decades of current. Each file carries
the text "written by microsizer gmid --plot from build/gmid tables" in its PNG Description field.

![gm/ID of nfet_01v8](gmid_nfet.png)

![gm/ID of pfet_01v8](gmid_pfet.png)

The plots were drawn on commit f72fd95, with the tables of section 6, by

```
python3 -m microsizer.cli gmid specs/ppf8.toml --plot doc
```

## 9 Terminal transconductance

The kit's gm is taken at the internal source and drain nodes, behind the diffusion resistance,
so it lies above the transconductance seen at the terminals. The sizing must allow for the
difference, which is largest for a short device at high current.

The figures are listed in the table below, for an nfet at tt, 27 C and VDS 0.9 V. Terminal gm
is the real part of the drain current of an AC run at 1 MHz per volt of gate drive, and the
table columns are the stored rows of build/gmid/tt.csv at the same bias. They come from
`python3 benches/gmid_terminal.py` on commit f72fd95.

| L (um) | VGS (V) | ID (uA) | gm, table (mS) | gm, terminals (mS) | Difference | cgg, intrinsic (fF) | cgg, table (fF) | cgg, AC (fF) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.9 | 232.22 | 1.7885 | 1.7376 | 2.9 % | 3.912 | 6.375 | 6.309 |
| 0.5 | 0.8 | 44.69 | 0.4456 | 0.4425 | 0.7 % | 13.477 | 15.941 | 15.869 |

The intrinsic cgg is the kit's device parameter without the overlaps, the figure of section 4.

## 10 Hump of the pfet

gm/ID of the pfet does not fall steadily with VSG at every length and corner. At tt and VSD
0.9 V, gm/ID of the 0.15 um pfet falls to 14.19 /V at VSG 0.41 V, rises again to 15.34 /V at
0.63 V and only then falls for good. The falling branch of section 5 starts at the top of that
second rise, so a lookup by gm/ID above it fails although the device reaches higher gm/ID at
lower VSG. At ff_cold every length shows the hump, and the branch tops out between 19.62 and
22.33 /V.

The pfets whose dip exceeds 1 percent at VSD 0.9 V are listed in the table below, from
`python3 benches/gmid_hump.py` on commit 35a93ff.

| Corner | L (um) | Dip (1/V at VSG) | Branch top (1/V at VSG) | Highest gm/ID below (1/V) |
|---|---|---|---|---|
| tt | 0.15 | 14.19 at 0.41 V | 15.34 at 0.63 V | 25.13 |
| tt | 0.18 | 14.96 at 0.60 V | 15.56 at 0.75 V | 28.41 |
| ff_cold | 0.15 | 17.50 at 0.41 V | 19.62 at 0.70 V | 31.07 |
| ff_cold | 0.18 | 18.46 at 0.63 V | 19.85 at 0.85 V | 36.52 |
| ff_cold | 0.25 | 19.34 at 0.84 V | 19.82 at 0.95 V | 37.39 |
| ff_cold | 0.35 | 20.09 at 0.90 V | 20.79 at 1.01 V | 38.40 |
| ff_cold | 0.5 | 20.77 at 0.92 V | 21.65 at 1.03 V | 39.28 |
| ff_cold | 1 | 20.74 at 0.97 V | 21.40 at 1.06 V | 38.71 |
| ff_cold | 2 | 21.20 at 0.96 V | 22.33 at 1.08 V | 40.79 |

The same run prints the two smaller dips that the branch passes over, 0.68 percent at ss_hot and
L 0.15 um (11.798 /V against 11.879 /V) and 0.43 percent at tt and L 2 um (17.532 /V against
17.607 /V).

A worst or best by gm/ID of the pfet over the three locked corners is therefore bounded by the
lowest branch top, 15.34 /V (tt) at L 0.15 um and 15.56 /V (tt) at L 0.18 um. For every other
length the bound lies between 19.82 and 22.33 /V (ff_cold).

## 11 Finger width

The tables hold one finger of 5 um, and ID/W scales to other widths only for fingers of about
that width, because the kit's models are binned in width and carry narrow-width terms. The
buffers must therefore be drawn in fingers of the table's width, or the tables built again at
their own (gmid.Sweep takes the width).

The figures at tt, 27 C and VDS 0.9 V are listed in the table below, from
`python3 benches/gmid_width.py` on commit 35a93ff. The ratio is ID/W against the 5 um finger.

| Device | L (um) | VGS (V) | ID/W at W 1 um | at 2 um | at 10 um |
|---|---|---|---|---|---|
| nfet | 0.18 | 0.9 | 0.780 | 0.893 | 0.987 |
| nfet | 0.5 | 0.9 | 0.840 | 0.905 | 1.047 |
| pfet | 0.18 | 1.1 | 1.226 | 1.103 | 0.983 |
| pfet | 0.5 | 1.1 | 1.687 | 1.250 | 0.908 |

Cgg/W changes by less than 6 percent over the same widths.

## 12 Build cost

The build runs one ngspice process per process and temperature, and every process sweeps both
devices at every length. The alternative, one process per length and VDS, was measured against
it by `python3 benches/gmid_cost.py specs/ppf8.toml` on commit 06b885f, on a machine of 8 cores
with ngspice-45 and OMP_NUM_THREADS=1. The script times every corner and crossing with one
worker per core (a), tt alone with one worker (b), and tt as 126 processes (7 lengths by 18 VDS,
same VGS grid) with one worker and with one worker per core (c).

The wall times are listed in the table below, with the ratio to tt alone.

| Run | Processes | Workers | Wall time (s) | Ratio |
|---|---|---|---|---|
| a, every corner and crossing | 5 | 5 | 5.48 | 3.91 |
| b, tt alone | 1 | 1 | 1.40 | 1.00 |
| c, tt per point, serial | 126 | 1 | 22.32 | 15.93 |
| c, tt per point, one worker per core | 126 | 8 | 4.55 | 3.25 |

One model load per corner is thus 16 times faster than the per-point build run serially, and
still 3.3 times faster than the per-point build spread over every core. Both per-point tables
hold the same 45,612 rows as the tt table of run b, and the largest relative difference over all
rows was 1.85e-9 (gds, nfet L 0.15 um, VDS 0.4 V, VGS 1.74 V), against the script's limit of
1e-6.

The tool's model header includes the kit's continuous model files directly. In the same run, a
model load with one operating point took 0.19 s with that header and 2.90 s with the `.lib tt`
section of the combined library, and both gave 232.22 uA for an nfet of L 0.15 um at VGS = VDS =
0.9 V. With the combined library, each of the 126 per-point processes would pay the longer load.
