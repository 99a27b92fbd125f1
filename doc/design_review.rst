.. ---------------------------------------------------------------------------
.. design_review.rst  Findings on the ppf8 plan and their cover
.. ---------------------------------------------------------------------------

==================
ppf8 Design Review
==================

1 Design
========

ppf8 is a pair of matched class-AB buffers driving a passive polyphase filter
whose eight outputs sit on a 45 degree grid at the IF tones of 140 MHz and 240
MHz (microsizer architecture, section 1). The plan was examined before any
design work for faults in normal operation, at limits, errors and mode
changes, and against its budgets. Cases were worked with the kit's models, the
plan's nodal model and small ngspice harnesses (Design review of the ppf8
plan).

Every finding has its fix in the current plan. A finding stays open until the
test or run named for it is in the repository and passes.

2 Findings
==========

The findings are listed in the table below. Findings raised more than once are
merged into one row, and section numbers in the fix column refer to microsizer
architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 24 22 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With each capacitor taken to input k-1, an ngspice AC run of the ideal
       network puts out1 45 deg ahead of out0 at 140 MHz, while the port
       table and the phase bench expect out(k) to lag out(k-1). The bench
       then reads 134.6 deg at every corner. The nodal model hid this because
       it picked whichever sense gave the smaller error.
     - blocker
     - Each capacitor goes to input k+1 (input j+2 in stage B2), the sense is
       written into the port table, and the model never picks a sense
       (sections 4.2 and 8).
     - Nodal-model test against one ngspice AC run of the ideal network, with
       out1 minus out0 at -45 deg within 0.5 deg, and a swapped-sense case
       that must read more than 90 deg.
     - closed
   * - R2
     - A pfet at half width is not caught. With AC-coupled gates biased from
       one shared replica, the faulty output falls from 0.81 V to 0.39 V at
       ss_hot, but the bandwidth moves by only -11 to +0.4 percent, and a
       bench from bufp to bufn averages in the healthy buffer. Only a design
       within 10 percent of 500 MHz would fail.
     - blocker
     - The nfet gate of each buffer has its own DC servo, so the current
       follows the pfet, which carries the larger share of gm. Buffers are
       sized from the bandwidth row at ss_hot, and bw_mhz is the lower of the
       two buffers driven single-ended (sections 5 and 8).
     - ac bench at tt and ss_hot on the clean design and on a patched copy
       with the pfet at half width, run before the ``[[fault]]`` entry lands,
       then the ``[[fault]]`` entry itself.
     - open
   * - R3
     - The Monte Carlo budget left out buffer imbalance and the head mismatch
       of res_high_po. Imbalance reaches the outputs as common mode at twice
       the wanted gain, and 1 percent of gain imbalance costs 0.6 to 1.2 deg.
       Units of four squares at 0.35 um have 3.8 percent sigma. With
       2 percent buffer imbalance the nodal Monte Carlo gives 3.2 to 6.9 deg
       worst of 40, above the 4 deg row. The head model was also wrong,
       because the kit has one head element of 345.8 Ohm um / (w + 0.156 um)
       for the whole resistor rather than one at each end.
     - major
     - Resistor units at least 1.41 um wide with six squares or more, Rf and
       Rin of both buffers interleaved in one common-centroid array of eight
       units or more, buffer imbalance in the tool's Monte Carlo, and
       resistor values taken from a kit operating point (sections 4.2, 4.4
       and 5).
     - Test of the tool's resistor values against ngspice within 1 percent
       at three widths. Nodal-model test with imbalance on V+ and then on V-.
       ``signoff sim`` of the phase bench with 40 samples on the schematic
       before layout.
     - partly
   * - R4
     - Unequal wiring breaks the phase rows after extraction. 5 fF more on
       one B2 output gives 1.2 to 1.3 deg, and 10 fF gives 2 deg and
       0.64 dB. About 100 um of extra wire adds 10 fF. Mirror symmetry pairs
       output k only with output k+4, and the ring connections wrap.
     - major
     - Section B drawn with eightfold symmetry or matched-length loops,
       output wires of equal length, a budget of 2 fF spread within each
       class of nodes, and a project check on the extracted netlist
       (section 4.6).
     - Capacitance-spread check on the netlist from ``signoff extract``, with
       a case of 5 fF added to out0 that must fail. Phase bench at the
       corners after extraction.
     - closed
   * - R5
     - The current and bandwidth budgets were set the wrong way round. A
       (VDD - VGS)/R reference rises 1.19 to 1.47 times from tt to ff_cold
       at 1.8 V, which turns 6.5 mA at tt into 7.7 to 9.6 mA against the
       8 mA row, while the bandwidth keeps about 90 percent margin.
     - blocker
     - Constant-gm reference on res_high_po (about 1.22 times), a 5 mA
       budget at tt, sizing from bandwidth at ss_hot together with current
       at ff_cold, and current predicted at every corner (sections 5
       and 15).
     - dc bench at ff_cold at 1.8 V and at the crossing of ff and 125 C with
       low passives. ac bench at ss_hot. Prediction compared with extraction.
     - partly
   * - R6
     - The locked open-item list, copied unchanged, fails CI. signoff fails
       a run on a pending row that covers nothing, which is the case for
       ppf8:drc before any layout exists and for ppf8:goals with no goals
       defined.
     - minor
     - The project's list keeps only rows with something failing under
       them, and ppf8:goals is taken out of the locked list (section 10).
     - The ``signoff run`` in CI.
     - closed
   * - R7
     - The area budget left out the coupling capacitors and rule capm.11
       (1.34 um to unrelated metal 3). The devices alone take about
       25,000 um2 and the bounding box about 35,000 um2, above the earlier
       budget of 20,000 um2.
     - minor
     - Area budget of 40,000 um2 with the coupling capacitance included
       (section 15).
     - Area row after the first layout of the whole block.
     - open
   * - R8
     - The plan's nodal scripts scaled R and C by the same factor, which made
       the RC span 0.56 to 1.61. The kit spans 0.71 to 1.40, and over the
       three locked corners the topology gives 0.63 deg and 0.19 dB. The
       earlier claim was pessimistic, not wrong in sign.
     - minor
     - The plan carries the real span and corner figures, and the tool uses
       separate R and C factors at each corner (sections 4.1 and 4.2).
     - Prediction compared with the ngspice run of the ideal network at the
       three corners.
     - closed
   * - R9
     - The filter load on each buffer was given as two resistors and 3.6 pF.
       Under differential drive it is 3.3 to 4.9 mS with 0.5 to 0.8 pF
       between 240 and 500 MHz, and 0.57 mS with 5.6 to 7 pF at 20 MHz.
     - minor
     - The buffer model uses the computed admittance of the filter at each
       frequency (section 5).
     - Predicted bandwidth compared with the ac bench on the extracted
       netlist.
     - partly

