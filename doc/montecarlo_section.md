## 1 Mismatch Monte Carlo at tt

### 1.1 Model

`microsizer montecarlo` draws a relative error for every resistor unit and every MiM unit of the
sizing, under the instance names that the netlist writer gives them (180 resistor units and 56
capacitor units, dummies excluded). Each error is Gaussian with the sigma of its kind, drawn
from numpy's default generator with a fixed seed, and the nodal model is solved at tt at both
tones for each sample. Sample k holds the same errors at 140 MHz and at 240 MHz, as a signoff
sample does, whose seed is the same at both tones. The wiring is either the sizing's own wiring
across each MiM unit or, with `--netlist`, every extracted capacitance among the filter nets, as
in `microsizer extracted`. Buffer imbalance is not part of this Monte Carlo.

The unit sigmas are listed in the table below. The resistor sigma is the one that the sizing
carries, and the MiM sigma is measured once per run from the kit's mismatch model with 1000
instances in one ngspice deck (seed 7). The kit's MiM law is 4.7e-3 over the square root of the
plate area, each side grown by 0.15 um.

| Unit | Sigma used | Source | Kit mismatch model, 1000 instances | Kit formula |
|---|---|---|---|---|
| res_high_po, 1.41 um by 9.65 um | 0.671 % | resistor_unit.sigma of the sizing | 0.694 % | 0.671 % (body and head terms) |
| cap_mim_m3_1, 7.2 um square | 0.0656 % | `kit.capacitor_sigma` | 0.0656 % | 0.0639 % |

Both kit measurements lie within 3.5 percent of their formulas, against a sampling error of
about 2.2 percent for 1000 instances. A unit test holds `kit.capacitor_sigma` to the formula at
7.2 um and 2.0 um within 15 percent, which fails a factor of 2 or a square root of 2.

### 1.2 Runs

Every figure of this section comes from the runs below, made on the branch montecarlo at
commit 4f6b3fb with signoff 1.6c and one ngspice thread per run.

| Run | Command | Wall time |
|---|---|---|
| A | `make views` | 15 s |
| B | `signoff extract signoff/ppf8.toml ppf8_filter` | 2 s |
| C | `signoff sim signoff/ppf8.toml phase --corner tt --samples 40 -j 2` | 35 s |
| D | `signoff sim signoff/ppf8.toml phase --corner tt --samples 40 -j 2 --seed N --out build/signoff/mc_seedN`, N = 2 to 11 | 30 to 34 s each |
| E | `microsizer montecarlo specs/ppf8.toml --samples 40 --seed 1` | 14 s |
| F | `microsizer montecarlo specs/ppf8.toml --samples 40 --seed 1 --netlist build/extracted/ppf8_filter.spice` | 17 s |
| G | `python3 -c "from microsizer import kit; print(kit.unit_sigma(1.41, 9.65, samples=1000, folder='build/kit/sigma_1000'), kit.capacitor_sigma(7.2, 7.2, folder='build/kit/mim_sigma'))"` | 4 s |

Run C and every run D use the netlist of run B, byte for byte. Their mean and sigma are taken
from the per-sample values in spec/values.csv of each run, and the mean amplitude spread from
the post.log of each sample. Every sigma in this section is the sample standard deviation.

### 1.3 Nodal Monte Carlo

The table below lists the phase error of the 40 samples of seed 1 at each tone, from runs E
and F.

| Wiring | Tone (MHz) | Mean (deg) | Sigma (deg) | Worst (deg) | Sample | Mean spread (dB) | Worst spread (dB) |
|---|---|---|---|---|---|---|---|
| sizing's own | 140 | 0.395 | 0.098 | 0.633 | 20 | 0.119 | 0.176 |
| sizing's own | 240 | 0.420 | 0.117 | 0.781 | 5 | 0.162 | 0.221 |
| extracted | 140 | 0.536 | 0.112 | 0.857 | 20 | 0.077 | 0.124 |
| extracted | 240 | 0.523 | 0.099 | 0.847 | 5 | 0.083 | 0.134 |

