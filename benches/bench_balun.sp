* Bench balun

* Coupled-inductor balun with series loss. ratio is the turns ratio from the
* single-ended side (50 Ohm) to the differential side, so ratio = 1 serves a
* 50 Ohm differential port and ratio = 1.414 a 100 Ohm one. Its loss, about
* 0.2 dB, is printed by the benches that de-embed it.
.subckt bench_balun single ground diffp diffn ratio=1
rp single p1 1.0
lp p1 ground 20n
ls s1 diffn {20n*ratio*ratio}
rs diffp s1 {1.0*ratio*ratio}
kb lp ls 0.999
.ends bench_balun
