Design review
=============

The faults below were found in the architecture by reading and hand
calculation against the specification, before any circuit was drawn, and a
second set of cases was raised later against the same plan. The first circuit
was then measured, the plan revised, and the revision read again. Each fault
is stated in the terms of this design, with the run that now covers it and
whether that run exists in this tree. Figures quoted here come from the runs
named in the README, on the schematic unless the extracted core is named.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by (built)
   * - R1
     - Resistive drain loads against the node capacitance put the input-stage
       and gain-stage poles inside the band, so S21 fell below 13 dB at 8 GHz.
     - serious
     - Every signal node is a tuned load: rppd in parallel with an off-core
       inductor that carries the DC (L1, L3 and, beyond the plan, L5 at the
       gain-stage outputs). Coupling capacitors were raised to 1.5 pF.
     - sparam and top (yes)
   * - R2
     - Lin of 2 nH resonated the 1 pF input node far below the band, so S11
       missed -8 dB at 8 GHz.
     - serious
     - Lin is 0.65 nH, sized on the simulated node. M3/M4 have their own
       coupling capacitors, so Cx drives only M1/M2.
     - sparam (yes)
   * - R3
     - The NF budget left out the Lin loss, the R1 term and the later stages.
     - serious
     - Lin loss is in the inductor model, the gain-stage devices were widened
       from 54 to 72 um, which lowered NF at typical by about 0.4 dB in the
       tuning runs, and W3/W1 is 3.33 because the measured gamma is 0.93
       (see failures.rst). NF is still missed and stays pending.
     - noise, nf_mismatch (yes)
   * - R4
     - I R drops at slow_hot starve M3/M4 and the buffer current source.
     - serious
     - The inductors carry the drain DC, and the buffer gates are AC-coupled
       and biased from vbbuf.
     - every row at slow_hot (yes)
   * - R5
     - Class-A currents fall at slow_cold, so P1dB misses -22 dBm.
     - serious
     - The buffer current source is fed mostly from the VGS/R leg of the bias,
       which held its current within 9% over the corners in the bias block's
       own runs with stand-in loads.
     - compression at every corner (yes)
   * - R6
     - Enable settling through large gate resistors is longer than SETTLE.
     - serious
     - en gates vbcg only, gate resistors are 1.5 kOhm, SETTLE = 16 is a
       parameter, and the top bench starts with en low.
     - testmode settle_ns, top (yes)
   * - R7
     - A fixed vth moves the threshold by more than the smallest shift.
     - serious
     - vth is referred to vdd and divided down onto detref.
     - testmode, testmode_mismatch (yes)
   * - R8
     - ngspice runs the source and balun resistors at the corner temperature,
       so NF reads high at 85 C.
     - serious
     - The noise bench rescales the source and input-balun contributions to
       290 K and takes out the receiver noise.
     - noise, and the two attenuator cases of tests/run (yes)
   * - R9
     - The top bench and ten mismatch samples could exceed the CI budget.
     - serious
     - Every bench sets minutes, and the README lists the run time of each.
     - the CI run (yes)
   * - R10
     - The plan had the phase of the two paths wrong.
     - minor
     - The differential sum (cgp - cgn) + (csn - csp) is what the gain stage
       takes.
     - operating-point measurement (no)
   * - R11
     - Body effect lowers Zin below 1/(2 gm1).
     - minor
     - M1 was sized on the simulated match.
     - sparam (yes); operating-point measurement (no)
   * - R12
     - The Lin loss shifts gm1 against the replica.
     - minor
     - The vbcg replica carries an 80 Ohm copy of the loss.
     - operating-point measurement (no)
   * - R13
     - Toggling en stepped the DC level of outp2 into the detector.
     - minor
     - Only vbcg is switched, and outp2 sits at vdd through L5.
     - testmode (yes)
   * - R14
     - Comparator kickback was lopsided.
     - minor
     - thr and detref carry the same capacitance as det.
     - testmode_mismatch (yes)
   * - R15
     - Sampling dec on the comparator's own edge races.
     - minor
     - The sequencer samples dec on the falling edge.
     - top (yes); sequencer bench (no)
   * - R16
     - The balun loss counts against S21.
     - minor
     - Both baluns are de-embedded in the sparam bench.
     - sparam (yes)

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
     - built: signoff/core.toml, and every bench of signoff/budlna.toml runs
       on the extracted core; the model comparison is not built yet
   * - 2
     - Nothing checks the cancelling condition, and NF rewards breaking it.
     - The Python operating-point measurement, holding Zin and
       k = gm3 Z3 / (2 gm1 Z1) to stated tolerances at every corner.
     - not built yet, listed in signoff/pending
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
     - fixed in the design; its check in the sequencer bench with clk stopped
       is not built yet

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
       still added 0.13 to F.
     - serious
     - k is measured at the gain-stage outputs, where the noise cancels. The
       landed cut holds k at 0.33 by choice (see D3).
     - operating_k row; make noise-table
   * - F3
     - F - 1 = 1.66 at typical, led by M3/M4 (0.68), the gain stage, R1 and
       M1/M2; NF worst at the 6 GHz edge.
     - serious
     - The per-device table is a make target, kept at typical and slow_hot on
       the extracted core in doc/noise_split.txt.
     - nf row (pending)
   * - F4
     - gm3 fell 14% at slow_hot, because vbcg mixed in a VGS/R current.
     - serious
     - vbcg comes from a constant-gm core of input-stage devices through a
       replica servo; gm3 R holds within 3% at every corner.
     - nf row at slow_hot; bias operating points (doc/failures.rst)
   * - F5
     - The band was centred low, with 3.4 dB of S21 tilt.
     - serious
     - The input-stage tanks peak below the band and the gain stage rises
       across it. The extracted core still droops at 8 GHz (see D4).
     - s21 row (pending)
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
     - nf, nf_mismatch (pending)
   * - C4
     - gm over temperature.
     - serious
     - As F4.
     - nf at slow_hot
   * - C5
     - Band centre low, tilt 3.4 dB.
     - serious
     - As F5.
     - s21 (pending)
   * - C6
     - Start-up not shown.
     - serious
     - As F6.
     - startup, bias_startup, planted fault
   * - C7
     - The revised noise budget reads 4.5 to 4.85 dB extracted at slow_hot.
     - serious
     - Confirmed by the extracted core (4.69 dB at slow_hot), see D4.
     - nf (pending)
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
       on it, with the fingers of each device joined by m for run time
       (identical figures in a scratch comparison).
     - every row of signoff/budlna.toml; tests/merge_fingers.py
   * - D2
     - The CS drain carries about three times the capacitance of the CG drain
       on the extracted core, so equal tank RC and equal gain-stage weights
       cannot both hold.
     - serious
     - The CS-side gain devices are 1.2 times the CG side, and k is measured
       where the paths combine.
     - operating_k
   * - D3
     - Full cancelling (M1/M2 at 0.05 of F) costs 0.6 dB of NF at slow_hot on
       the extracted core, because M3's share grows faster than M1's falls.
     - serious
     - The landed cut keeps k at 0.33 and M1/M2 at 0.14 to 0.20 of F, the
       lower NF of the two. This departs from the plan and is listed.
     - operating_k; make noise-table; signoff/pending
   * - D4
     - NF and S21 miss at slow_hot after extraction (4.69 dB and 12.34 dB),
       and P1dB caps the centre gain.
     - serious
     - Three attempts are recorded in doc/failures.rst; both rows stay
       pending with their best figures.
     - nf, s21 rows (pending)
