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
one of the runs below. In the whole-IP rows the drawn core is simulated from
its extracted layout (capacitance only, fingers of each device joined with
m), and the blocks outside the core are simulated from their schematics. This
combination is called "extracted" below. Figures marked "schematic" come from
signoff/schematic.toml, where every block is simulated from its schematic and
the input stage carries its estimated wire loads. Figures marked "model" come
from the envelope model (see The model), whose parameters are taken from block
runs of the same extracted circuit at the same corner. The logic figures come
from Icarus and the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Command
     - Benches and corners
   * - signoff run
     - ``make signoff`` on this tree, which runs ``signoff run`` on
       signoff/budlna.toml, signoff/core.toml and signoff/schematic.toml and
       which the CI run repeats
     - every bench at every corner, mismatch samples of noise and testmode,
       the noise bench at the twelve supply and temperature crossings, the
       logic bench and the flow
   * - plots run
     - ``make plots`` (tools/plots.py), which calls
       ``signoff sim signoff/budlna.toml BENCH --corner CORNER --samples 0
       -j 1 --out build/plots/BENCH_CORNER`` for each bench and corner
     - sparam, noise and compression at all four corners
   * - records runs
     - ``make model-detector`` and ``make model-linearity``
       (model/records.py), each of which first runs ``signoff sim
       signoff/budlna.toml model --corner CORNER`` and then sweeps the model
       with that corner's parameters
     - model bench, model sweeps and a two-tone transistor run at all four
       corners
   * - supply runs
     - ``signoff sim signoff/budlna.toml cm_ringdown --corner CORNER`` on
       copies of the deck with series inductance in the supply (see
       Recommended operating conditions)
     - cm_ringdown at all four corners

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
     - RF input, 50 Ohm differential. Both pins sit within 4 mV of 0 V DC,
       because Lin connects each of them to the 1 Ohm common-mode resistor at
       ltap.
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
     - inp to ltap, inn to ltap
     - 0.39 nH
     - 1.715 Ohm
     - core pins inp, inn and ltap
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
     - 1.05 nH
     - 4.618 Ohm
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
268.9 by 142.9 um (38421 um2) and bias 249.2 by 234.2 um (58356 um2).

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
     - ltap
     - (0, -6.8), TopMetal2
     - the centre tap of both Lin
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

Every figure in this datasheet was obtained with vdd fed from an ideal source
through 0.5 Ohm with no series inductance and vss tied directly to the bench
ground, which stands for a supply decoupled at the IP. The IP's own 20 pF of
cap_cmim decoupling holds vdd at RF. The input common mode stays damped with
series inductance in the supply as well. After a 1 mA, 20 ps kick into both
inputs (cm_ringdown bench, extracted core) it decays at 1.16 to 1.23 per ns
with 1 nH and 0.1 Ohm in each of vdd and vss, and at 1.10 to 1.16 per ns with
0.3 nH in vss alone, at each of the four corners (supply runs), against 1.52
to 1.60 per ns with the bench supply.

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
     - 0.9995 (slow_hot)
     - 0.9996
     -
     -
     - signoff run
   * - Enable time, en rising to the detector output within 10% of its
       final level (testmode bench)
     - 72.5 (fast_cold)
     - 91.1
     - 94.1 (slow_cold)
     - ns
     - signoff run
   * - Disable time, en falling to the detector output within 10% of its
       final level (testmode bench)
     - 29.6 (fast_cold)
     - 34.2
     - 35.2 (slow_hot)
     - ns
     - signoff run
   * - Output ripple with no input after start-up (startup bench)
     -
     - 0.0041
     - 0.011 (slow_hot, worst)
     - mV
     - signoff run

The start-up figures are given at typical and at the worst corner only. The startup
bench holds the bias core at zero current with the supply up and releases it,
which is harder than a supply ramp, because a ramp starts the loop by itself.
In the top bench the supply ramps from 0 to vdd in 50 ns, rst_n is released at
100 ns and start is pulsed at 120 ns. From there the whole circuit gave 18.97
dB of gain at 7 GHz at typical and 18.59 dB at slow_hot, the least of the four
corners, and latched pass with a count of 32 at every corner (signoff run).