The review found the following figures of the plan sound:

- the worked capacitor values of the reference filter (1.5915, 1.1035,
  0.7651 and 0.5305 pF), which the unit tests of the pole placement also hold
- the inner-capacitor fault, at 2 to 19 deg
- the ratio of 7 to 5 units in stage B1, at 0.12 deg
- the buffer output impedance, where 1 to 100 Ohm changes nothing
- the noise of the chosen impedances, about 9 nV/rtHz against the 20 nV/rtHz
  stretch row
- about 15 minutes of corner and Monte Carlo runs in CI on one thread

3 Proposals Not Taken
=====================

Referencing the -3 dB point to an ideal gain of 0 dB, rather than to the
buffer's own gain at 20 MHz, would change the meaning of the bandwidth row.
The ac bench prints the gain at 20 MHz (gain_db) beside bw_mhz instead.

A common-mode loop across the two buffers was not added. The designers can
still adopt it if the matching measures of R3 fall short in the Monte Carlo.

4 Cover So Far
==============

The tests and runs below cover the findings that are closed or partly
closed. The others wait for the top cell and the layout of the whole block.
Each run names its commit in the table. A run without one was made on commit
1d52d16, and every run used signoff 1.6c. The tests are those of
``make test`` on the commit that this document belongs to.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - No.
     - Test or run
     - Result
   * - R1
     - ``test_model.py``: the nodal model against one ngspice AC run of the
       ideal network, and a network with every capacitor sense swapped.
       ``test_extracted.py``: a sizing with every sense swapped against the
       phase bench on an extracted netlist. ``test_study.py``: the residual of
       plain doubling, an added order-3 set, and a set of swapped sense.
       ``python3 benches/prediction_errors.py`` on commit e87e574
     - out1 minus out0 within 0.5 deg of -45 deg, the swapped network reads
       more than 90 deg, the swapped sizing falls outside the 0.02 deg
       tolerance of the prediction (162 to 164 deg against 0.30 to 0.44 deg
       on the extracted filter), doubling leaves order -3 at tan 22.5 deg,
       an order-3 set reads at +3 and not at -3, and a set of swapped sense
       is refused because it holds none of the wanted sequence
   * - R3
     - ``test_kit.py``: unit resistor against a separate operating point at
       1.41, 2.85 and 5.73 um. ``test_model.py``: 1 percent gain imbalance on
       vp and then on vn against the superposition of the common-mode
       response. ``signoff sim signoff/ppf8.toml phase --schematic --corner
       tt --samples 40`` on the filter with ideal drive. On commit e87e574,
       ``microsizer montecarlo specs/ppf8.toml --netlist
       build/extracted/ppf8_filter.spice`` with the kit's unit sigmas beside
       ``signoff sim signoff/ppf8.toml phase --corner tt --samples 40`` on the
       extracted filter
     - within 1 percent, within 5 percent of the hand figure with opposite
       signs, worst of 40 samples 1.03 deg (240 MHz, sample 16) against the
       4 deg row. After extraction the bench reads 0.788 deg worst of 40,
       inside the 0.675 to 0.885 deg that the nodal model gives over 50 sets
       (ppf8_filter topology study, section 8). Buffer imbalance waits for
       the buffers.
   * - R4
     - ``make capacitance`` in CI on commit e87e574: the spread of the
       extracted capacitance within each class of nets (a1, a2, b1, b2 and
       the ports) on the netlist of ``signoff extract``, with unit tests of
       1.9 fF, 2.1 fF and 5 fF added to out0. ``signoff run
       signoff/ppf8.toml``: phase bench on the extracted filter at the three
       corners. ``make symmetry``: every
       arm of a stage holds the same devices in the LVS reference and in the
       extracted netlist
     - spreads of 0.11 to 1.45 fF against the 2 fF budget, 1.9 fF passes
       and 2.1 fF and 5 fF fail, 0.76 deg and 0.29 dB at worst against the
       2 deg and 0.5 dB rows, symmetry passes on both netlists
   * - R6
     - the ``signoff run`` of CI with the project's own pending list
     - passes with no stale row
   * - R8
     - ``test_filter.py``: prediction with each corner's R, C and resistor
       body factors against the kit netlist at tt, ss_hot and ff_cold.
       ``make prediction`` in CI on commit e87e574: the same prediction with
       the extracted wiring against the phase bench of ``signoff run`` on
       the extracted filter at the three corners and both tones
     - within 0.02 deg and 0.01 dB on the schematic, and within 1e-6 after
       extraction against a tolerance of 0.02 deg and 0.01 dB
   * - R5, B2
     - ``make crossings`` on commit 0f1a5cd: dc bench on the schematic of
       the buffers at 1.8 V at the three corners and the five crossings,
       the one at ss, 125 C and low passives included. ``make bufferbench``
       in CI: the same bench at the three corners against the tool's
       prediction
     - 3.85 mA at tt against the 4.3 mA budget, at most 5.81 mA (ss, 125 C,
       low passives) against 6.5 mA, and the prediction within 3 percent at
       every corner and crossing. The tool predicts 50.0 uA in the reference
       at tt and 79.1 uA at that crossing, 1.58 times as much. With the nfet
       reference of commit dd95236, ``make crossings`` reads 3.32 mA at tt
       and at most 4.90 mA at that crossing, predicted within 0.6 percent,
       with 39.7 and 58.9 uA in the reference. The extracted buffers wait for
       their layout
   * - R9, B1
     - ``test_buffer_model.py``: the model's bandwidth against a hand result
       of one pole from gm and a capacitive load, and with 0.15 pF on the
       summing node against the closed form of the two poles.
       ``make crossings`` on commit 0f1a5cd: the ac bench on the schematic of
       the buffers with the filter's schematic as load
     - both within 0.5 percent, and a doubled gm lands on its own hand
       result. At ss_hot 856 MHz and 0.65 dB above the -3 dB line at
       500 MHz, predicted within 6 percent at every corner and crossing.
       With 150 fF allowed on each summing node the prediction is 644 MHz
       and 0.51 dB. The extracted buffers wait for their layout
   * - S1
     - ``signoff sim signoff/ppf8.toml ac --schematic`` on commit 0f1a5cd,
       with inp and inn in antiphase, bufp read against inp and bufn against
       inn, and bw_mhz the lower of the two
     - the two buffers read alike on the schematic (856 MHz each at ss_hot)
   * - B3
     - ``make crossings`` on commit 0f1a5cd: dc, ac and startup benches on
       the schematic at ss, -40 C and 1.62 V
     - 3.25 mA at 1.8 V, 965 MHz, and the bias and both servos settle
       17.1 us after the supply ramp starts, with outputs within 4.1 mV of
       mid-supply and 0.029 percent overshoot after a 50 mV step. On commit
       dd95236 the same runs read 2.86 mA, 992 MHz and settling 2.74 us
       after the start of a 100 ns ramp, within 10 mV of the operating point,
       with outputs 11.0 mV from mid-supply
   * - B4
     - ``microsizer buffer specs/ppf8.toml`` on commit dd95236
     - 2.47 pF per gate at tt (35 um plates, 2.19 to 2.77 pF over the three
       corners) and an estimated 19,602 um2 for both buffers and the bias
   * - B5
     - The buffer step on commit dd95236, which prints the headroom of every
       transistor at 1.62 V and fails under 50 mV or where the pair current
       moves more than 10 percent from 1.8 V, with ``test_buffer_step.py``
       just past each bound. ``signoff sim build/ppf8/crossings.toml supply
       --schematic`` at every corner and crossing on commit dd95236, and the
       same bench at tt and ss_low_passives against the prediction in ``make
       crossings``. ``signoff sim`` of the ac bench at ss_hot at 1.56, 1.59
       and 1.62 V on a copy of the netlist with 150 fF on each summing node
     - least margin 93 mV (servo tail of the bias at ss_low_passives), the
       reference's wide nfet 110 mV there, the pair current 2.7 to 4.6
       percent lower at 1.62 V than at 1.8 V, idd at ss_low_passives 3.32,
       3.48 and 3.61 mA at 1.62, 1.8 and 1.98 V, and BUFFER SUPPLY PASS.
       The prediction lies within 1.5 percent of the bench on current at
       every corner and crossing, and within 1 mV on the least margin at tt
       and ss_low_passives and 14 mV elsewhere. The margin at 500 MHz holds
       0.525, 0.517 and 0.508 dB. The supply straps wait for the layout
   * - B6
     - The buffer step on commit dd95236, which predicts the sigma of the
       block current from the kit's mismatch parameters and holds the
       nominal plus 3 sigma to the budgets. ``make buffermc`` in CI on
       commit dd95236: the dc bench with 40 samples at tt and
       ss_hot_low_passives against the prediction within 30 percent and the
       budgets. ``test_matching.py``: the replica pfet's part against a hand
       result, and ``test_mismatch.py``: the kit's threshold sigma against a
       200-instance mismatch run of the kit
     - sigma 0.095 mA (2.9 percent) against 0.098 mA predicted and worst
       3.470 mA against 4.3 mA at tt, sigma 0.104 mA against 0.110 mA and
       worst 5.041 mA against 6.5 mA at ss_hot_low_passives, and within 8
       percent of the prediction at all eight corners and crossings
   * - B7
     - The startup bench in CI on commit dd95236: an operating point at full
       supply, then ramps of 100 ns, 10 us and 1 ms from a dead supply, each
       judged before and after a 50 mV common-mode step. The fault
       startup_removed of the sign-off configuration, which removes Rst,
       Mst1 and Mst2, and ``test_buffer_benches.py`` with waveforms just past
       each band
     - every corner and crossing settles within 10 mV of the operating point
       with the reference above 90 percent of it, and the fault is caught at
       tt and ff_cold, where the reference current stays under 0.003 percent
       of the operating point's

