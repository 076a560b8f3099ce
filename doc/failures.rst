Design failures
===============

Each note gives what was seen, its cause and the fix. Figures are from
schematic runs at the typical corner unless a corner is named.

Device noise of sg13_lv_nmos
----------------------------

The noise budget rests on the channel noise of the CS devices, so it was
measured first. A 240 um (120 x 2 um, L = 0.13 um) device at VGS = 0.55 V and
VDS = 1.15 V carries 3.93 mA with gm = 42 mS. A .noise run at 7 GHz of its
drain current into a short gives gamma = 0.70 for the channel term alone and
0.93 for the whole drain noise (channel, induced gate, junction and access
resistances) against 4 k T gm. The design uses 0.93, so W3/W1 was raised from
2.5 to 3.33.

Resistive gain-stage load
-------------------------

With 150 Ohm rppd loads at the gain-stage outputs, S21 peaked at 8.7 dB near
5.8 GHz. The output node carries about 250 fF, so its pole sat near 4 GHz. The
load is now 530 Ohm in parallel with an off-core inductor L5 that carries the
DC, tuned near 8 GHz.

Input-stage tanks tuned too high
--------------------------------

With L1 = 1.5 nH, the input-stage gain rose up to 10 GHz, because the drain
node holds only about 180 fF. L1 is now 3.0 nH, with L3 = 0.6 L1.

NF rising at the low band edge
------------------------------

NF read 5.8 dB at 6 GHz against 4.9 dB at 8 GHz with Lin = 0.45 nH, because the
input node resonated above the band and the CS gate saw less of the source. Lin
is now 0.75 nH.

Coupling capacitors too small
-----------------------------

The 0.6 pF gain-stage and 0.5 pF buffer coupling capacitors kept only 0.76 and
0.8 of the signal against the Miller and bootstrapped gate loads, about 2.7 dB
in all. Both are now 1.5 pF.

Strong shunt feedback
---------------------

Rf = 2 kOhm in the R-L feedback flattened S21 but took 3 dB of gain and 0.3 dB
of NF, because Rf loads the input-stage tanks and adds its own noise. Rf is
now 10 kOhm (6 kOhm on the CS side).

Buffer current source against its replica
-----------------------------------------

The first tail devices (256 um at L = 0.26 um) did not match the bias
replica (2.6 um fingers at L = 0.13 um), so each carried 10.3 mA and the IP
drew 43 mW. The tails now use the replica's fingers, 50 of them, for about
3.1 mA each.

Enable undefined at the operating point
---------------------------------------

In the .sp and .noise benches, lna_en sat at 0.37 V, so the input stage was
half biased. The co-simulated sequencer has not run at the operating point,
and its bridge drove its unknown level. The wrapper now selects lna_en with a
kit mux from the en pin unless the RTL's running flag is high, and an unknown
running flag reads as low.

One co-simulation a deck
------------------------

A second analysis in one deck failed with "This VVP simulation has already run
and can not be reused". Benches that need the bench balun's loss now run their
main analysis first and then load benches/balun_loss.cir, which holds no
co-simulation, for the loss.

Resistor temperature in .noise
------------------------------

A 50 Ohm source given temp=16.85 in a bench at 85 C did not read as 290 K (a
matched resistive load read 3.40 dB, not 3.01 dB). The noise bench no longer
relies on instance temperatures. It rescales the per-device contributions of
the source and the input balun by 290 K over the corner temperature.

Output balun in the NF reading
------------------------------

The attenuator case read 7.825 dB against its 7.656 dB loss, because the
output balun's noise after a lossy device counted against it. The output balun
and the load are now taken out as receiver noise, and the case reads 7.655 dB.

Slow enable of vbcg
-------------------

The first test-mode run on the whole IP read an enable settling time of
160 ns, as long as SETTLE. The vbcg replica was fed with about 37 uA, while
enable has to charge about 10 pF of gate coupling (Cx and Cc3 of both sides)
by 0.5 V, so the line slewed. The replica and its feed are now eight times
wider at the same density, and settling reads 56 ns at typical.

Detector replica of another length
----------------------------------

The same run read a shift of 17 mV with 116 mV peak on each detector gate.
The vbdet replica was an L = 0.13 um device while the detector pair is
L = 1 um, so the pair ran far above its intended current and det sat near
vdd. The replica now has the pair's length and density, and the shift reads
330 mV at typical.

Noise split counted resistors twice
-----------------------------------

