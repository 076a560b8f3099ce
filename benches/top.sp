budlna whole circuit from power-up, gain and built-in test

.include ../circuits/budlna.sp
.include bench_balun.sp

.param fin=7g pin=-25

* supply ramp from zero
vsup sup 0 pwl(0 0 50n {vdd})
rsup sup vdd 0.5

* pins: en low throughout, reset released at 100 ns, start at 120 ns
ren en 0 1k
vrst rstsrc 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rstsrc rst_n 1k
vstart startsrc 0 pwl(0 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
rstart startsrc start 1k
vvth vthsrc 0 pwl(0 0 50n {vdd-0.1})
rvth vthsrc vth 1k

* bench clock, 100 MHz with 100 ps edges
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* -25 dBm tone from 50 Ohm
vsrc s0 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10,pin/10))} {fin})
rsrc s0 s1 50

* device and load
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

* fundamental of the load voltage, in phase and quadrature
bmixc mc 0 v=v(o2)*cos(2*3.14159265*fin*time)
bmixs ms 0 v=v(o2)*sin(2*3.14159265*fin*time)

* reltol = 1e-3 runs this deck in about a third of the time of 1e-4. In a
* 40 ns run at typical it read the 7 GHz output 0.18 dB below 1e-4.
.option method=gear reltol=1e-3
.save v(o2) v(mc) v(ms) v(pass) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(xdut.lna_en) v(vdd)
.tran 4p 830n 0 4p

.control
run

* gain over 100 ns late in the enabled window, both balun losses removed
meas tran ic integ v(mc) from=360n to=460n
meas tran is integ v(ms) from=360n to=460n
meas tran lna_on when v(xdut.lna_en)=0.6 rise=1
meas tran lna_off when v(xdut.lna_en)=0.6 fall=1
let amp=2*sqrt(ic^2+is^2)/100n
let pout_dbm=10*log10(amp^2/2/50/1e-3)

* latched result
meas tran pass_v find v(pass) at=820n
meas tran done_v find v(done) at=820n
meas tran c0 find v(count0) at=820n
meas tran c1 find v(count1) at=820n
meas tran c2 find v(count2) at=820n
meas tran c3 find v(count3) at=820n
meas tran c4 find v(count4) at=820n
meas tran c5 find v(count5) at=820n
let half=v(vdd)[length(v(vdd))-1]/2
let count=(c0 gt half)+2*(c1 gt half)+4*(c2 gt half)+8*(c3 gt half)+16*(c4 gt half)+32*(c5 gt half)
let bist_pass=(pass_v gt half)*(done_v gt half)

source $ROOT/benches/balun_loss.cir
let balun_in_db=loss_in_db[8]
let balun_out_db=loss_out_db[8]
let gain_db=tran1.pout_dbm+25+balun_in_db+balun_out_db
let bist_pass=tran1.bist_pass
let count=tran1.count
print gain_db bist_pass count balun_in_db balun_out_db
.endc
.end
