* Noise-cancelling input stage

.subckt lna_input inp inn cgp cgn csp csn vbcg vdd vss

* common-gate pair, capacitor cross-coupled
* 48 fingers of 2 um carry about 1 mA at the replica density, and gm1 (1 + A) + gmb
* with Lin sets the input match
XM1 cgp g1 inp vss sg13_lv_nmos w=96u l=0.13u ng=48
XM2 cgn g2 inn vss sg13_lv_nmos w=96u l=0.13u ng=48
* Cx is about ten times Cgs1, so the gate sees 0.9 of the opposite input
XCX1 inn g1 cap_cmim w=28u l=28u
XCX2 inp g2 cap_cmim w=28u l=28u

* common-source pair, each with its own coupling capacitor
* W3 = 3.33 W1 at the same density, so gm3/gm1 tracks at every corner
* the ratio is above 2.5 because the CS channel noise sets NF (gamma about 0.93)
XM3 csp g3 vss vss sg13_lv_nmos w=320u l=0.13u ng=160
XM4 csn g4 vss vss sg13_lv_nmos w=320u l=0.13u ng=160
* 3.7 pF against about 0.4 pF of Cgs3 keeps the coupling ratio near 0.9
XCC3 inp g3 cap_cmim w=50u l=50u
XCC4 inn g4 cap_cmim w=50u l=50u

* gate bias from vbcg
* 1.5 kOhm keeps the enable recharge of Cc3 near 5 ns
XRB1 g1 vbcg vss rppd w=0.5u l=2.8u
XRB2 g2 vbcg vss rppd w=0.5u l=2.8u
XRB3 g3 vbcg vss rppd w=0.5u l=2.8u
XRB4 g4 vbcg vss rppd w=0.5u l=2.8u

* drain loads, in parallel with the off-core L1 and L3
* R3 = 0.6 R1 with L3 = 0.6 L1, so gm3 Z3 = 2 gm1 Z1 across the band
XR1P cgp vdd vss rppd w=4u l=4.5u
XR1N cgn vdd vss rppd w=4u l=4.5u
XR3P csp vdd vss rppd w=5u l=3.4u
XR3N csn vdd vss rppd w=5u l=3.4u
.ends lna_input
