Design review
=============

The faults below were found in the architecture by reading and hand
calculation against the specification, before any circuit was drawn, and a
second set of cases was raised later against the same plan. The first circuit
was then measured, the plan revised, and the revision read again. The second
cut and its release views were reviewed last. Each fault is stated in the
terms of this design with the row, bench or test of this tree that covers it.
A fault that nothing covers yet is marked open and names its entry in
signoff/pending. Rows are named as in signoff/budlna.limits.toml,
signoff/core.limits.toml and signoff/budlna.toml. Figures quoted here come
from the runs named in the README, on the schematic unless the extracted core
is named. Those of the last two reviews come from the runs and hand
calculations that each entry names.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Resistive drain loads against the node capacitance put the input-stage
       and gain-stage poles inside the band, so S21 fell below 13 dB at 8 GHz.
     - serious
     - Every signal node is a tuned load: rppd in parallel with an off-core
       inductor that carries the DC (L1, L3 and, beyond the plan, L5 at the
       gain-stage outputs). The gain-stage coupling capacitors are 1.5 pF,
       and the CS gates have their own 8.4 pF.
     - s21 row (sparam); function_typical and function rows (top)
   * - R2
     - Lin of 2 nH resonated the 1 pF input node far below the band, so S11
       missed -8 dB at 8 GHz.
     - serious
     - Lin is 0.39 nH, chosen on the extracted input node (1.8 pF a
       side). M3/M4 have their own coupling capacitors, so Cx drives only
       M1/M2.
     - s11 row (sparam); operating_zin row (input_stage); input_match row
       of the core
   * - R3
     - The NF budget left out the Lin loss, the R1 term and the later stages.
     - serious
     - Lin loss is in the inductor model. M1 is 160 um and M3 416 um
       (W3/W1 = 2.6), and the gain-stage devices are 50 um on the CG side and
       60 um on the CS side. NF is still missed (see D4).
     - nf and nf_mismatch rows (noise); open as budlna:spec:nf in
       signoff/pending
   * - R4
     - I R drops at slow_hot starve M3/M4 and the buffer current source.
     - serious
     - The inductors carry the drain DC, and the buffer gates are AC-coupled
       and biased from vbbuf.
     - every row at slow_hot
   * - R5
     - Class-A currents fall at slow_cold, so P1dB misses -22 dBm.
     - serious
     - The buffer current source is fed mostly from the VGS/R leg of the bias,
       which held its current within 9% over the corners in the bias block's
       own runs with stand-in loads.
     - p1db row at every corner (compression)
   * - R6
     - Enable settling through large gate resistors is longer than SETTLE.
     - serious
     - en gates vbcg only, gate resistors are 1.5 kOhm, SETTLE = 16 is a
       parameter, and the top bench starts with en low.
     - settle_ns printed by testmode; bist row (top); the back-to-back
       starts of the sequencer bench (sequencer_bench row)
   * - R7
     - A fixed vth moves the threshold by more than the smallest shift.
     - serious
     - vth is referred to vdd and divided down onto detref.
     - testmode and testmode_mismatch rows
   * - R8
     - ngspice runs the source and balun resistors at the corner temperature,
       so NF reads high at 85 C.
     - serious
     - The noise bench rescales the source and input-balun contributions to
       290 K and takes out the receiver noise.
     - nf row (noise); the two attenuator cases of tests/run;
       tests/noise_table.py for the table of terms
   * - R9
     - The top bench and ten mismatch samples could exceed the CI budget.
     - serious
     - Every bench sets minutes, and the README lists the run time of each.
     - the CI run time in the README
   * - R10
     - The plan had the phase of the two paths wrong.
     - minor
     - The differential sum (cgp - cgn) + (csn - csp) is what the gain stage
       takes.
     - operating_k row (input_stage, tools/operating_point.py)
   * - R11
     - Body effect lowers Zin below 1/(2 gm1).
     - minor
     - M1 was sized on the simulated match.
     - s11 row (sparam); operating_zin row (input_stage)
   * - R12
     - The Lin loss shifts gm1 against the replica.
     - minor
     - The vbcg replica carries a copy of the loss, 29 Ohm for Lin's 2.1 Ohm
       scaled by the current ratio of 13.5.
     - operating_zin and operating_k rows at every corner
   * - R13
     - Toggling en stepped the DC level of outp2 into the detector.
     - minor
     - Only vbcg is switched, and outp2 sits at vdd through L5.
     - testmode row
   * - R14
     - Comparator kickback was lopsided.
     - minor
     - thr and detref carry the same capacitance as det.
     - testmode_mismatch row
   * - R15
     - Sampling dec on the comparator's own edge races.
     - minor
     - The sequencer samples dec on the falling edge.
     - bist row (top); sequencer_bench row and its planted fault
       dec_rising_edge
   * - R16
     - The balun loss counts against S21.
     - minor
     - Both baluns are de-embedded in the sparam bench.
     - s21 row (sparam)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - Rows that the specification holds after extraction are judged on
       schematics, so wiring on the input node would not move NF.
     - A configuration of kind analog for the drawn core (lna_input and bias),
       with sparam, noise and the model comparison on its extracted netlist.
     - built: signoff/core.toml (input_match and bias_startup rows), and
       every bench of signoff/budlna.toml runs on the extracted core. The
       model_agreement row holds the model's gain at 7 GHz against the whole
       IP on the extracted core. The model's other figures are open (E11).
   * - 2
     - Nothing checks the cancelling condition, and NF rewards breaking it.
     - The Python operating-point measurement, holding Zin and
       k = gm3 Z3 / (2 gm1 Z1) to stated tolerances at every corner.
     - built: operating_zin and operating_k rows (input_stage bench,
       tools/operating_point.py). k is held at 0.33 by choice (D3), listed as
       cancelling in signoff/pending.
   * - 3
     - The balun loss flatters S11, mu and P1dB.
     - sparam de-embeds both baluns by their ABCD matrices, noise removes the
       input balun loss and the receiver noise, and compression and top refer
       power to the device pins.
     - fixed
   * - 4
     - With the clock stopped, a registered lna_en or a synchronous reset would
       leave the LNA off.
     - rst_n is asynchronous, and lna_en is selected by a kit mux from en
       whenever no test runs, so the path from en is combinational.
     - fixed in the design, and checked by the sequencer bench
       (sequencer_bench row), which drives en with the clock stopped and reads
       lna_en and the model's output