The first per-device table of the noise bench summed to more than the F - 1
that the bench itself reports (1.98 against 1.54 at 7 GHz, typical). ngspice
writes a resistor's total noise and its thermal part under two names, and the
table took both. tools/noise_table.py now keeps only the totals, and its sum
equals the bench's F - 1 to three decimals.

Multi-finger devices under-read gate capacitance
------------------------------------------------

The first extraction of the re-sized input stage read S21 at 7 GHz 4.6 dB
below its schematic (9.8 dB against 14.4 dB, sparam at typical). Magic writes
each gate finger as a device of its own, and the kit model of a single 2 um
finger carries more overlap capacitance than the same finger inside a
multi-finger device. In a scratch deck at 0.52 V of gate, one finger read
2.95 fF of gate capacitance, a 20 um single finger 3.03 fF per 2 um, and a
10-finger or 100-finger device only 2.16 to 2.23 fF per finger. The extracted
input node then carried 1.82 pF a side and the CS drain 0.93 pF, against 1.3
and 0.67 pF on the schematic. The design is now tuned on the extracted core,
and the schematic sizes only set the layout.

Per-finger netlists too slow for the transient benches
------------------------------------------------------

The extracted lna_input of that cut held 606 finger devices and the bias 164
(582 and 339 in the landed core), and one
.sp run of the whole IP took 14 s against 1 s on the schematic. The top and
testmode benches would have exceeded the CI time. tools/merge_fingers.py joins
the fingers of each device into one instance with m = fingers and the mean
junction areas, which keeps every finger's own model. It read the same S21,
S11 and cancelling ratio as the finger-by-finger netlist to the printed digits
(scratch .ac deck at typical), in 1.0 s against 12.7 s.

Cancelling ratio measured at the drains
---------------------------------------

The first operating-point measurement took k at the input-stage drains. Once
the CS-side gain devices were made wider than the CG-side ones, the two paths
reached the gain-stage outputs with unequal weights, and the drain ratio no
longer told where M1's noise cancels. The measurement now finds both path
weights from two differential drain injections and reports k at outp2 - outn2.

Resistor edits lost in the tuning runs
--------------------------------------

The first round of tuning runs on the extracted core edited the tank resistors
by pattern, and the pattern missed the rppd lines, whose model name stands
after the bulk node. R1 and R3 stayed at 309 and 190 Ohm through those runs.
The runs after the fix found that larger tank resistors raise both the band
edges and the noise margin at slow_hot (S21 least 13.25 dB, NF worst 4.75 dB
with 800 and 500 Ohm, against 12.35 and 5.43 dB with 309 and 190 Ohm).

Constant gm from the wrong device
---------------------------------

With the second-cut input devices, gm3 read 13% low at slow_cold and
slow_hot and 13% high at fast_cold (operating points of the whole IP,
schematic), and with I0 alone it fell 28% at slow_cold. The constant-gm core
used L = 0.5 um devices, and its property does not carry over to the
L = 0.13 um input devices. The core is now built from input devices of the
same length and finger, and gm3 moves only with the bias resistor (gm3 R
within 3% of typical at every corner).

Short-channel core at unequal VDS
---------------------------------

The first L = 0.13 um core moved gm3 by 25% either way. Its two devices sat at
0.53 V and 0.44 V of VDS, and the VDS dependence of short devices shifted the
threshold by a good part of the 75 mV across the degeneration resistor. L = 0.5 um
cascodes now hold both core devices near 0.2 V.

Diode replica against devices near vdd
--------------------------------------

gm3 was 7.4% lower at slow_cold than a replica at the same VDS gave, because
the diode-connected replica sat at VDS = VGS while M1 and M3 sit near vdd.
The replica drain is now held 0.26 V below vdd by a servo amplifier that
compares it with I0 through matched rppd units.

Servo amplifier faults
----------------------

The first servo pair ran in triode with 2 um PMOS loads, an L = 0.26 um pair
left a 38 mV offset from unequal VDS, and uncascoded tails ran 20% above I0/2.
The pair is now L = 1 um with wider loads and cascoded tails. At enable the
replica drain sits at vdd, the pair's device on that side went into triode,
and vbcg charged at 120 uA instead of 420 uA, so a fixed 8 I0 feed now
charges vbcg and the servo only pulls down. A 10 uA step first overshot 135%
with the gate-bias lines and oscillated without them, because the lines look
like 375 Ohm at high frequency. 4 kOhm of pair degeneration, L = 0.5 um mirrors
and 3.75 pF on vbcg damp it at all four corners.

