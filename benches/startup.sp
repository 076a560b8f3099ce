budlna start-up after a supply cycle, and output ripple with no input

.include ../circuits/budlna.sp
.include bench_balun.sp

* supply: on, down to zero, then a 1 us ramp back up
* The transient's own operating point at t = 0 is the reference current.
vsup sup 0 pwl(0 {vdd} 100n {vdd} 150n 0 350n 0 1.35u {vdd})
rsup sup vdd 0.5

* pins in normal mode, LNA enabled
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
rclk clk 0 1k
rvth vdd vth 10k

* terminated input and output, no tone
rsrc s1 0 50
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

.option method=gear reltol=1e-4
.save i(vsup) v(outp) v(outn) v(vdd)
.tran 10p 1.7u 0 10p

.control
run

* supply current at the operating point and after the ramp
meas tran current_op_a avg i(vsup) from=50n to=100n
meas tran current_end_a avg i(vsup) from=1.6u to=1.7u
let current_ratio=current_end_a/current_op_a
let op_current_ma=-current_op_a*1e3

* ripple of both outputs over the last 20 ns
meas tran outp_pp pp v(outp) from=1.68u to=1.7u
meas tran outn_pp pp v(outn) from=1.68u to=1.7u
let ripple_mv=1e3*max(outp_pp,outn_pp)
print current_ratio op_current_ma ripple_mv
.endc
.end
