* Lossy ideal balun in place of the bench balun

* The same resistors as benches/bench_balun.sp (rp on the single-ended side,
* rs on the differential side) around an ideal transformer made of
* controlled sources, which make no noise. Every noise term through it is
* flat in frequency and can be worked out by hand.
.subckt bench_balun single ground diffp diffn ratio=1
rp single p1 1.0
esec s2 diffn p1 ground {ratio}
vsec s2 s1 0
fpri p1 ground vsec {ratio}
rs diffp s1 {1.0*ratio*ratio}
.ends bench_balun
