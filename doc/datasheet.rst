budlna datasheet
================

budlna is a 6.0 to 8.0 GHz differential low-noise amplifier for the UWB
ranging receiver of a wireless microcontroller. It is built in IHP SG13G2 from
1.2 V sg13_lv MOS, rppd resistors and cap_cmim capacitors, and it runs from one
1.2 V supply. The input stage is a noise-cancelling pair of paths. A capacitor
cross-coupled common-gate pair (M1/M2) matches the 50 Ohm differential source,
and a common-source pair (M3/M4) senses the same input nodes. A combining gain
stage adds the two paths, so part of the channel noise of M1/M2 cancels while
the signal adds, and a source-follower buffer drives 100 Ohm differential. A
constant-gm bias with a start-up circuit feeds every stage. The input
stage, the gain stage and the follower's tail are each set through a replica
whose drain sits at the stage's own drain voltage.

The IP has a production test mode that needs only one CW source and a digital
readout. A square-law detector senses the gain-stage outputs, a StrongARM
comparator clocked by the tester compares the detector output with a
threshold, and a SystemVerilog sequencer toggles the LNA enable, counts the
comparator decisions and latches pass or fail with the count.

The input stage (lna_input) and the bias (bias) form the drawn core. The
inductors are off-core lumped parts, and the gain stage, buffer, detector,
comparator and sequencer are not drawn yet.

.. figure:: plots/core.png
   :width: 100%

   The drawn core as laid out (build/layout/lna_input.gds and
   build/layout/bias.gds from layout/core.py), rendered with KLayout by
   ``make plots``. This is the layout itself, with the port labels of its
   top cells.

How the figures were obtained
-----------------------------

Every figure in this datasheet comes from ngspice with the PDK's models, from
one of the runs below. In all of them the drawn core is simulated from its
extracted layout (capacitance only, fingers of each device joined with m), and
the blocks outside the core are simulated from their schematics. This
combination is called "extracted" below. No figure here comes from the
schematic of the core. Figures marked "model" come from the envelope model
(see The model), whose parameters are taken from block runs of the same
extracted circuit at the same corner. The logic figures come from Icarus and
the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Command
     - Benches and corners
   * - CI run
     - ``bash .ci/run`` on a clean clone of this tree, whose figures the
       README records
     - every bench at every corner, mismatch samples of noise and testmode
   * - plots run
     - ``make plots`` (tools/plots.py), which calls
       ``signoff sim signoff/budlna.toml BENCH --corner CORNER --samples 0
       -j 1 --out build/plots/BENCH_CORNER`` for each bench and corner
     - sparam, noise and compression at all four corners
   * - layout run
     - ``make signoff`` on commit b04d31d, this layout before its last change
       (both drains climb on Metal5 at the centre crossing, which moved NF
       at slow_hot by +0.01 dB and S21 by 0.03 dB or less)
     - every bench at every corner, mismatch samples of noise and testmode,
       and the top bench at slow_hot on its own
   * - records runs
     - ``make model-detector`` and ``make model-linearity``
       (model/records.py), each of which first runs ``signoff sim
       signoff/budlna.toml model --corner CORNER`` and then sweeps the model
       with that corner's parameters
     - model bench, model sweeps and a two-tone transistor run at all four
       corners
   * - logic runs
     - ``signoff sim signoff/budlna.toml sequencer --out build/runs/sequencer``
       and ``signoff sim signoff/budlna.toml flow --out build/runs/flow``
     - the sequencer bench and reset test in Icarus, the OpenROAD flow at its
       slow and fast corners

Where a figure appears in more than one run, the runs agree to the printed
digits.

Pins
----

