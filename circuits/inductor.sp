* Off-core inductor model

* Series loss sets Q = 10 at 7 GHz. The same resistance carries the DC, so the
* model also gives the small DC drop of a real spiral.
.subckt inductor a b ind=1n
L1 a mid {ind}
R1 mid b {2*3.14159265*7e9*ind/10}
.ends inductor