Feed kick at disable
--------------------

The testmode settling time rose to 73.5 ns at typical and 94.4 ns at
slow_hot. At disable the switched-off feed drain rose to vdd and coupled
65 mV into pcore, and every bias output recovered over about 200 ns. The feed
now flows into a dummy diode while vbcg is off, and settle_ns reads 57.8 ns
and 52.2 ns (schematic, first-cut signal path).

Start-up bench with one analysis
--------------------------------

An operating point followed by a transient failed with "This VVP simulation
has already run", and a second budlna in the same deck failed on the
co-simulator's input counts. The startup bench therefore compares the IP's
bias, held at zero current and released, with a separate bias block on its
own supply that starts in its operating state.

Buffer tail against its diode replica
-------------------------------------

The buffer tail current reads 15.4% low at slow_hot and 16.2% high at
fast_cold, because M11 sits at VDS = outp, which follows vdd, while its
replica sits at VGS. M11/M12 and the replica at L = 0.26 um gave 13.7% and
14.6% in a trial. The tail now has a servo whose replica sits at the output's
VDS (see "Later stages' gm at hot").

Later stages' gm at hot
-----------------------

S21 read 12.34 dB and NF 4.69 dB at slow_hot on the extracted core. The
schematic operating points (make gm-table) showed gm at slow_hot against
typical of -7% in M1 and M3, -14% in M5 and M7 and -15% in M9. vbgain was
half I0 and half the VGS/R current Iv, vbsink mostly Iv, and both replicas sat
at VDS = VGS while the gain-stage drains sit at vdd and the tails at the
output's 0.3 to 0.5 V, so every supply and temperature step moved their
currents through DIBL as well. Holding the gain stage and follower at their
typical gm with ideal bias voltages gave 13.52 dB and 4.54 dB.

The bias now gives each stage a servo like the vbcg one: the replica's drain
sits where the stage's drain sits, and a long NMOS mirror off the PMOS mirror
sets its target current. The gain stage's target mixes 1.5 I0 with Iv/2, and
its replica runs at the gain-stage density. The tail's replica sits under a
replica follower, so its drain is at the output level, and its target is Iv,
which rises in the cold where the follower needs current for P1dB. The tail
devices moved to L = 0.26 um. Gain-stage current rose from 0.93 to 1.10 mA
(M5) at typical, so gm5 at slow_hot is now above the old typical value.

Three trials came first. Constant gm from I0 alone at the gain stage and
follower gave 12.0 dB of S21 at slow_hot and 11.8 dB at slow_cold, because
the gain stage sits at 19 uA/um against the reference's 8 uA/um and its gm
fell 20% with I0 at slow_cold. Gain-stage devices at the input devices'
density (88 and 104 um) held gm within 9% at every corner, but their Miller
and gate capacitance took 2.5 dB of S21 at 7 GHz and the tuner found no better
than 11.3 dB at slow_hot. A tail at L = 0.39 um raised its current at slow_hot
but left P1dB at slow_cold at -21.76 dBm.

Bias reference mismatch
-----------------------

nf_mismatch spread with sigma 0.21 dB at typical. Single-group runs of the
noise bench with mismatch switched off elsewhere (mm_ok=0 on the extracted
bias) named three sources: the constant-gm pair (a 4u unit against about
74 mV of degeneration), the copy of the 4u core device that set the vbcg
target current, and the servo tails, also 2u copies at L = 0.13 um. The core
is now K = 16 with an 8u unit (about 110 mV across 3.4 kOhm), the PMOS mirror
units are twice as wide so that the cascodes keep their VDS at slow_hot, and
the target currents and servo tails come from one long NMOS diode in strong
inversion. With the new servos in place the largest single groups were the
core pair and the vbcg servo's output mirror (4u at L = 0.5 um, in weak
inversion), each about 0.05 dB alone; that mirror is now 4u at L = 2 um.

Servo offset from the output mirror
-----------------------------------

After the output mirrors of the three servos moved from L = 0.5 um to L = 2 um,
gm1 at typical rose from 20.4 to 22.5 mS and the IP drew 27.4 mA. The weak
inversion mirrors had run about 8% away from their ratio, which the drain
resistors of the replicas had been trimmed against. The replica drain
resistors were trimmed again (XRd1 4.1 um, XRgd 5.7 um, XRtd 8.15 um), and gm1
at slow_hot now reads -4% against typical instead of -8%.

