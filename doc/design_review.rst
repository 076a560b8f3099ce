Design review
=============

The faults below were found in the architecture by reading and hand
calculation against the specification, before any circuit was drawn, and a
second set of cases was raised later against the same plan. Each fault is
stated in the terms of this design, with the run that now covers it and
whether that run exists in this tree. Figures quoted here come from the
schematic runs named in the README.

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
     - not built yet, listed in signoff/pending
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
