budlna input common-mode ring-down

.include ../circuits/budlna.sp
.include bench_balun.sp

.param kick=1m t0=2n

* supply and pins
vsup sup 0 {vdd}
rsup sup vdd 0.5
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
rclk clk 0 1k
vvth vthsrc 0 {vdd-0.1}
rvth vthsrc vth 1k

* terminated source behind the balun, so the inputs float in common mode
rsrc s1 0 50
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

* common-mode kick, 1 mA for 20 ps into both inputs
ikp 0 inp pulse(0 {kick} {t0} 5p 5p 20p 1)
ikn 0 inn pulse(0 {kick} {t0} 5p 5p 20p 1)

* input common mode
bcm cm 0 v=(v(inp)+v(inn))/2

.option method=gear reltol=1e-4
.tran 1p 7n 0 1p

.control
save cm
run

* swing about the level before the kick, over two 1 ns windows 3 ns apart
meas tran cm_rest avg v(cm) from=1n to=1.9n
let dev=v(cm)-cm_rest
meas tran early_max max dev from=2.2n to=3.2n
meas tran early_min min dev from=2.2n to=3.2n
meas tran late_max max dev from=5.2n to=6.2n
meas tran late_min min dev from=5.2n to=6.2n
let early_pp_mv=(early_max-early_min)*1e3
let late_pp_mv=(late_max-late_min)*1e3
let cm_decay_per_ns=ln(early_pp_mv/late_pp_mv)/3

* ring frequency from the crossings of the rest level in the early window
meas tran cross1 when dev=0 cross=1 from=2.2n
meas tran cross2 when dev=0 cross=11 from=2.2n
let cm_ring_ghz=5/(cross2-cross1)/1e9
print early_pp_mv late_pp_mv cm_decay_per_ns cm_ring_ghz
.endc
.end