.. list-table:: Ports of budlna
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - RF input, 50 Ohm differential. Both pins sit at 0 V DC, because Lin
       connects each of them to vss.
   * - outp, outn
     - out
     - RF output into 100 Ohm differential. The outputs are DC-coupled
       follower sources, so your load must draw no DC current (a balun with
       a floating winding or series capacitors).
   * - en
     - in
     - LNA enable in normal mode, 1.2 V logic, high to enable
   * - rst_n
     - in
     - asynchronous reset of the sequencer, low to reset
   * - start
     - in
     - rising edge starts the built-in test
   * - clk
     - in
     - comparator and sequencer clock, 100 MHz, needed only in test mode
   * - vth
     - in
     - comparator threshold, set relative to vdd (see Test mode)
   * - pass, done, count0 to count5
     - out
     - latched test result, 1.2 V logic, count0 is the least significant bit
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, and ground

The inductors are lumped parts outside the drawn core. Every figure in this
datasheet assumes the values below with Q = 10 at 7 GHz, modelled as a series
resistance of omega L / 10 at 7 GHz (circuits/inductor.sp) that also carries
the DC. Each inductor comes in a pair, one for each half of the circuit.

.. list-table:: Off-core inductors
   :header-rows: 1
   :widths: 14 34 12 14 26

   * - Name
     - Connects
     - Value
     - Series R
     - Where
   * - Lin
     - inp to vss, inn to vss
     - 0.39 nH
     - 1.715 Ohm
     - core pins inp, inn
   * - L1
     - vdd to cgp, vdd to cgn
     - 2.15 nH
     - 9.456 Ohm
     - core pins cgp, cgn
   * - L3
     - vdd to csp, vdd to csn
     - 0.80 nH
     - 3.519 Ohm
     - core pins csp, csn
   * - L5
     - vdd to outp2, vdd to outn2
     - 1.45 nH
     - 6.377 Ohm
     - gain-stage outputs (gain stage not drawn)
   * - Lf, CG side
     - in the series feedback (capacitor, Lf, resistor) from outn2 to the M5
       gate and from outp2 to the M6 gate
     - 3.0 nH
     - 13.19 Ohm
     - gain stage (not drawn)
   * - Lf, CS side
     - in the series feedback (capacitor, Lf, resistor) from outn2 to the M7
       gate and from outp2 to the M8 gate
     - 1.8 nH
     - 7.917 Ohm
     - gain stage (not drawn)

The positions below are those of the port labels in build/layout/CELL.gds,
in um from the cell origin, with the layer of each label. In lna_input x = 0
is the centre line, and the RF pins sit at the cell edges. lna_input measures
268.9 by 132.6 um (35661 um2) and bias 249.2 by 234.2 um (58356 um2).

.. list-table:: Pins of the drawn core
   :header-rows: 1
   :widths: 14 18 40 28

   * - Cell
     - Pin
     - Position (x, y) and layer
     - Connects to
   * - lna_input
     - inp, inn
     - (-133.2, 102.6) and (133.2, 102.6), TopMetal2
     - Lin, from the bench balun
   * - lna_input
     - cgp, cgn
     - (-133.2, 98.6) and (133.2, 98.6), Metal3
     - L1, gain-stage CG inputs
   * - lna_input
     - csp, csn
     - (-133.2, 6.0) and (133.2, 6.0), Metal3
     - L3, gain-stage CS inputs
   * - lna_input
     - vdd, vss, vbcg
     - (0, 131.1), (0, 1.5) and (0, 49.9), Metal2
     - supply, bias
   * - bias
     - vss, vdd
     - (2.5, 22.2) and (6.5, 24.7), Metal4
     - supply
   * - bias
     - en
     - (0.3, 88.3), Metal3
     - the sequencer's lna_en
   * - bias
     - vbcg, vbgain, vbsink, vbbuf, vbdet
     - (248.9, 175.0) to (248.9, 179.0) in that order, Metal3
     - vbcg to lna_input, the others to the gain stage, buffer and detector

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 10 14

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Source impedance, differential
     -
     - 50
     -
     - Ohm
     - no DC on inp, inn
   * - Load impedance, differential
     -
     - 100
     -
     - Ohm
     - no DC current
   * - Logic levels on en, rst_n, start, clk
     - 0
     -
     - vdd
     - V
     -
   * - clk frequency, test mode
     -
     - 100
     -
     - MHz
     -
   * - vdd - vth, test mode
     -
     - 0.15
     -
     - V
     - vth tracks vdd

