* Small-signal input and gain stages in place of front_end, gain_stage and bias

* Each side has an input node (Lin, Cin and Gin to vss), a common-gate
* transconductor from cgp to inp with its gate on the opposite input, a
* common-source transconductor from inp to csp, and parallel R, L, C tanks
* to vdd. The gain stage sums g5 times the CG drain and g7 times the
* opposite CS drain into a parallel R, L, C load, as M5 to M8 do. The test
* appends every parameter.
.subckt front_end inp inn cgp cgn csp csn vbcg vdd vss

* input nodes
linp inp vss {lin}
linn inn vss {lin}
cinp inp vss {cin}
cinn inn vss {cin}
rinp inp vss {1/gin}
rinn inn vss {1/gin}

* common-gate pair
g1 cgp inp inn inp {gm1}
g2 cgn inn inp inn {gm1}

* common-source pair
g3 csp vss inp vss {gm3}
g4 csn vss inn vss {gm3}

* tanks
r1p cgp vdd {r1}
l1p cgp vdd {l1}
c1p cgp vdd {c1}
r1n cgn vdd {r1}
l1n cgn vdd {l1}
c1n cgn vdd {c1}
r3p csp vdd {r3}
l3p csp vdd {l3}
c3p csp vdd {c3}
r3n csn vdd {r3}
l3n csn vdd {l3}
c3n csn vdd {c3}

* unused port
rvbcg vbcg vss 1k
.ends front_end

.subckt gain_stage cgp cgn csp csn outp2 outn2 vbgain vdd vss

* summing transconductors and load
g5 outn2 vss cgp vss {g5}
g7 outn2 vss csn vss {g7}
g6 outp2 vss cgn vss {g5}
g8 outp2 vss csp vss {g7}
r5p outp2 vdd {r5}
l5p outp2 vdd {l5}
c5p outp2 vdd {c5}
r5n outn2 vdd {r5}
l5n outn2 vdd {l5}
c5n outn2 vdd {c5}

* unused port
rvbgain vbgain vss 1k
.ends gain_stage

.subckt bias vdd vss en vbcg vbgain vbbuf vbsink vbdet
ren en vss 1meg
rvbbuf vbbuf vss 1k
rvbsink vbsink vss 1k
rvbdet vbdet vss 1k
.ends bias