5 Second Review
===============

A second review of the plan worked two cases from the text alone. Both held
and are recorded below with the fix that the project takes.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - No.
     - Case
     - Fix
     - Status
   * - S1
     - The ac bench drives inp with inn at AC ground. V- then hardly moves,
       so the buffer on V+ sees about half the load that it sees in use.
       ``python3 benches/filter_admittance.py`` on the schematic of the sized
       filter at ss_hot (commit 1d52d16) gives 0.17 mS and 2.5 pF at 20 MHz
       and 1.76 mS and 0.33 pF at 500 MHz at vp for the one-sided drive,
       against 0.33 mS and 4.6 pF and 3.25 mS and 0.52 pF in antiphase.
     - The ac bench drives inp and inn together in antiphase, measures bufp
       against inp and bufn against inn, and reports the lower bandwidth.
     - built, see section 4
   * - S2
     - Only the shortest bench runs at the crossings of the operating range,
       and for ppf8 that is the dc bench, which judges current alone. A
       starved buffer at ss, -40 C and 1.62 V passes it more easily.
     - The phase, ac and dc benches run at every crossing and are judged
       against phase_error, amplitude_spread, buffer_bandwidth and
       quiescent_current. ``make crossings`` writes the crossings as corners
       of a configuration under build/ and runs the phase bench there. On
       the schematic of the filter with ideal drive (commit 1d52d16) the
       worst crossing is ss with low passives at -40 C and 140 MHz, at
       0.96 deg and 0.30 dB against the 2 deg and 0.5 dB rows.
     - ac, dc and startup run on the schematic of the buffers, the phase
       bench on the filter with ideal drive until the top cell exists,
       listed under microsizer:crossings

