budlna supply power, enabled

.include ../circuits/budlna.sp
.include bench_balun.sp

* supply and pins
vsup sup 0 {vdd}
rsup sup vdd 0.5
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
vvth vthsrc 0 {vdd-0.1}
rvth vthsrc vth 1k

* bench clock, 100 MHz with 100 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* terminated input and output, no tone
rsrc s1 0 50
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

* power into the supply pin
bpower pw 0 v=v(vdd)*(-i(vsup))

.option method=gear reltol=1e-4
.tran 20p 200n

.control
run
meas tran power_w avg v(pw) from=100n to=200n
let power_mw=power_w*1e3
print power_mw
.endc
.end
