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
