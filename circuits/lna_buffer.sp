* Source-follower output buffer

.subckt lna_buffer outp2 outn2 outp outn vbbuf vbtail vdd vss

* followers
* 64 fingers at 2.3 mA give 1/gm near 43 Ohm against the 50 Ohm load of each side
XM9 vdd g9 outp vss sg13_lv_nmos w=128u l=0.13u ng=64
XM10 vdd g10 outn vss sg13_lv_nmos w=128u l=0.13u ng=64

* tail current sources, driven from the opposite input
* 35 fingers of 7.8 um carry about 2.3 mA. L = 0.26u halves the current lost to DIBL when the
* outputs sit low at 1.08 V, and the vbsink servo holds its replica at the output's VDS.
* Each tail takes part of the opposite gain-stage output on its gate, so it sinks more as its
* own output falls. The follower then reaches past its bias current into the 50 Ohm load,
* which set the compression point while the tails were fixed.
XM11 outp g11 vss vss sg13_lv_nmos w=273u l=0.26u ng=35
XM12 outn g12 vss vss sg13_lv_nmos w=273u l=0.26u ng=35
XCC11 outn2 g11 cap_cmim w=11u l=11u $ 0.18 pF against the 0.54 pF gate of M11 puts about a quarter of outn2 on it
XCC12 outp2 g12 cap_cmim w=11u l=11u
XRB11 g11 vbtail vss rppd w=0.5u l=9.5u
XRB12 g12 vbtail vss rppd w=0.5u l=9.5u

* gate coupling and bias
* 1.5 pF is large against the 0.12 pF of the bootstrapped gate of M9
XCC9 outp2 g9 cap_cmim w=32u l=32u
XCC10 outn2 g10 cap_cmim w=32u l=32u
XRB9 g9 vbbuf vss rppd w=0.5u l=9.5u
XRB10 g10 vbbuf vss rppd w=0.5u l=9.5u

* estimated wire loads
CWOP outp vss 40f
CWON outn vss 40f
CWG9 g9 vss 5f
CWG10 g10 vss 5f
.ends lna_buffer
