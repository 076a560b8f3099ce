* Combining gain stage

.subckt lna_gain cgp cgn csp csn outp2 outn2 vbgain vdd vss

* summing devices
* 36 fingers of 2 um carry about 1.3 mA each at the replica density;
* their gm sets the noise of this stage, which is a quarter of F - 1
XM5 outn2 g5 vss vss sg13_lv_nmos w=72u l=0.13u ng=36
XM7 outn2 g7 vss vss sg13_lv_nmos w=72u l=0.13u ng=36
XM6 outp2 g6 vss vss sg13_lv_nmos w=72u l=0.13u ng=36
XM8 outp2 g8 vss vss sg13_lv_nmos w=72u l=0.13u ng=36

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
* 10 kOhm is weak feedback, because a stronger loop costs more NF than it
* gains in flatness.
* The CS-side network is the CG-side one scaled by Z3/Z1 = 0.6, so the
* feedback loads csn and cgp in the cancelling ratio.
XCF5 outn2 f5 cap_cmim w=26u l=26u
XLF5 f5 h5 inductor ind=3n
XRF5 h5 g5 vss rppd w=1u l=40u
XCF7 outn2 f7 cap_cmim w=34u l=34u
XLF7 f7 h7 inductor ind=1.8n
XRF7 h7 g7 vss rppd w=1u l=24u
XCF6 outp2 f6 cap_cmim w=26u l=26u
XLF6 f6 h6 inductor ind=3n
XRF6 h6 g6 vss rppd w=1u l=40u
XCF8 outp2 f8 cap_cmim w=34u l=34u
XLF8 f8 h8 inductor ind=1.8n
XRF8 h8 g8 vss rppd w=1u l=24u

* output loads
* 530 Ohm in parallel with the off-core L5, which carries the DC, so outp2 sits at vdd
XR5P outp2 vdd vss rppd w=6u l=12u
XR5N outn2 vdd vss rppd w=6u l=12u

* estimated wire loads
CWOP outp2 vss 20f
CWON outn2 vss 20f
CWG5 g5 vss 5f
CWG6 g6 vss 5f
CWG7 g7 vss 5f
CWG8 g8 vss 5f
.ends lna_gain