Replica follower latch
----------------------

With the tail servo added, slow_cold settled with vbsink at 1.07 V and both
outputs at 2 mV. XMbuf, which sets vbbuf, mirrored vbsink, so a rising vbsink
pulled vbbuf down and cut the replica follower's current, which the servo
answered by raising vbsink again. XMbuf now mirrors the long diode that
carries Iv.

Screen passing a 10 dB weak part after the retune
-------------------------------------------------

With the retuned signal path, model/typical.params regenerated from the block
runs (make model-params) gave the sequencer bench one failure: the model with
its gain 10 dB low passed the built-in test with count 32. The 7 GHz gain at
typical had risen from 16.2 to 17.8 dB, so a 10 dB weak part put about 1.5
times the old detector shift on det. The detector's coupling capacitors are
now 160 fF instead of 300 fF, which takes about 1.6 dB off the RF at the
detector gates, and the bench reads failures 0 again. The screen itself is
unchanged otherwise.

No operating point at slow_cold_bcs
-----------------------------------

The noise and compression decks found no operating point at ss, 1.08 V, -40 C
with bcs passives ("timestep too small" after gmin and source stepping). Plain
op runs of scratch copies of the decks stalled in gmin stepping at 2.5 to
3.3 uS in every failing case, and stepping rshunt with nodesets showed two
branches: below 367.5 kOhm the bias core carried 0.15 uA in XMref while the
PMOS mirror carried 16.5 uA, with the start-up's sense node at 0.64 V and the
kick off. The start-up sensed pcore alone, so current that reached pcore
from the shunts hid the zero-current state, and that branch ended in a fold
from which the whole IP had to jump in one Newton step. Near the corner 3 to
4 of 35 supply and temperature points failed in each of the noise,
compression and sparam decks. The start-up now compares half of XMref's
current with one PMOS mirror unit and kicks pcore while the core lags. With
that start-up in scratch copies of the previous extracted bias, the same 35
points all converged. On the present bias the noise and compression decks
run at slow_cold_bcs (make crossings). The comparator latch's three DC
states, which made the jump harder, are left as they are.

Drawn core wiring
-----------------

The first extraction gave 220 fF from csp to vss and 66 fF from cgp to inp,
because every drain and source finger rose on a long Metal2 strip to the
wiring channel, side by side. Local Metal3 bars below the active area with one
stub per terminal brought these to 113 fF and 28 fF. With one track order in
every channel the p nets carried 7 to 10% more wiring than the n nets, so the
halves of the track order now swap from one channel to the next. XRcgloss
(rppd 0.25 um long) was below the kit's 0.5 um minimum, which the PCell
clamps without notice, so the layout script refuses such a resistor and the
netlist now uses 0.5 um.

Noise figure and S21 at slow_hot
--------------------------------

NF and S21 on the extracted core missed their rows at slow_hot in the first
three attempts, each tuned on the extracted core with the per-device table in
the loop (sparam and noise benches at typical and slow_hot). The fourth, which
changed the bias rather than the signal path, meets both:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF worst, typical
     - NF worst, slow_hot
     - S21 least
   * - 1
     - The plan's second-cut sizes (M1 150 um, M3 450 um, Cgd3 neutralised,
       equal gain-stage weights) with Lin at 0.40 nH and the first cut's tanks
     - 5.34 dB
     - not run
     - 8.3 dB (typical)
   * - 2
     - Cascoded M3/M4 (cascode 0.4 to 0.8 of W3), neutralisation dropped,
       inductors and weights retuned, tank resistors held at 309 and 190 Ohm
     - 5.15 dB
     - not run
     - 12.6 dB (typical)
   * - 3
     - Tanks staggered below the gain stage, CS-side gain devices 1.2 times
       the CG side, tank resistors of 720 and 200 Ohm (the landed cut)
     - 4.08 dB
     - 4.69 dB
     - 12.34 dB (slow_hot)
   * - 4
     - Every stage biased through a replica servo at its own drain voltage
       ("Later stages' gm at hot"), L1, L3, L5 and Lin retuned by a
       Nelder-Mead search on S21, NF and S11 at slow_hot and slow_cold, and
       the detector coupling narrowed (the present design)
     - 3.87 dB
     - 4.32 dB
     - 14.01 dB (slow_hot)

