bench baluns between their own terminations
.include bench_balun.sp

* input balun, 50 Ohm on both sides
vcal c0 0 dc 0 ac 1
rcal c0 c1 50
xbc c1 0 c2p c2n bench_balun ratio=1
rcalload c2p c2n 50
rcalgnd c2n 0 1g

* output balun, 100 Ohm differential into 50 Ohm
vcalo d0 d1n dc 0 ac 1
rcalo d0 d1p 100
xbd d3 0 d1p d1n bench_balun ratio=1.414
rcalogd d1n 0 1g
rcaloload d3 0 50

* loss from available power to load power, 6 to 8 GHz with 7 GHz at [8]
.control
ac lin 17 6g 8g
let loss_in_db=10*log10(0.25/mag(v(c2p)-v(c2n))^2)
let loss_out_db=10*log10(0.125/mag(v(d3))^2)
.endc
.end
