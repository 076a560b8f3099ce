* Combining gain stage

.subckt lna_gain cgp cgn csp csn outp2 outn2 vbgain vdd vss

* summing devices
* The CS side is wider because the CS drain carries about three times the
* capacitance of the CG drain, so its tank gives less voltage per unit of M1
* noise current. 30 against 25 fingers weighs the CS path 1.19 times the CG
* path at the outputs. Both together carry the budget's 2 mA a side.
XM5 outn2 g5 vss vss sg13_lv_nmos w=50u l=0.13u ng=25
XM7 outn2 g7 vss vss sg13_lv_nmos w=60u l=0.13u ng=30
XM6 outp2 g6 vss vss sg13_lv_nmos w=50u l=0.13u ng=25
XM8 outp2 g8 vss vss sg13_lv_nmos w=60u l=0.13u ng=30

* gate coupling from the input-stage drains
* 1.5 pF keeps 0.9 of the drain swing on the gate of M5
XCC5 cgp g5 cap_cmim w=32u l=32u
XCC7 csn g7 cap_cmim w=32u l=32u
XCC6 cgn g6 cap_cmim w=32u l=32u
XCC8 csp g8 cap_cmim w=32u l=32u

* gate bias from vbgain
* 5 kOhm loads the tuned input-stage nodes far less than R1
XRB5 g5 vbgain vss rppd w=0.5u l=9.5u
XRB7 g7 vbgain vss rppd w=0.5u l=9.5u
XRB6 g6 vbgain vss rppd w=0.5u l=9.5u
XRB8 g8 vbgain vss rppd w=0.5u l=9.5u

* R-L shunt feedback from each output to both gates that drive it
* Lf raises the loop impedance with frequency, which flattens the gain.
* 14 kOhm is weak feedback, because a stronger loop costs more NF than it
* gains in flatness. The CS-side resistor is 0.65 of the CG-side one.
XCF5 outn2 f5 cap_cmim w=26u l=26u
XLF5 f5 h5 inductor ind=3n
XRF5 h5 g5 vss rppd w=1u l=55.6u
XCF7 outn2 f7 cap_cmim w=34u l=34u
XLF7 f7 h7 inductor ind=1.8n
XRF7 h7 g7 vss rppd w=1u l=36.3u
XCF6 outp2 f6 cap_cmim w=26u l=26u
XLF6 f6 h6 inductor ind=3n
XRF6 h6 g6 vss rppd w=1u l=55.6u
XCF8 outp2 f8 cap_cmim w=34u l=34u
XLF8 f8 h8 inductor ind=1.8n
XRF8 h8 g8 vss rppd w=1u l=36.3u

* output loads
* 1 kOhm in parallel with the off-core L5, which carries the DC, so outp2 sits at vdd
XR5P outp2 vdd vss rppd w=6u l=22.7u
XR5N outn2 vdd vss rppd w=6u l=22.7u

* estimated wire loads
CWOP outp2 vss 20f
CWON outn2 vss 20f
CWG5 g5 vss 5f
CWG6 g6 vss 5f
CWG7 g7 vss 5f
CWG8 g8 vss 5f
.ends lna_gain