The worst of 40 is 0.781 deg at 240 MHz (sample 5) with the sizing's own wiring and 0.857 deg
at 140 MHz (sample 20) with the extracted wiring.

### 1.4 Signoff samples on the extracted filter

The table below lists the phase bench on the extracted netlist at tt, without mismatch and over
40 mismatch samples, from run C.

| Tone (MHz) | Nominal (deg) | Mean (deg) | Sigma (deg) | Worst (deg) | Sample | Mean spread (dB) | Worst spread (dB) |
|---|---|---|---|---|---|---|---|
| 140 | 0.440 | 0.520 | 0.113 | 0.748 | 8 | 0.114 | 0.205 |
| 240 | 0.297 | 0.411 | 0.111 | 0.788 | 16 | 0.122 | 0.171 |

The worst of 40 is 0.788 deg at 240 MHz (sample 16). Over the ten further draws of run D the
mean lies between 0.473 and 0.540 deg at 140 MHz and between 0.380 and 0.436 deg at 240 MHz.

### 1.5 Spread of the worst of 40

One worst of 40 is a noisy figure, so the step also draws 50 further sets of 40 samples (seeds
2 to 51) and reports the median and the range of their worst. Runs C and D give the same
statistic for signoff over 11 sets. The table below lists both.

| Source | Sets | Both tones, median (deg) | Both tones, range (deg) | 140 MHz, median and range (deg) | 240 MHz, median and range (deg) |
|---|---|---|---|---|---|
| nodal model, sizing's own wiring (run E) | 50 | 0.727 | 0.607 to 0.919 | 0.640, 0.519 to 0.739 | 0.727, 0.607 to 0.919 |
| nodal model, extracted wiring (run F) | 50 | 0.803 | 0.697 to 0.974 | 0.774, 0.666 to 0.889 | 0.771, 0.666 to 0.974 |
| signoff sim, extracted netlist (runs C and D) | 11 | 0.803 | 0.701 to 0.890 | 0.803, 0.701 to 0.890 | 0.697, 0.617 to 0.788 |

### 1.6 Comparison

Signoff's worst of 40 (0.788 deg, run C) lies within the spread of the nodal worst of 40 with
the extracted wiring (0.697 to 0.974 deg) and 0.015 deg below its median. The 11 signoff sets
have the same median of 0.803 deg and a range that falls within the model's. The sigma of the
phase error agrees within 0.012 deg at both tones, which is about the sampling error of a sigma
from 40 samples (11 percent).

At 240 MHz the model with wiring is pessimistic. Its mean lies 0.11 deg above signoff's, and
its median worst of 40 lies 0.07 deg above. This follows the nominal offset of the model at that
tone (0.375 deg against 0.297 deg extracted, ppf8_filter datasheet, section 5), which comes from
the wiring on the inner nodes of the resistor strings that the model leaves out. At 140 MHz the
mean agrees within 0.02 deg.

Without the extracted wiring the model is optimistic at 140 MHz. Signoff's worst of 0.748 deg
at that tone lies above the whole nodal range of 0.519 to 0.739 deg, because the wiring moves
the nominal error at 140 MHz from 0.23 to 0.45 deg. The Monte Carlo of the filter must therefore
be run with `--netlist` once a layout exists.

The filter alone takes about 0.8 deg of the 2.5 deg budget for the worst of 40 samples of
filter and buffers (microsizer architecture, section 15). The row phase_error_mc is judged only
once the buffers exist, and this section does not judge it.

### 1.7 Not covered

The nodal Monte Carlo was run at tt only, as signoff draws its samples there. Buffer gain and
phase imbalance (Design review of the ppf8 plan, R3) are not drawn, because the buffers are not
built. The 40 samples on the schematic were not repeated for this section, and the step has no
option for a model without any wiring. The resistor sigma is the sizing's formula value, which
lies 3.4 percent below the kit's measured 0.694 %.