In the third attempt the CS pair alone added 0.38 to 0.70 to F - 1 (make
noise-table), near its bound of gamma / (gm3 Rs), because the extracted
fingers carry 2.4 fF of overlap each and gm3 at 4.5 mA is only about 55 mS.
The fourth attempt leaves the input stage as it was. What moved was gm at hot
in the later stages, which took the gain-stage term at 8 GHz and slow_hot from
0.63 to 0.49 and raised S21 there by 1.7 dB (doc/noise_split.txt). With full cancelling (M1/M2
adding 0.05 to F - 1), the same search read 4.69 dB at typical and 5.28 dB at
slow_hot, so the landed cut cancels M1's noise only partly (k = 0.33 at the
outputs) and M1/M2 still add 0.13 to 0.18 to F - 1.

Oscillation at fast_cold
------------------------

The top bench read 12.1 dB of 7 GHz gain at fast_cold against 17.2 dB from the
compression bench at the same corner, and the input swung 0.43 V peak to peak
under a -25 dBm tone. A scratch transient at fast_cold with the tone, the
clock and en raised at 30 ns oscillated near 5.9 GHz within 260 ns, while the
.sp benches and the startup bench saw nothing. The CS tank, with 620 Ohm of
rppd on 0.9 pF, sat just above 5.9 GHz, where its inductive drain impedance
and the Miller path through Cgd3 and the neutralising capacitors give the
input a negative resistance. R3 is now 200 Ohm. The same transient then
settles (0.016 V peak to peak at the input), and NF and S21 moved by less than
0.07 dB at typical, slow_hot and fast_cold (sparam and noise benches).

Model
-----

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - The first detector run (bias, detector and comparator, ten 60 ns steps at 7 GHz) took 4.5 minutes, and four 55 ns steps still took 86 s a corner.
     - The 60 devices of the bias block were solved at every picosecond step, and each step needs about four filter time constants.
     - The bias runs only in an operating point (detector_rest.sp), the transient holds vbdet at the value that it gives and checks that det and detref rest at the same levels within 2 mV, and four steps suffice for the law: 25 s.
   * - The model compiled, and vvp then stopped with a segmentation fault while reading the parameter file, or printed operand width errors.
     - In Icarus 13 an int declared inside a for loop of an automatic function crashes vvp, and a case statement on a string compares with the wrong width.
     - The loop variable is declared at the top of the function, and the names are compared in an if chain.
   * - Icarus stopped with "Unable to bind variable PARAMS" when the testbench passed its parameter file to the model.
     - Icarus 13 cannot pass a parameter declared as string from one module to another.
     - PARAMS is an untyped parameter.
   * - signoff printed figures such as signoff_header=none for a first command bench that echoed its environment.
     - signoff reads name=value in a command's output as a figure.
     - The bench's progress lines carry no equals sign.

Sequencer bench and flow
------------------------

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - lna_en stayed unknown in the stopped-clock case of the sequencer bench
     - rst_n started low at time zero, so the flops never saw a falling edge
     - the bench starts rst_n high and pulls it low
   * - ABC synthesised the sequencer for a clock period of 0
     - the platform reads the period from clk_period, and the SDC used another name
     - rtl/sequencer.sdc sets clk_period, so ABC gets 10000 ps
   * - the bench's low-gain instance did not compile
     - its name, weak, is a SystemVerilog keyword
     - renamed low_gain
   * - a mutant that restarted the timer on a start during a run passed
     - the first start-during-run case landed outside the enabled count
     - the bench puts a start in the middle of each of the four phases

RF floorplan of the input stage
-------------------------------