Findings on the measured first circuit
--------------------------------------

The first whole circuit was measured on its schematic at 7 GHz and typical
unless a band is named. Each finding is fixed in the second cut or kept open
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The input stage sat off its design point: Zin was 36 - j20 Ohm
       differential, capacitive across the band, resonating near 5.5 GHz, and
       gm1 (1 + A) + gmb was about 25 mS a side against 40 mS.
     - serious
     - M1 is 160 um at 1.7 mA and Lin is chosen on the extracted input node
       (1.8 pF a side, Lin 0.375 nH).
     - operating_zin row; s11 row
   * - F2
     - Noise cancelling was not met: k read 0.26 from node responses, and M1/M2
       still added 0.13 to F - 1.
     - serious
     - k is measured at the gain-stage outputs, where the noise cancels. The
       landed cut holds k at 0.33 by choice (see D3).
     - operating_k row; make noise-table
   * - F3
     - F - 1 = 1.66 at typical, to which M3/M4 added 0.68, followed by the
       gain stage, R1 and M1/M2; NF worst at the 6 GHz edge.
     - serious
     - The table of terms of F - 1 by device group is a make target
       (make noise-table), kept at typical and slow_hot in
       doc/noise_split.txt. Its terms add up to the bench's F - 1.
     - nf row, open as budlna:spec:nf in signoff/pending;
       tests/noise_table.py
   * - F4
     - gm3 fell 14% at slow_hot, because vbcg mixed in a VGS/R current.
     - serious
     - vbcg comes from a constant-gm core of input-stage devices through a
       replica servo; gm3 R holds within 3% at every corner.
     - nf row at slow_hot; bias operating points (doc/failures.rst). The
       later stages still lose gm at hot (E1).
   * - F5
     - The band was centred low, with 3.4 dB of S21 tilt.
     - serious
     - The input-stage tanks peak below the band and the gain stage rises
       across it. The extracted core still droops at 8 GHz (see D4).
     - s21 row, open as budlna:spec:s21 in signoff/pending
   * - F6
     - The startup row could not fail, because a supply ramp starts the loop.
     - serious
     - Both start-up benches hold the core at zero current by initial
       conditions and release it; the missing injector is a planted fault.
     - startup and bias_startup rows; fault no_startup_injector
   * - F7
     - Raising the currents alone overmatched the input through the Miller
       loading of Cgd3 and returned M3's noise to the input.
     - serious
     - Cross-coupled cap_cmim of 0.2 pF neutralise Cgd3; mu holds at
       fast_cold.
     - s11 and mu rows