The characteristics below are given at four corners. min and max in the
tables are the least and greatest over these four.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

Power-up, enable and reset
--------------------------

In normal mode you need no clock. Bring up vdd with rst_n held low. The reset
is asynchronous, so it clears the sequencer without a clock edge, and after it
lna_en follows en through a kit multiplexer. Release rst_n once vdd is up and
drive en high to enable the LNA. The sparam, noise and compression benches
run in this state, with clk and rst_n tied low and en high. When en is low, only the input-stage gate
bias vbcg is pulled to ground. The gain stage, buffer, detector and comparator
keep their bias, so the outputs keep their DC level.

The bias must settle before you rely on the gain, and the LNA must settle
after each edge of en. The figures below are what the benches measured. Note
that the enable and disable times are taken on the detector output, which
follows the gain through a 10 ns filter, so they include the detector's own
settling.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 8 14

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Run
   * - Bias core current 350 to 400 ns after release from zero current, over
       its operating value (startup bench, supply up)
     - 0.9994 (slow_hot)
     - 0.9995
     -
     -
     - layout run
   * - Enable time, en rising to the detector output within 10% of its
       final level (testmode bench)
     - 74.2 (fast_cold)
     - 93.7
     - 100.9 (slow_hot)
     - ns
     - layout run
   * - Disable time, en falling to the detector output within 10% of its
       final level (testmode bench)
     - 29.7 (fast_cold)
     - 34.2
     - 35.8 (slow_hot)
     - ns
     - layout run
   * - Output ripple with no input after start-up (startup bench)
     -
     - 0.0034
     - 0.090 (slow_cold, worst)
     - mV
     - layout run

The start-up figures are given at typical and at the worst corner only. The startup
bench holds the bias core at zero current with the supply up and releases it,
which is harder than a supply ramp, because a ramp starts the loop by itself.
In the top bench the supply ramps from 0 to vdd in 50 ns, rst_n is released at
100 ns and start is pulsed at 120 ns. From there the whole circuit gave 17.97
dB of gain at 7 GHz at typical and 17.70 dB at slow_hot, the least of the four
corners, and latched pass with a count of 32 at every corner (layout run).

Electrical characteristics
--------------------------

All figures but the first IIP3 row, which is from the model, are extracted
(see How the figures were obtained), referred to a
50 Ohm differential source and a 100 Ohm differential load, with the losses of
both bench baluns taken out.