The redrawn input stage was first a single row of M1/M2 islands on each
half, in ABBA order, with the gate and drain tracks of both devices above the
row. Each row below was found with the wiring table of ``make wiring`` and with
sparam and noise runs at typical on copies of the merged netlist with chosen
capacitor pairs removed. The figures are from the extracted core at typical
with the previous inductors, unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - S21 least 8.46 dB and NF greatest 8.18 dB; removing the cgp-g1 and
       cgn-g2 capacitors alone gave 13.16 dB and 4.90 dB
     - 205 fF from cgp to g1: gate and drain risers alternated at the finger
       pitch for 6 to 14 um, and the drain risers ran under both 6 um gate
       tracks
     - one drain riser at the middle of each island and a gate riser at each
       end (66.7 fF), then the tracks swapped so the drains come first
       (45.6 fF, S21 12.12 dB, NF 5.63 dB)
   * - cgp-g1 still 45.6 fF and g1-g2 83 fF
     - with both devices in one row, the risers of one device cross the
       other device's tracks, and every gate riser crosses the drain tracks
     - two rows a half, each of one device, so M1 and M2 form a cross-quad;
       each row has its gate bus on one side and its drain track on the other,
       and its sources go straight up to the strap over it. cgp-g1 fell to
       3.2 fF, S21 14.11 dB, NF 4.35 dB before the retune
   * - one TopVia1 per island, XM1.s 0.53 Ohm from the pin
     - the array kept the 0.42 um TopMetal1 enclosure inside each island's
       Metal5 plate
     - the strap's TopMetal1 encloses the cuts, so six TopVia1 fit in each
       island (Metal5 enclosure 0.1 um), 0.38 Ohm
   * - 0.17 Ohm from the inp label to the CC3 plate
     - the label sat on a 2.5 um TopMetal1 strap, and the 1.1 Ohm TopVia2 cuts
       along it act as a ladder with about 0.12 Ohm at its end
     - the inputs are labelled on the TopMetal2 doubling, 0.063 Ohm
   * - inp/inn wiring 1.056 to 1.068 p/n, and inp-cgn 6 fF against inn-cgp
       under 2 fF
     - the strap crossing spanned the whole strap height, so inp lay over
       both drain crossings at the centre and inn over neither
     - the straps cross in a band at the row's height above the drain tracks
       (1.011)
   * - cgp/cgn wiring 1.026 p/n
     - the rising drain climbs on Metal4 past both gate buses of one half,
       the falling drain on its Metal5 bridge past the other half's buses
     - Metal4 under the falling drain's bridge above the lower track
       (0.996)
   * - Metal4 and Metal5 on the gate buses took g1 from 0.57 to 0.44 Ohm but
       inp-g1 from 27.7 to 42.5 fF and NF +0.06 dB
     - the doubled bus sits 0.25 um from each island's source stack
     - left out; the buses are Metal2 and Metal3
   * - inp 120 fF, 27.7 fF of it to g1 and 36 fF to cgp
     - the source stacks reached 0.25 um from the gate bus, and the strap's
       TopMetal1 covered the gate poly and the drain track
     - the stacks stop 0.54 um short of the bus, and TopMetal2 alone bridges
       the drain track (inp 106.6 fF, g1 71.2 fF)
   * - M3/M4 gate wiring 383 fF, 152 fF of it g3-g4
     - the A gate risers ran 0.3 um from the B risers and crossed under the
       6 um B track
     - B gates stack in place to a TopMetal1 track, the A risers rise to a
       4 um Metal3 to Metal5 track, CC3 lies over its track, and the gate
       contacts shrink to two rows with one Via1 each (g3 187 fF, g3-g4
       14 fF)
   * - g3/g4 branch to CN3 at 1.06 Ohm
     - Metal3 and Metal4 left out under CC3, where the plate carries the
       current
     - Metal4 kept under the plate (0.37 Ohm)
   * - the extracted netlist would not simulate ("device already exists")
     - the resistor units of a drawn array all took the schematic name in
       tools/merge_fingers.py
     - the name goes to one unit, the others keep their extracted names
   * - cgp/cgn wiring still 1.020 p/n, and NF at slow_hot 0.03 dB worse with
       the Metal4 under the bridge
     - the added Metal4 loaded cgn instead of unloading cgp
     - both drains climb on Metal5 at the centre, with a short Metal4 foot on
       each (1.018, NF at slow_hot 4.44 dB)
   * - NF greatest at slow_hot 4.40 to 4.45 dB against 4.32 dB on the
       previous layout, at every tune tried
     - the band-edge NF is set by the tuning, which removing single
       capacitor pairs moved but did not lower; the input node carries the
       islands' extra source diffusion
     - retuned (Lin 0.39 nH, L1 2.15 nH, L3 0.80 nH, L5 1.45 nH), with the
       7 GHz gain held within 0.4 dB of the previous tune for P1dB and the
       test screen
   * - the core plot failed with "no port labels on layer 50/2"
     - tools/plots.py read the labels from the Metal4 pin layer, where the
       previous script put every port
     - it reads the labels of every text layer
   * - with the wiring resistance in place, NF at slow_hot read 4.68 dB
       (Magic's RC extraction) and 4.02 dB at typical against 3.89 dB
       (make wiring-cost)
     - the sign-off extraction is capacitance only; the cost comes mostly
       from inp/inn (0.13 dB before the TopMetal2 pins) and the drain tracks
       (0.06 dB)
     - listed as rf_resistance in signoff/pending

Tools of the wiring budget
--------------------------

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - the resistance to a wide port was counted to its centre
     - KLayout's square counting takes a polygon port as a point at its
       centre
     - every port is cut out of its conductor and joined to it by points
       along the edges where they touch, and the cuts land on a port or on
       a point of their conductor
   * - the cost run stopped on the copy with the wiring resistance
     - signoff sim exits 1 when a row misses its limit
     - tools/wiring_cost.py takes the figures of a run whose only failure is
       a missed row
   * - build/extracted held the RC netlist after an RC trial
     - signoff extract with parasitics = "rc" writes where the sign-off
       extraction does
     - make extract runs again after an RC trial

Bias block floorplan
--------------------

.. list-table::
   :header-rows: 1

   * - Seen
     - Cause
     - Fix
   * - LVS kept an end dummy of a finger block as a device of its own
     - LVS drops a dummy only when its gate is on its strips' net, and the
       end dummy's gate sat on the block's gate strap
     - an end dummy off the gate net stays out of the strap and its gate is
       tied to its outer strip
   * - the start-up fault no longer matched the drawn bias
     - the fault removed XMkick from the netlist but not from its row
     - the fault's patch removes it from the row too, with an equal space so
       the rest of the row keeps its place

Input common mode and P1dB on the schematic
-------------------------------------------

The compression bench had never run on the schematic. When it did, with the
schematic's multi-finger devices and no wire loads, the gain at 7 GHz fell
from 21.7 to about 10 dB within 20 ns at every corner, and the supply current
rose from 25 to 45 mA. The input common mode was oscillating near 6.3 GHz.
The cm_ringdown bench, which kicks both inputs with 1 mA for 20 ps behind
the bench balun, read a growth of 0.70 per ns on that schematic at typical.
With the estimated wire loads of circuits/lna_input.wires the same kick
decayed at only 0.11 to 0.25 per ns (slow_cold to fast_cold), and on the
extracted core at 0.32 to 0.48 per ns. With 1 nH and 0.1 Ohm in each of vdd
and vss it grew on the extracted core too (0.09 per ns at typical).

The differential S-parameters cannot see this mode. In common mode CN3/CN4
join each CS gate to a drain that moves with its own, so they add to Cgd3
instead of cancelling it, and against the inductive L3 loads this Miller
path gives the input node a negative conductance. The cross-coupled M1/M2
see almost no gate-source voltage in common mode, so they give no damping,
and Lin tunes the node. Without CN3/CN4 the kick decayed at 0.53 per ns on
the schematic without wire loads, but S11 rose to -4.2 dB and NF by 0.15 dB (extracted,
typical), so the neutralisation stays. Both Lin now return to ltap, a 1 Ohm
rppd to vss inside lna_input, which carries the common-mode current and no
differential current. The kick then decays at 1.32 to 1.38 per ns on the
schematic with its wire loads and 1.55 to 1.61 per ns extracted, and at 1.03
per ns with the supply inductance above (typical, extracted). RCM takes
3.4 mV off the M1/M2 sources, so Zin at 7 GHz rose from 23.2 to 24.8 Ohm and
NF from 3.887 to 3.911 dB at typical.

With the oscillation gone, P1dB on the schematic with its wire loads read
-22.79 to -23.24 dBm against -22 dBm. The schematic's tanks sit higher than
the extracted core's, so its gain at 7 GHz is 20.4 to 21.2 dB against about
18 dB extracted. The fundamental at each stage output showed the input stage
and the gain stage linear to -14 dBm, and the follower compressing once its
load current passed the 2.75 mA of its tail. These were tried, at typical
unless named:

- A lower gain-stage load (R5 from 1 kOhm to 440 Ohm) lowered S21 evenly
  across the band, from 14.86 to 13.19 dB at its least, so it gives no P1dB
  without the S21 row.
- Each tail driven by the opposite gain-stage output through 0.18 to 1.5 pF,
  with L5 unchanged, compressed by under 1 dB up to -14 dBm, but the tail's
  0.64 pF gate detuned the L5 tank and took 2 to 7 dB off the gain at 7 GHz
  on the schematic.
- A small helper device on each output, driven from the opposite side and
  biased near threshold, held the gain within about 1 dB up to -14 dBm, but it
  needs a bias of its own that tracks the threshold over the corners.
- The tail driven through 0.18 pF (about a fifth of the opposite swing) with
  L5 retuned from 1.45 to 1.05 nH keeps the band of the previous tune and
  reaches past the tail current. P1dB reads -14.67 to -18.29 dBm on the
  schematic and -12.17 to -15.77 dBm extracted, S21 at its least 14.36 dB at
  slow_hot against 14.24 dB, and mu at least 1.60 against 1.46. NF at
  slow_hot reads 4.449 dB against 4.437 dB, with RCM. This is the design now,
  with the follower tails at 35 fingers since the next note.

The compression bench read its first level 1 ns after the operating point,
where the circuit had not settled. At slow_cold that step read 0.07 dB high
and moved P1dB by 0.3 dB against a run with 10 ns levels. The bench now
holds the first level for 10 ns, and prints the gain's change within each
level (gain_drift_db), which the p1db_settling rows hold under 0.05 dB.

Bias current at the high supply
-------------------------------

NF read 4.53 dB at ss devices, wcs passives, 1.32 V and 85 C against 4.5 dB
(nf_supply_temperature row, extracted core), and 4.45 dB with typical
devices there. The gm bench on the schematic showed every stage carrying
less current at 1.32 V than at 1.08 V: M3 3.8% less at slow process and 85 C,
and 2.6 to 3.2% less at the other corners. The noise split moved with it at
6 GHz, where the band's NF is greatest at 1.32 V (M3/M4 +0.030, gain stage
+0.032 and M1/M2 +0.013 in F - 1).