Review of the revised budget
----------------------------

The revised input stage, bias and budgets were read by hand calculation
against the specification before the second cut was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Match: 25 mS of input conductance against 40 mS.
     - serious
     - As F1.
     - operating_zin, s11
   * - C2
     - Cancelling: k 0.65 off resonance.
     - serious
     - As F2; the measured k includes the Lin loss and the node susceptance.
     - operating_k
   * - C3
     - NF: F - 1 = 1.66, 5.35 dB at slow_hot.
     - serious
     - Second cut; NF is still missed (see D4).
     - nf and nf_mismatch rows; budlna:spec:nf in signoff/pending
   * - C4
     - gm over temperature.
     - serious
     - As F4.
     - nf at slow_hot
   * - C5
     - Band centre low, tilt 3.4 dB.
     - serious
     - As F5.
     - s21 row; budlna:spec:s21 in signoff/pending
   * - C6
     - Start-up not shown.
     - serious
     - As F6.
     - startup, bias_startup, planted fault
   * - C7
     - The revised noise budget reads 4.5 to 4.85 dB extracted at slow_hot.
     - serious
     - Confirmed by the extracted core (4.69 dB at slow_hot), see D4.
     - nf row; budlna:spec:nf in signoff/pending
   * - C8
     - Buffer current at 2.4 mA could fall below the 2.2 mA that P1dB needs.
     - serious
     - The buffer runs at 2.6 mA; its tail reads 15% low at slow_hot.
     - p1db row
   * - C9
     - k and Zin move with the rppd spread, so a flat k check fails.
     - minor
     - The rows hold the design's point with the spread.
     - operating_zin, operating_k
   * - C10
     - Miller loading of the wider CS pair.
     - serious
     - As F7.
     - s11, mu

Changes found while re-centring
-------------------------------

These change the plan and were read again against the specification with
the runs that show them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The schematic under-reads gate capacitance: a finger inside a
       multi-finger device carries about 25% less than the single fingers that
       Magic extracts, so the extracted core read S21 4.6 dB below the
       schematic at 7 GHz.
     - serious
     - The design is tuned on the extracted core. The whole IP's benches run
       on it, with the fingers of each device joined by m for run time.
     - every row of signoff/budlna.toml; tests/merge_fingers.py;
       tests/merged_input.py, which runs the input-stage bench on the merged
       and the finger-by-finger netlist
   * - D2
     - The CS drain carries about three times the capacitance of the CG drain
       on the extracted core, so equal tank RC and equal gain-stage weights
       cannot both hold.
     - serious
     - The CS-side gain devices are 1.2 times the CG side, and k is measured
       where the paths combine.
     - operating_k
   * - D3
     - Full cancelling (M1/M2 adding 0.05 to F - 1) costs 0.6 dB of NF at
       slow_hot on the extracted core, because M3's term grows faster than
       M1's falls.
     - serious
     - The landed cut keeps k at 0.33, and M1/M2 add 0.14 to 0.20 to F - 1,
       the lower NF of the two. This departs from the plan and is listed.
     - operating_k row; make noise-table; cancelling in signoff/pending
   * - D4
     - NF and S21 miss at slow_hot after extraction (4.69 dB and 12.34 dB),
       and P1dB caps the centre gain.
     - serious
     - Three attempts are recorded in doc/failures.rst; both rows stay
       pending with their best figures.
     - nf and s21 rows, open as budlna:spec:nf and budlna:spec:s21 in
       signoff/pending

Review of the second cut and the release views
----------------------------------------------