.. list-table::
   :header-rows: 1
   :widths: 30 13 9 13 7 12 16

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Limit
     - Run
   * - S21, least over 6.0 to 8.0 GHz
     - 14.24 (slow_hot)
     - 14.86
     - 15.42 (fast_cold)
     - dB
     - at least 13
     - sparam, plots run
   * - S21 at 7 GHz
     - 17.62 (slow_hot)
     - 18.18
     - 18.64 (fast_cold)
     - dB
     -
     - sparam, plots run
   * - NF, greatest over 6.0 to 8.0 GHz
     - 3.30 (fast_cold)
     - 3.89
     - 4.44 (slow_hot)
     - dB
     - at most 4.5
     - noise, plots run
   * - NF at 7 GHz
     - 2.76 (fast_cold)
     - 3.30
     - 3.76 (slow_hot)
     - dB
     -
     - noise, plots run
   * - NF, greatest over the band, 10 mismatch samples at typical
     - 3.64
     -
     - 4.00
     - dB
     - at most 4.5
     - noise, layout run
   * - S11, greatest over 6.0 to 8.0 GHz
     - -9.55 (fast_cold)
     - -9.48
     - -9.28 (slow_hot)
     - dB
     - at most -8
     - sparam, plots run
   * - Stability factor mu, least over 0.5 to 20 GHz
     - 1.46 (slow_hot)
     - 1.50
     - 1.54 (fast_cold)
     -
     - above 1
     - sparam, plots run
   * - Input P1dB at 7 GHz
     - -20.11 (fast_cold)
     - -20.05
     - -20.05 (typical)
     - dBm
     - at least -22
     - compression, plots run
   * - Input IIP3 at 7 GHz, two tones 10 MHz apart at -30 dBm each, model
     - -11.86 (slow_cold)
     - -11.48
     - -11.38 (slow_hot)
     - dBm
     - stretch, at least -10
     - model bench, layout run
   * - Input IIP3 at 7 GHz, two tones at 6.95 and 7.05 GHz at -30 dBm each
     - -11.72 (slow_cold)
     - -11.45
     - -11.37 (slow_hot)
     - dBm
     -
     - make model-linearity, records runs of the previous layout
   * - Supply power, enabled, clock running, 1.2 V, 27 C, typical only
     -
     - 29.57
     -
     - mW
     - at most 30
     - power, layout run
   * - Test-mode detector shift, -25 dBm at 7 GHz, enabled against disabled
     - 323.1 (slow_hot)
     - 410.1
     - 518.1 (fast_cold)
     - mV
     - at least 30
     - testmode, layout run

The S11 figures miss the stretch goal of -10 dB at every corner, and so does
IIP3. The model's IIP3 is read on the
model with the corner's parameters, and the second IIP3 row is a transistor
run of the signal path with the extracted core, read from the third-order
products at 6.85 and 7.15 GHz. The
compression bench steps the input from -34 dBm in 1 dB steps and refers the
power to the device pins. P1dB reads -20.08 dBm at slow_cold, so the least
figure above is that of fast_cold by 0.03 dB.
The supply power is specified at the typical corner only.

.. figure:: plots/s21.png
   :width: 90%

   S21 across the band at the four corners, extracted. Plots run (sparam
   bench, ``make plots``).

.. figure:: plots/s11.png
   :width: 90%

   S11 across the band at the four corners, extracted. Plots run (sparam
   bench, ``make plots``).

.. figure:: plots/nf.png
   :width: 90%

   NF across the band at the four corners, extracted, from .noise with the
   source and input balun at 290 K and the input balun loss taken out. Plots
   run (noise bench, ``make plots``).

.. figure:: plots/p1db.png
   :width: 90%

   Output against input power at 7 GHz at typical and at slow_cold, the
   corner of least P1dB, extracted, both referred to the device pins. The
   dotted lines extend the gain of the first step. Plots run (compression
   bench, ``make plots``).

Test mode
---------

The built-in test checks the whole signal path with one CW tone. With the
tone applied, the sequencer enables the LNA, waits, counts comparator
decisions, disables the LNA, waits and counts again. While the LNA is
enabled, the amplified tone raises the detector output above the threshold
and every decision should be 1. While it is disabled, every decision should
be 0. SETTLE and WINDOW are 16 clock periods each, so at 100 MHz each wait
(160 ns) is longer than the worst enable time above (100.2 ns at slow_cold).

Apply these conditions:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Signal
     - Setting
     - Note
   * - RF source on inp, inn
     - CW at 7 GHz, -25 dBm at the device input, 50 Ohm differential
     - The testmode and top benches apply -25 dBm of available power ahead
       of a bench balun with 0.18 dB of loss, so 0.18 dB less reaches the
       pins in the runs quoted here.
   * - vth
     - vdd - 0.15 V
     - vth must follow vdd, because the threshold is referred to it. The pin
       has about 400 kOhm to the threshold node, and the benches drive it
       through 1 kOhm.
   * - clk
     - 100 MHz, 0 to vdd
     - The benches use 100 ps edges from 50 Ohm.
   * - en
     - any level
     - The sequencer drives the LNA enable while the test runs.