Electrical characteristics
--------------------------

All figures are extracted but those marked model or schematic (see How the
figures were obtained), referred to a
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
     - 14.52 (slow_hot)
     - 15.28
     - 15.81 (fast_cold)
     - dB
     - at least 13
     - sparam, signoff and plots runs
   * - S21 at 7 GHz
     - 18.70 (slow_hot)
     - 19.23
     - 19.66 (fast_cold)
     - dB
     -
     - sparam, signoff and plots runs
   * - NF, greatest over 6.0 to 8.0 GHz
     - 3.22 (fast_cold)
     - 3.85
     - 4.41 (slow_hot)
     - dB
     - at most 4.5
     - noise, signoff and plots runs
   * - NF, greatest over the band, at 1.08 and 1.32 V and -40 and 85 C with
       typical, slow and fast devices and their passives
     - 3.13 (ff, 1.08 V, -40 C)
     -
     - 4.46 (ss, 1.32 V, 85 C)
     - dB
     - at most 4.5
     - noise, signoff run
   * - NF at 7 GHz
     - 2.68 (fast_cold)
     - 3.25
     - 3.73 (slow_hot)
     - dB
     -
     - noise, signoff and plots runs
   * - NF, greatest over the band, 10 mismatch samples at typical
     - 3.71
     -
     - 4.01
     - dB
     - at most 4.5
     - noise, signoff run
   * - S11, greatest over 6.0 to 8.0 GHz
     - -9.54 (typical)
     - -9.54
     - -9.26 (slow_cold)
     - dB
     - at most -8
     - sparam, signoff and plots runs
   * - Stability factor mu, least over 0.5 to 20 GHz
     - 1.64 (slow_hot)
     - 1.69
     - 1.74 (fast_cold)
     -
     - above 1
     - sparam, signoff and plots runs
   * - Input common-mode decay after a 1 mA, 20 ps kick into both inputs
     - 1.52 (slow_cold, fast_cold)
     - 1.53
     - 1.60 (slow_hot)
     - 1/ns
     - at least 0.5
     - cm_ringdown, signoff run
   * - Input P1dB at 7 GHz
     - -15.55 (slow_cold)
     - -12.67
     - -11.72 (fast_cold)
     - dBm
     - at least -22
     - compression, signoff and plots runs
   * - Input P1dB at 7 GHz, schematic
     - -18.18 (slow_cold)
     - -15.40
     - -14.29 (fast_cold)
     - dBm
     - at least -22
     - compression, signoff run
   * - Input IIP3 at 7 GHz, two tones 10 MHz apart at -30 dBm each, model
     - -9.20 (slow_cold)
     - -7.47
     - -7.47 (typical)
     - dBm
     - stretch, at least -10
     - model bench, signoff run
   * - Input IIP3 at 7 GHz, two tones at 6.95 and 7.05 GHz at -30 dBm each
     - -8.06 (slow_cold)
     - -6.74
     - -6.74 (typical)
     - dBm
     -
     - make model-linearity, records runs
   * - Supply power, enabled, clock running, 1.2 V, 27 C, typical only
     -
     - 29.37
     -
     - mW
     - at most 30
     - power, signoff run
   * - Test-mode detector shift, -25 dBm at 7 GHz, enabled against disabled
     - 306.4 (slow_hot)
     - 393.2
     - 504.7 (fast_cold)
     - mV
     - at least 30
     - testmode, signoff run