The landed tree was run whole from a clean clone (.ci/run, SIGNOFF OPEN for
the whole IP with s21 and nf pending, SIGNOFF PASS for the core). Its benches
were then run at more corners and with scratch changes: operating points on
the schematic, ideal bias voltages in place of the bias outputs, mismatch with
the bias block's draws switched off, series resistors at the input pins and
the kit's RF transistor model. The layout script and the extracted core, the
model and the logic, and the documents were read against the CI run. E1, E2
and E3 were then fixed in the bias and the retuned signal path.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - gm of the later stages falls with temperature. At slow_hot the gain
       stage loses 14% (M5 8.26 against 9.57 mS) and the follower 15% (M9
       21.8 against 25.7 mS), against 7% in the input stage, because vbgain
       is half a VGS/R current and vbsink mostly one (operating points on the
       schematic). The extracted core reads
       12.34 dB of S21 and 4.69 dB of NF at slow_hot in the CI run of the second cut, and the
       hot crossings show the same loss.
     - serious
     - Each stage's bias loses its temperature part, judged at both slow
       corners (P2). In scratch runs on the extracted core, ideal bias
       voltages that do so read 13.84 dB and 4.38 dB at slow_hot, and a
       constant gm that follows the rppd corner 12.96 dB and 4.60 dB. The
       bias now sets the gain stage and the follower's tail through replica
       servos whose replicas sit at the stage's own drain voltage, the gain
       stage on 1.5 I0 plus Iv/2 at its own density and the tail on Iv under
       a replica follower. At slow_hot gm against typical now reads -5% in
       M1 and M3, -6% in M5 and M7 and -7% in M9 (make gm-table, schematic
       operating points), and the retuned chain reads S21 14.01 dB and NF
       4.32 dB there (sparam and noise benches, extracted core, single-bench
       runs).
     - s21 and nf rows at every corner; make crossings (doc/crossings.rst);
       make gm-table
   * - E2
     - Bias mismatch sets the NF spread. nf_mismatch spreads with a sigma of
       0.21 dB (3.66 to 4.30 dB at typical, 4.20 to 5.00 dB when run at
       slow_hot), and with the bias block's mismatch switched off the sigma
       is 0.02 dB.
     - serious
     - A larger degeneration voltage in the reference, for a gm sigma of 2
       to 3% (P4). Runs of the noise bench with the mismatch of all but one
       group of bias devices switched off (mm_ok=0 in the extracted bias)
       named the sources. Before: the constant-gm pair (4u unit, about 74 mV
       of degeneration), the 4u copy of the core device that set the vbcg
       target current, and the servo tails (2u copies). After the change
       (K = 16 with an 8u unit, about 110 mV of degeneration; target
       currents and servo tails off one long NMOS diode in strong
       inversion; servo output mirrors at L = 2 um) the largest groups are
       the constant-gm pair (0.04 dB alone), the vbcg replica (0.04 dB) and
       the gain-stage servo (0.03 dB). The ten samples read 3.71 to
       4.01 dB at typical (sigma 0.098 dB) and 4.15 to 4.48 dB at slow_hot
       (sigma 0.104 dB), noise bench, single-bench runs. Each draw order
       follows the netlist, so the same ten seeds give another spread after
       any change of the bias block, and the sigma of ten samples is itself
       uncertain by about a quarter. The 7 GHz gain that remains spreads
       with a sigma of 0.37 dB at typical and 0.34 dB at slow_hot (sparam
       bench, ten samples), which the test screen's budget must carry.
     - nf_mismatch row, which the CI run judges at typical
   * - E3
     - The noise and compression decks find no operating point at
       slow_cold_bcs ("timestep too small" after gmin and source stepping).
       A circuit that the simulator cannot bias may have a second state.
     - serious
     - Find the node with no defined state there, from an operating point
       with the bias held and then released, and mend the circuit rather
       than the options. The node was the start-up's sense node. The
       start-up judged the core by pcore alone, so current that reached the
       PMOS side from outside the NMOS core (the shunts of gmin stepping)
       held the kick off while the core carried almost nothing. Stepping the
       solution showed a second, zero-current branch that ends in a fold,
       where the whole IP must jump to its running state in one Newton step.
       The start-up now compares the NMOS core's current (half of XMref)
       with one PMOS mirror unit and kicks pcore while the core lags.
     - make crossings runs noise and compression at slow_cold_bcs
       (doc/crossings.rst); bias_start and startup rows; no CI row of its
       own yet (op_sweep in signoff/pending)
   * - E4
     - layout/core.py is a general placer and channel router, not a script
       for these two cells. Its routes put 120 to 200 fF of wiring on each RF
       node, about 42 fF from cgp to inp inside M1 and 9% more wiring on the
       p half than on the n half, and they run cgp beside vdd and cgn beside
       vbcg. In the bias block it paired devices by size rather than by
       function.
     - serious
     - One short script for the two cells: an RF floorplan mirrored about
       the centre line, common-centroid pairs on continuous active with
       abutted dummies, unit rppd arrays and the bias pairs by function (P5).
     - layout/core.py draws lna_input as a mirrored cross-quad of
       single-device M1/M2 rows and M3/M4 on one active in ABBA pieces, and
       bias in rows by function (README, Drawn core); make wiring gives
       106.9 and 105.2 fF on inp and inn against the 118 fF for both that
       halving asks, open as wiring_budget in signoff/pending; p/n within
       1.8% on every RF net; DRC, LVS, input_match and bias_startup in the
       core configuration
   * - E5
     - The series resistance of the RF nets is not simulated, because the
       extraction is capacitance only. In a scratch run on the extracted
       core, 3 Ohm between each input pin and the cell took NF from 4.08 to
       5.69 dB and S21 from 13.68 to 12.00 dB at typical.
     - serious
     - Wide straps on the input node, the input pins on the devices and
       capacitor plates, a resistance budget per RF net from the drawn
       shapes (P3), and a bench run with those resistances in place.
     - make wiring (0.072 Ohm on inp and inn, 0.23 Ohm on g3/g4, 0.57 and
       0.59 Ohm on g1/g2) and make wiring-cost (0.14 dB of NF at typical);
       Magic's RC extraction, right on a known-answer strap, reads NF 4.68 dB
       at slow_hot; open as rf_resistance and wiring_budget in
       signoff/pending
   * - E6
     - The merged-finger netlist was said to simulate the same as the
       fingers apart, but no test simulated both.
     - minor
     - A short bench on both netlists with a tight tolerance.
     - tests/merged_input.py, which compares gain, S11, Zin and k of the
       input-stage bench at typical within 0.01 dB and 0.001, and tells
       apart a netlist short of eight XM3 fingers
   * - E7
     - Absolute terms of F - 1 were quoted as shares ("0.38 to 0.70 of
       F - 1" of a sum of 1.29 to 2.07), and the noise table did not take the
       input balun to 290 K as the bench does, so its sum missed the bench's
       F - 1 at slow_hot (2.071 against 2.062).
     - minor
     - The documents say that the CS pair adds 0.38 to 0.70 to F - 1.
       tools/noise_table.py rescales as benches/noise.sp does and stops when
       its terms do not add up to the bench's F - 1 before the balun loss is
       taken out.
     - tests/noise_table.py, which holds each term of an attenuator between
       ideal baluns at 85 C to its hand value
   * - E8
     - The built-in test passes a part with 10 dB too little gain at
       slow_cold and fast_cold (sequencer bench with those corners' model
       parameters), and it decides at 43 to 64 mV of detector shift rather
       than at the 30 mV that the datasheet's margins refer to.
     - serious
     - A screen that fails an 8 dB gain loss at every corner (P1), and a
       sequencer bench that runs each corner's parameters and vdd.
     - open, bist_screen in signoff/pending; the sequencer bench runs the
       typical parameters only
   * - E9
     - The sequencer bench takes its expected run length from its first run
       and never tries 29, 30 or 31 right decisions, so SETTLE = 24, a pass
       threshold of 17 and a start synchroniser that resets to 0 all pass it.
     - serious
     - Expectations computed from SETTLE, WINDOW and the pass rule, directed
       counts at the threshold, a start held through reset, and planted
       faults for a wrong settle count and a wrong threshold.
     - open, sequencer_expectations in signoff/pending; the sequencer_bench
       row with its one planted fault as it stands
   * - E10
     - The flow report reads no violations and positive slack with the clock
       moved to a missing port (29 unclocked pins, 39 unconstrained
       endpoints). The 2.0 ns setup figure is a reset-recovery path from an
       input delay of 2 ns set on rst_n.
     - serious
     - Unclocked pins and unconstrained endpoints count as violations, rst_n
       is constrained as asynchronous, and register-to-register slack is
       reported apart.
     - open, flow_constraints in signoff/pending; the flow rows as they
       stand
   * - E11
     - Only the model's gain is held against the transistors, at the carrier
       where it was fitted. Its NF, IIP3 and detector law are compared
       nowhere in CI.
     - minor
     - Rows of the project's own at every corner: the model's NF against the
       noise bench at 7 GHz, its IIP3 against a two-tone run, its detector
       shift against testmode, and its gain between fitted points.
     - model_agreement row for the gain; the rest open, model_comparison in
       signoff/pending
   * - E12
     - This review listed the operating-point measurement, the sequencer
       bench, the model comparison and the stopped-clock case as not built
       and quoted superseded sizes. signoff/pending had no entry for the
       blocks that are not drawn while the README marked their rows plainly
       met, and three figures differed from the CI run in the last digit.
     - minor
     - Coverage taken again from the tree and sizes from circuits/, a
       pending entry for the undrawn blocks, and figures copied from the CI
       run.
     - this review; schematic_blocks in signoff/pending and the "met,
       schematic blocks" status of the README's results
   * - E13
     - On the schematic the input common mode oscillated near 6.3 GHz, as
       CN3/CN4 add to Cgd3 in common mode.
     - serious
     - A 1 Ohm rppd at the Lin centre tap, and cross-driven follower tails
       for P1dB.
     - cm_damping and p1db rows
   * - E14
     - At 85 C each stage lost 4% of its current from 1.08 to 1.32 V, and
       NF read 4.53 dB at ss.
     - serious
     - Servo degeneration set by loop phase margin, and the replica copies
       the tap resistor.
     - nf_supply_temperature row

Review of the revised plan
--------------------------

The revised bias, sequencer and layout plans and the work drawn from E1 to
E12 were read by hand calculation on the project's own figures. Each fault is
fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A screen for a part 6 dB weak with the decision at 100 to 150 mV
       cannot work. At -25 dBm the detector uses 75 to 90% of its swing, so
       the weak part shows 80 to 198 mV across the corners against 227 to
       265 mV for the least nominal part, and no fixed decision fails it
       everywhere. The threshold network moves the decision only 0.1 V per
       volt of vth, so no vth within 0 to vdd reaches 100 mV.
     - serious
     - Screen a part 8 dB weak with 2 dB of gain margin for the nominal one,
       place the decision from the per-corner curves, and build the offset
       into the detector.
     - open with E8, bist_screen in signoff/pending
   * - P2
     - A temperature slope that holds gm at or above typical at hot takes
       about 9% off every gm at -40 C, because slow_hot and slow_cold share
       the wcs rppd. S21 has 0.4 dB of margin there and the follower needs
       2.2 mA for P1dB. A trim set from the test reading would trim weak
       parts up to the decision.
     - serious
     - Remove the temperature part stage by stage (the follower's tail
       replica at the output's VDS, the gain stage on its own constant-gm
       leg, any input-stage boost only at hot), judge it at both slow
       corners, and set no trim from the test reading.
     - s21 and nf rows at both slow corners; make gm-table; p1db row
       (P1dB at slow_cold keeps 1.7 dB of margin, not the 2 dB aimed for,
       listed as p1db_margin in signoff/pending)
   * - P3
     - A series-resistance budget of 0.3 Ohm on inp/inn costs about 0.17 dB
       of NF by the slope of the scratch runs, against the 0.05 dB allowed.
     - serious
     - 0.1 Ohm or less on inp/inn and 0.3 Ohm or less on g1 to g4, with the
       cost of the drawn values shown within 0.1 dB by a bench run.
     - inp/inn at 0.072 Ohm and g3/g4 at 0.23 Ohm met, g1/g2 at 0.57 and
       0.59 Ohm and the 0.1 dB cost (0.14 dB) missed; open with E5,
       rf_resistance and wiring_budget in signoff/pending
   * - P4
     - A gm sigma under 1% from the reference needs about fifty times its
       area, about 4 mW at the input devices' density.
     - serious
     - Raise the degeneration voltage (K of 8 to 16, cascoded), aim for 2 to
       3% (an NF sigma of about 0.1 dB), and count the gain spread in the
       screen's budget.
     - nf_mismatch row (with E2)
   * - P5
     - M1 and M2 share no net, so their pieces cannot share one continuous
       active, where abutting would short inp to inn or cgp to cgn.
     - serious
     - Isolating gates tied to vss at each M1/M2 boundary, or islands of
       their own, with the added capacitance counted. M3/M4 share vss and can
       abut with even-finger pieces.
     - M1/M2 islands of four fingers, each an active of its own, and each
       row of one device only; the added source diffusion is in the
       extracted netlist that every row simulates