Then run the test as follows:

#. Hold rst_n low, then release it with clk running.
#. Apply the tone and vth.
#. Assert start (a rising edge). start is synchronised to clk, and a start
   held high through reset does not begin a test, so give a fresh rising edge
   after rst_n is released. A start during a running test is ignored.
#. Wait for done. By the RTL it rises about 66 clock periods after the
   rising edge of start (about 0.66 us at 100 MHz). The top bench reads the
   result 700 ns after start.
#. Read pass and count0 to count5. They stay latched with done until the next
   start or reset.

.. list-table:: Test result
   :header-rows: 1
   :widths: 24 76

   * - Reading
     - Meaning
   * - done high, pass high
     - At least 30 of the 32 decisions were right. count reads 30 to 32.
   * - done high, pass low, count near 16
     - The comparator gave the same decision in both states, so the detector
       output did not cross the threshold when the LNA was enabled (no or too
       little gain, a bias or enable fault, a missing tone) or stayed above
       it when the LNA was disabled (threshold too low, vth set wrong).
   * - done high, pass low, any other count
     - Decisions changed within a window, so the shift is marginal against
       the threshold or the enable or disable did not settle within SETTLE.
   * - done low
     - The test did not run or did not finish. Check clk, rst_n and the
       start edge.

A fail means that the part did not show the required shift between enabled
and disabled under these conditions. It does not tell you which block failed.
The row behind this test requires a shift of at least 30 mV at every corner
before trim, and the layout run gave 323.1 mV or more. In the testmode
bench, every decision was right at every corner and in each of 10 mismatch
samples at typical (layout run), with vdd - vth = 0.15 V. The top bench, in
which the sequencer runs the test under co-simulation, applies vdd - vth =
0.10 V and latched pass with a count of 32 at every corner (layout run).

.. figure:: plots/detector.png
   :width: 90%

   Detector output shift (enabled against disabled) against the available
   power of a 7 GHz tone at the four corners, model. Records run
   (``make model-detector``, which writes build/model/detector_curve.csv),
   drawn by ``make plots PLOTS=detector``. The dashed line is the 30 mV limit
   of the specification at -25 dBm.

The detector curve shows how much margin the test has. On the model, the
shift at -25 dBm was 422 mV at typical and 325 mV at slow_hot on the previous
layout (records run, not repeated on this one), against 410 mV and 323 mV of
the testmode bench on transistors (layout run), which feeds the IP
through a bench balun with 0.18 dB of loss. The shift levels off above about
-20 dBm, where the detector saturates, and falls to 39 mV at -35 dBm at
slow_hot.

The model
---------

The envelope model ``budlna_model`` (model/budlna.sv) stands for the whole IP
in a chip-level simulation. It carries the complex envelope of the RF signal
at its carrier, one sample a nanosecond, so a tone costs one sample a clock.
It contains the gain and phase of both input-stage paths and of the gain
stage and buffer at nine band points, input-referred noise from a seeded
generator, a cubic term, the detector's square law and filter, the comparator
and rtl/sequencer.sv itself, with the pins of the IP. Its ports, equations
and parameters are described in doc/model.rst.

To use it, compile it with the sequencer and your testbench:

.. code-block:: text

   iverilog -g2012 -s my_tb -o my_tb.vvp model/budlna.sv rtl/sequencer.sv my_tb.sv

and give the instance the parameter file of the corner that you need, for
example ``budlna_model #(.PARAMS("model/typical.params")) dut (...)``.
model/typical.params is generated by ``make model-params``. For any other
corner, run ``signoff sim signoff/budlna.toml model --corner CORNER``, which
leaves the file in build/signoff/budlna.sim.model/spec/model/CORNER/budlna.params.

The model bench takes every parameter from block runs at the corner and then
compares the model's gain at 7 GHz with the whole IP on transistors, with the
extracted core, from the same source into the same load. The specification
allows 1 dB.