6 Review of the Buffer Plan
===========================

Once the filter had landed, the buffer part of the plan was examined again
against the filter's measured load (Design review of the ppf8 plan, review of
the buffer plan). Its cases used the real filter schematic as load, kit
devices for the pair, Rf and Rin, and ideal coupling, gate resistors, servo
and replica. The findings are listed in the table below, and their cover is in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 24 22 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - The loop gain of the buffer is only about 2, and the filter's input
       conductance rises from 0.37 to 3.4 mS across the band, so the gain
       falls about 0.5 dB per octave at ss_hot and the -3 dB point moves a
       long way for a small loss. A buffer at 601 MHz (1.42 mA) falls to
       518 MHz with 0.15 pF on each summing node and to 493 MHz with 0.2 pF.
       Two 5 pF bottom plates on the summing node add about 80 fF. A
       prediction that only catches a factor of 2 cannot place a current
       window of 6 percent.
     - major
     - The coupling bottom plates face the gates, the summing node carries
       its capacitance in the model, the margin is the gain at 500 MHz at
       ss_hot, 0.5 dB above the -3 dB line after extraction, and the
       predicted bandwidth must lie within 10 percent of the bench
       (sections 5 and 15).
     - ac bench at ss_hot on the schematic and after extraction beside the
       prediction, and a test of the prediction with 0.15 pF on the summing
       node.
     - partly
   * - B2
     - The constant-gm current goes as 1/(mu R^2). It is 78.7 uA at tt and
       78.8 uA at ff_cold, but 116 to 120 uA at 125 C with low resistors,
       1.48 to 1.52 times tt. A design at 5 mA at tt then draws about
       7.6 mA there, and no locked corner looks at it.
     - major
     - 4.3 mA at tt, and a crossing at 125 C with low passives judged for
       current at 1.8 V (sections 3 and 15).
     - dc bench at that crossing at 1.8 V.
     - closed
   * - B3
     - At ss, -40 C and 1.62 V the pair needs a VSG of 1.02 V and a VGS of
       0.81 V for about 1 mA. A replica of a pfet diode on an nfet diode
       then needs 1.83 V, and an error amplifier with pfet inputs cannot
       sense at 0.81 V.
     - major
     - The replica is a pair without diodes held at mid-supply by its own
       servo, and every error amplifier has nfet inputs over a low-voltage
       tail (section 5).
     - dc and start-up benches at ss, -40 C and 1.62 V.
     - closed
   * - B4
     - Coupling of 8 to 20 pF per gate is far more than needed. 10, 5 and
       2.5 pF give 686, 683 and 676 MHz at ss_hot, while 20 pF takes about
       10,800 um2 with the capm.11 clearance and adds capacitance on the
       summing node.
     - minor
     - 2 to 3 pF per gate (section 15).
     - Area of the buffers, printed by the tool.
     - closed