The operating points of the vbcg servo (schematic, ss, 85 C) gave two causes:

- The servo's tails carried 6.5% more current at 1.32 V, because their VDS
  follows the input common mode and so the supply. The output mirror holds
  XMinb at the feed current, so the extra current had to leave through XMina,
  and the 4 kOhm between the tails turned that into an input offset that
  moved by 16 mV (cg_drain against target). XMinb also sits in triode, at
  0.15 V of VDS, which added to the offset.
- The replica sits 0.27 V lower in VDS than M1/M3, where the short-channel
  DIBL of sg13_lv is steeper. A 24 um device at vbcg gains 14.8% from 0.80 to
  1.04 V of VDS against 11.7% from 1.06 to 1.30 V, so the servo holds the
  replica while M1/M3 lose about 2.2%.

These were tried on the schematic (change of the M3 current from 1.08 to
1.32 V at ss, 85 C):

- 0.4 kOhm between the tails of every servo: -1.2%, but the vbcg loop's
  phase margin fell from 75 to 33 degrees at fast_cold (loop gain by
  injection at the replica gate).
- Half the replica and target drops, with 0.4 or 4 kOhm between the tails:
  -8.7 to -12.3%, because XMinb went further into triode.
- Tails four times longer and wider, pull mirrors three to six times wider,
  a second diode load on XMina, and shorter target sinks: -3.0 to -7.5%.