.. list-table:: Model against transistors at 7 GHz (model bench, layout run)
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistor gain, extracted
     - gain_error_db
     - Model NF
   * - typical
     - 18.24 dB
     - 18.23 dB
     - 0.015
     - 3.34 dB
   * - slow_cold
     - 18.47 dB
     - 18.46 dB
     - 0.013
     - 2.89 dB
   * - slow_hot
     - 17.68 dB
     - 17.67 dB
     - 0.013
     - 3.81 dB
   * - fast_cold
     - 18.70 dB
     - 18.68 dB
     - 0.014
     - 2.80 dB

The model's noise is sized from a .noise run of the signal path with no
bench balun, so its NF at 7 GHz is close to the 3.27 dB of the noise bench at
typical, but it is a model figure and not the NF of the specification.
Sweeps too long for CI run on the model as make targets. ``make model-linearity`` gives P1dB and
IIP3 across the band at every corner (least model P1dB in band -22.43 dBm at
slow_cold, 6.5 GHz), and ``make model-detector`` gives the detector curve
above. Their tables are in doc/model.rst.

Sequencer
---------

The sequencer (rtl/sequencer.sv) is checked by a self-checking testbench
around the model (model/sequencer_tb.sv) and by a reset test
(rtl/sequencer_reset_tb.sv), both in Icarus, and is taken through the kit's
stock OpenROAD flow on platform ihp-sg13g2 (rtl/flow.sh). The figures below
are from the logic runs.

.. list-table:: Sequencer bench, -25 dBm tone at 7 GHz, vth = vdd - 0.15 V
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Result
   * - good LNA
     - pass, count 32
   * - en stuck low, gain 10 dB low
     - fail, count 16 in both
   * - en toggled with clk stopped
     - lna_en follows en
   * - start in each of the four phases of a running test
     - ignored
   * - rst_n pulsed with a result latched and during a test
     - state cleared
   * - two start pulses one clock apart, then a start right after done
     - one test of normal length, then a second test, both pass with count 32
   * - decision valid only around the falling edge of clk
     - pass, count 32
   * - failures
     - 0
   * - reset test, outputs X or Z after reset (unknown_outputs)
     - 0

.. list-table:: OpenROAD flow, clk at 100 MHz, 5% derate
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 2.005 ns
     - 2.542 ns
   * - Hold slack
     - 0.369 ns
     - 0.093 ns

The flow reported 0 violations, which adds up the router's DRC markers,
antenna violations, failed placement checks, slew, capacitance and fanout
limits missed at either corner and the markers of the kit's KLayout DRC deck.
The KLayout count leaves out the kit's 15 chip-level density and fill rules,
because they apply to the whole chip after fill and not to a small block. The
routed block has 194 cells.

Rows not met
------------

Every row of the specification is met at the four CI corners with the core
extracted (plots and layout runs). The stretch goals are printed and gate no
release. The S11 stretch goal (-10 dB) is missed at every corner (-9.28 dB
at slow_hot), and the IIP3 stretch goal (at least -10 dBm on the model) by
1.4 to 1.9 dB, because the chain has about 1.5 dB more gain at 7 GHz than
the second cut (see Electrical characteristics).

The specification's supply, temperature and passive ranges also allow
corners beyond the four above. These were run once outside CI on the
previous layout (doc/crossings.rst), where every row held, and were not
repeated on this one.

The input stage cancels the noise of M1/M2 only in part, by choice. The
cancelling ratio reads about 0.34 at the gain-stage outputs, because full
cancelling read 0.6 dB worse NF at slow_hot on the extracted core of the
second cut.

S21 is not flat across the band. It peaks near 6.4 GHz and falls by about
4.5 dB to 8 GHz at every corner, so the least S21 is at 8 GHz, and the model's
least P1dB in band (-22.43 dBm at slow_cold, 6.5 GHz) lies at the peak,
below the -22 dBm that the specification asks at 7 GHz.