The S11 figures miss the stretch goal of -10 dB at every corner. The IIP3
stretch goal is met at every corner. The model's IIP3 is read on the model
with the corner's parameters, and the second IIP3 row is a transistor run of
the signal path with the extracted core, read from the third-order products
at 6.85 and 7.15 GHz. The compression bench holds the first level, -30 dBm,
for 10 ns, then steps the input in 1 dB steps of 3 ns, and refers the power
to the device pins. The gain changed by no more than 0.017 dB within the
last 2 ns of any level up to 1 dB of compression. Each follower tail is
driven from the opposite gain-stage output, so the follower can sink more
than its bias current into the load, which is why P1dB stands well above its
limit. The supply power is specified at the typical corner only.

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
(160 ns) is longer than the worst enable time above (94.1 ns at slow_cold).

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
#. Assert start (a rising edge). start is synchronised to clk by a chain
   that resets high, so a rising edge counts only after start has been
   sampled low by a rising edge of clk after rst_n is released. Keep start
   low for at least two clk periods after the release before you raise it
   (the top bench waits 20 ns). A start during a running test is ignored.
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
     - The test did not run or did not finish. Check clk and rst_n, and that
       start was low at a rising edge of clk after rst_n was released before
       it rose (step 3).

A fail means that the part did not show the required shift between enabled
and disabled under these conditions. It does not tell you which block failed.
The row behind this test requires a shift of at least 30 mV at every corner
before trim, and the signoff run gave 306.4 mV or more. In the testmode
bench, every decision was right at every corner and in each of 10 mismatch
samples at typical (signoff run), with vdd - vth = 0.15 V. The top bench, in
which the sequencer runs the test under co-simulation, applies vdd - vth =
0.10 V and latched pass with a count of 32 at every corner (signoff run).

.. figure:: plots/detector.png
   :width: 90%

   Detector output shift (enabled against disabled) against the available
   power of a 7 GHz tone at the four corners, model. Records run
   (``make model-detector``, which writes build/model/detector_curve.csv),
   drawn by ``make plots PLOTS=detector``. The dashed line is the 30 mV limit
   of the specification at -25 dBm.

The detector curve shows how much margin the test has. On the model, the
shift at -25 dBm is 420 mV at typical and 320 mV at slow_hot (records run),
against 393 mV and 306 mV of the testmode bench on transistors (signoff run),
which feeds the IP through a bench balun with 0.18 dB of loss. The shift
levels off above about -20 dBm, where the detector saturates, and falls to
38 mV at -35 dBm at slow_hot.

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

.. list-table:: Model against transistors at 7 GHz (model bench, signoff run)
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistor gain, extracted
     - gain_error_db
     - Model NF
   * - typical
     - 19.26 dB
     - 19.23 dB
     - 0.035
     - 3.29 dB
   * - slow_cold
     - 19.69 dB
     - 19.66 dB
     - 0.033
     - 2.85 dB
   * - slow_hot
     - 18.73 dB
     - 18.70 dB
     - 0.032
     - 3.79 dB
   * - fast_cold
     - 19.70 dB
     - 19.66 dB
     - 0.035
     - 2.72 dB

The model's noise is sized from a .noise run of the signal path with no
bench balun, so its NF at 7 GHz is close to the 3.25 dB of the noise bench at
typical, but it is a model figure and not the NF of the specification.
Sweeps too long for CI run on the model as make targets. ``make model-linearity`` gives P1dB and
IIP3 across the band at every corner (least model P1dB in band -16.95 dBm at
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
extracted, and the P1dB row on the schematic with its estimated wire loads
(signoff run). NF also holds at the twelve crossings of supply and
temperature with typical, slow and fast devices. The stretch goals are
printed and gate no release. The S11 stretch goal (-10 dB) is missed at every
corner (-9.26 dB at slow_cold), and the IIP3 stretch goal is met.

The specification's supply, temperature and passive ranges also allow
corners beyond the four above. These were run once outside CI on this tree
(doc/crossings.rst). There the input stage alone misses its own match row
(at most -8 dB) with bcs passives: -7.58 dB at ff, 1.08 V, 85 C and -7.96 dB
at tt, 1.2 V, 27 C. The whole IP's S11 holds at every crossing (-9.10 dB or
better), and every other row held.

The input stage cancels the noise of M1/M2 only in part, by choice. The
cancelling ratio reads about 0.35 at the gain-stage outputs, because full
cancelling read 0.6 dB worse NF at slow_hot on the extracted core of the
second cut.

S21 is not flat across the band. It peaks near 6.6 GHz and falls by about
4.0 to 5.6 dB to the band edges over the four corners, so the least S21 is
at 6 or 8 GHz.
