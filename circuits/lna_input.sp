* Noise-cancelling input stage

.subckt lna_input inp inn ltap cgp cgn csp csn vbcg vdd vss

* common-gate pair, capacitor cross-coupled
* 80 fingers at the vbcg density carry 1.7 mA, so gm1 (1 + A) + gmb with Lin's loss matches 25 Ohm a side
XM1 cgp g1 inp vss sg13_lv_nmos w=160u l=0.13u ng=80
XM2 cgn g2 inn vss sg13_lv_nmos w=160u l=0.13u ng=80
XCX1 inn g1 cap_cmim w=27.8u l=27.8u $ 1.2 pF, about four times Cgs1 of the extracted fingers
XCX2 inp g2 cap_cmim w=27.8u l=27.8u

* common-source pair, each with its own coupling capacitor
* 208 fingers carry 4.5 mA for gm3 near 55 mS; M3/M4 set the largest share of F - 1
XM3 csp g3 vss vss sg13_lv_nmos w=416u l=0.13u ng=208
XM4 csn g4 vss vss sg13_lv_nmos w=416u l=0.13u ng=208
XCC3 inp g3 cap_cmim w=75u l=75u $ 8.4 pF, the kit's largest single MIM, keeps 0.9 of the input on the gate against the extracted Cgs3
XCC4 inn g4 cap_cmim w=75u l=75u

* Cgd3 neutralisation
* The cross-coupled 0.2 pF cancels most of the Miller current of Cgd3 into the
* input node, which otherwise loads the match and returns M3's noise to it.
XCN3 csn g3 cap_cmim w=11.5u l=11.5u
XCN4 csp g4 cap_cmim w=11.5u l=11.5u

* gate bias from vbcg
* 1.5 kOhm keeps the enable recharge of the coupling capacitors within SETTLE
XRB1 g1 vbcg vss rppd w=0.5u l=2.8u
XRB2 g2 vbcg vss rppd w=0.5u l=2.8u
XRB3 g3 vbcg vss rppd w=0.5u l=2.8u
XRB4 g4 vbcg vss rppd w=0.5u l=2.8u

* common-mode damping at the Lin centre tap
* Both Lin return to ltap, so RCM carries the common-mode current and no differential
* current. In common mode CN3/CN4 add to Cgd3 against the inductive L3 loads, and the
* cross-coupled M1/M2 have almost no gm, so nothing else damps the input common mode.
* The bias does not copy the 3.4 mV that RCM takes off the M1/M2 sources, because the
* shared vbcg would raise the M3/M4 current with it.
XRCM ltap vss vss rppd w=200u l=0.5u $ 1 Ohm

* drain loads, in parallel with the off-core L1 and L3
* Both tanks peak near 6.3 GHz, below the gain stage's rising response, so the chain is flat across the band
XR1P cgp vdd vss rppd w=4u l=10.9u $ 720 Ohm
XR1N cgn vdd vss rppd w=4u l=10.9u
XR3P csp vdd vss rppd w=5u l=3.6u $ 200 Ohm damps the CS tank, which at 620 Ohm oscillated near 5.9 GHz at fast_cold
XR3N csn vdd vss rppd w=5u l=3.6u
.ends lna_input
