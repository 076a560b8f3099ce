* Wiring budget test cell, capacitors as an extraction writes them

.subckt case a c d f h ta tc tf1 tf2 th1 th2 dr vss
XCA ta a cap_cmim w=10u l=10u
XCC tc c cap_cmim w=10u l=10u
X0 dr gt d vss sg13_lv_nmos w=2u l=0.13u
XCF1 tf1 f cap_cmim w=10u l=10u
XCF2 tf2 f cap_cmim w=10u l=10u
XCH1 th1 h cap_cmim w=10u l=10u
XCH2 th2 h cap_cmim w=10u l=10u
C0 a vss 5f
C1 a c 3.5f
C2 c vss 1e-15
C3 d vss 2.0f
C4 f vss 4f
C5 f d 0.5f
.ends case