The same review found sound: the half-width pfet fault with a servo on each
buffer (926 to 224 MHz and 648 to 177 MHz at ss_hot), about 680 MHz at ss,
-40 C and 1.62 V with the constant-gm current, a worst of 40 samples of
0.94 deg at tt for the buffers and the schematic filter, no peaking, and a
flat gain from 1 to 20 MHz.

7 Review of the Buffers and Bias as Built
=========================================

Once the buffers and bias had landed on the schematic, the cells, the sizing code and the
benches were read and ngspice cases were run on the xschem netlist with the schematic filter on
commit 2dfd884 (Design review of the ppf8 plan, review of the buffers and bias as built). A
random draw of eight faults of the netlist went through the ac, dc and startup benches and the
comparison with the predictions, and seven were caught. The findings are listed in the table
below, and their cover is in section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 24 22 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B5
     - The pfet constant-gm reference runs out of headroom at 1.62 V.
       Mref1, one 5 um finger at L 0.5 um carrying 44 to 50 uA, needs a VSG
       of 1.34 to 1.42 V and leaves Mref4 about 0.2 V. At ss_low_passives
       idd is 4.22 mA at 1.8 V, 3.28 mA at 1.62 V and 2.80 mA at 1.56 V, and
       Mref3 and Mref4 differ by 11 percent. At ss_hot with 150 fF on each
       summing node the margin at 500 MHz falls from 0.516 dB at 1.62 V to
       0.444 dB at 1.56 V, and the extraction holds no resistance to show a
       supply drop.
     - minor
     - The reference becomes a loop of nfets at L 1 um under a pfet mirror
       at L 2 um, the servos get wide inputs over weak-inversion tails, and
       every transistor keeps 50 mV above its VDSAT (2 ID/gm) at 1.62 V with
       the pair current within 10 percent of its value at 1.8 V, printed and
       checked by the buffer step (sections 5 and 15). The supply straps are
       drawn for under 5 mV of drop.
     - Headroom checked by the buffer step, and a supply-sweep bench from 1.5
       to 1.98 V at tt and ss_low_passives against the prediction.
     - partly
   * - B6
     - The current was budgeted at the nominal only. 40 mismatch samples at
       tt give a mean of 3.86 mA, a sigma of 0.29 mA (7.6 percent) and a
       worst of 4.43 mA against 4.3 mA. At ss_hot_low_passives the worst is
       6.31 mA and the mean plus three sigma 6.55 mA against 6.5 mA. The
       single-finger pairs that set the current are the likely source.
     - minor
     - The pairs that set the current are sized for the budgets at the worst
       of 40 samples. The tool predicts the current's sigma from the kit's
       mismatch parameters, and the sizing holds the nominal plus three
       sigma to the budgets (sections 5 and 15).
     - dc bench with 40 samples at tt and ss_hot_low_passives against the
       predicted sigma and the budgets, in CI.
     - closed
   * - B7
     - A missing start-up circuit passes every gate. With the start-up branch
       deleted, ac and dc read as before, because their operating point is
       solved at full supply. In the startup bench the reference never starts
       at tt and ff_cold (vbp 1.19 V against 0.89 V), the outputs sit 62 to
       83 mV off mid-supply, and the bench passes because it judges settling
       against the run's own final values.
     - major
     - The startup bench judges each corner against the dc operating point of
       the same corner, with 100 ns, 10 us and 1 ms ramps, and the removed
       start-up becomes a fault (sections 8 and 10).
     - The startup bench in CI and the fault startup_removed of the sign-off
       configuration.
     - closed

B5 stays partly open until the layout draws the supply straps, because no bench sees their drop
while the extraction holds capacitance alone. The same review found sound: operating points
within 0.3 to 4.3 mV of mid-supply at every corner and crossing, the replica loop (phase margin
90 deg or more, 2.7 to 6.8 MHz) and the buffer servos (98 deg or more, 0.23 to 0.60 MHz), the
half-width pfet caught by the ac bench (287 MHz at ss_hot), and no ideal element in the buffer
netlist. Two faults of the draw were caught only by the comparison with the predictions: one
buffer's Rf at 6 of 8 units (2.4 dB of imbalance between the buffers, the ac row still at
603 MHz) and one nfet coupling capacitor at a tenth of its area (690 MHz). Both wait for the
phase bench of the top cell and are listed in signoff/pending. The operating points and loops
found sound were those of the pfet reference. With the nfet reference the outputs sit 4.6 to
12.7 mV from mid-supply. A current step of 10 uA into the replica's drain, in a probe on commit
dd95236 that is not committed, dipped it by 13 to 33 mV at ss_hot, ff_cold and ss_cold_low and
recovered without overshoot with the 25 um compensation MiM, where 20 um left 0.4 mV of
overshoot at ss_cold_low. The loops' gain and phase were not measured.