The degeneration now follows each loop's phase margin: 2 kOhm in the vbcg
servo (54 degrees at fast_cold), 1 kOhm in the vbsink servo (75 degrees) and
0.4 kOhm in the vbgain servo (over 100 degrees). M1/M3 then lose 2.3% and the
gain stage and follower about 1.2%, and NF at the failing crossing read
4.51 dB. The rest of the margin comes from the replica's source resistor,
which now stands for the 1 Ohm tap resistor as well as Lin's loss, so M1/M2
regain the current that the tap took (NF 0.05 dB lower at every corner,
0.64 mW more), and from the follower tails at 35 fingers instead of 42
(2.3 against 2.75 mA, 1.1 mW less), which the cross-driven tails allow. A
lower Lin (0.38 nH) improved S11 but moved the 6 GHz NF up at 1.32 V
(4.52 dB), so Lin stays at 0.39 nH.

Input match at the bcs crossings
--------------------------------

`make crossings` on this tree read the input stage's own match at -7.58 dB
at fast_hot_bcs and -7.96 dB at typical_bcs, against the -8 dB of the core's
input_match row. The tree before the Lin tap resistor read -7.70 and
-8.12 dB on the same bench, so fast_hot_bcs was already missed there and had
not been run. The bcs passives raise the constant-gm current by about 8%, so
gm1 is high and Zin at 7 GHz low (21 to 22 Ohm). At typical_bcs, the vbcg
replica's copy of the tap resistor moved the match by 0.12 dB and L5 at
1.05 nH by 0.10 dB; a Lin of 0.385 nH won 0.13 dB back but raises NF at ss,
1.32 V and 85 C towards 4.5 dB. Both cases are listed as
input_match_crossings in signoff/pending.
