budlna input P1dB at 7 GHz, stepped power

.include ../circuits/budlna.sp
.include bench_balun.sp

.param fin=7g steps=25 first=-30 dwell=3n lead=10n

* supply and pins
vsup sup 0 {vdd}
rsup sup vdd 0.5
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
rclk clk 0 1k
vvth vthsrc 0 {vdd-0.1}
rvth vthsrc vth 1k

* tone source, 1 dB a step from -30 dBm of available power
* venv holds the peak EMF sqrt(8 R P) of each step, with 20 ps edges. The first
* level is held for lead, so the circuit has settled from its operating point
* before the small-signal gain is read.
venv env 0 pwl(0 {sqrt(8*50*1e-3*pow(10,first/10))}
+ {lead} {sqrt(8*50*1e-3*pow(10,first/10))} {lead+20p} {sqrt(8*50*1e-3*pow(10,(first+1)/10))}
+ {lead+1*dwell} {sqrt(8*50*1e-3*pow(10,(first+1)/10))} {lead+1*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+2)/10))}
+ {lead+2*dwell} {sqrt(8*50*1e-3*pow(10,(first+2)/10))} {lead+2*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+3)/10))}
+ {lead+3*dwell} {sqrt(8*50*1e-3*pow(10,(first+3)/10))} {lead+3*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+4)/10))}
+ {lead+4*dwell} {sqrt(8*50*1e-3*pow(10,(first+4)/10))} {lead+4*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+5)/10))}
+ {lead+5*dwell} {sqrt(8*50*1e-3*pow(10,(first+5)/10))} {lead+5*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+6)/10))}
+ {lead+6*dwell} {sqrt(8*50*1e-3*pow(10,(first+6)/10))} {lead+6*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+7)/10))}
+ {lead+7*dwell} {sqrt(8*50*1e-3*pow(10,(first+7)/10))} {lead+7*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+8)/10))}
+ {lead+8*dwell} {sqrt(8*50*1e-3*pow(10,(first+8)/10))} {lead+8*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+9)/10))}
+ {lead+9*dwell} {sqrt(8*50*1e-3*pow(10,(first+9)/10))} {lead+9*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+10)/10))}
+ {lead+10*dwell} {sqrt(8*50*1e-3*pow(10,(first+10)/10))} {lead+10*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+11)/10))}
+ {lead+11*dwell} {sqrt(8*50*1e-3*pow(10,(first+11)/10))} {lead+11*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+12)/10))}
+ {lead+12*dwell} {sqrt(8*50*1e-3*pow(10,(first+12)/10))} {lead+12*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+13)/10))}
+ {lead+13*dwell} {sqrt(8*50*1e-3*pow(10,(first+13)/10))} {lead+13*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+14)/10))}
+ {lead+14*dwell} {sqrt(8*50*1e-3*pow(10,(first+14)/10))} {lead+14*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+15)/10))}
+ {lead+15*dwell} {sqrt(8*50*1e-3*pow(10,(first+15)/10))} {lead+15*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+16)/10))}
+ {lead+16*dwell} {sqrt(8*50*1e-3*pow(10,(first+16)/10))} {lead+16*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+17)/10))}
+ {lead+17*dwell} {sqrt(8*50*1e-3*pow(10,(first+17)/10))} {lead+17*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+18)/10))}
+ {lead+18*dwell} {sqrt(8*50*1e-3*pow(10,(first+18)/10))} {lead+18*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+19)/10))}
+ {lead+19*dwell} {sqrt(8*50*1e-3*pow(10,(first+19)/10))} {lead+19*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+20)/10))}
+ {lead+20*dwell} {sqrt(8*50*1e-3*pow(10,(first+20)/10))} {lead+20*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+21)/10))}
+ {lead+21*dwell} {sqrt(8*50*1e-3*pow(10,(first+21)/10))} {lead+21*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+22)/10))}
+ {lead+22*dwell} {sqrt(8*50*1e-3*pow(10,(first+22)/10))} {lead+22*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+23)/10))}
+ {lead+23*dwell} {sqrt(8*50*1e-3*pow(10,(first+23)/10))} {lead+23*dwell+20p} {sqrt(8*50*1e-3*pow(10,(first+24)/10))})
bsrc s0 0 v=v(env)*sin(2*3.14159265*fin*time)
rsrc s0 s1 50

* device and load
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

* fundamental of the load voltage, in phase and quadrature
bmixc mc 0 v=v(o2)*cos(2*3.14159265*fin*time)
bmixs ms 0 v=v(o2)*sin(2*3.14159265*fin*time)

.option method=gear reltol=1e-4
.tran 2p 82n 0 2p

.control
run
let steps=25
let first=-30
let dwell=3n
let lead=10n

* gain of each step over the last 2 ns of its level (14 periods), and its change
* from the first to the second of those nanoseconds
let gain=vector(steps)
let drift=vector(steps)
let k=0
while k < steps
  let t2=lead+k*dwell
  let t1=t2-2n
  let tm=t2-1n
  meas tran ic integ v(mc) from=$&t1 to=$&t2
  meas tran is integ v(ms) from=$&t1 to=$&t2
  meas tran ica integ v(mc) from=$&t1 to=$&tm
  meas tran isa integ v(ms) from=$&t1 to=$&tm
  let amp=2*sqrt(ic^2+is^2)/2n
  let early=2*sqrt(ica^2+isa^2)/1n
  let late=2*sqrt((ic-ica)^2+(is-isa)^2)/1n
  let gain[k]=10*log10(amp^2/2/50/1e-3)-(first+k)
  let drift[k]=abs(20*log10(late/early))
  let k=k+1
end
print gain drift

* first step 1 dB below the small-signal gain, interpolated
let target=gain[0]-1
let p1db=first+steps
let last=steps-1
let k=1
while k < steps
  if gain[k] < target
    let p1db=first+k-1+(gain[k-1]-target)/(gain[k-1]-gain[k])
    let last=k
    break
  end
  let k=k+1
end

* largest gain change within a level, up to the one past 1 dB of compression
let drift_max=vecmax(drift[0,last])

* refer the source power to the device input
source $ROOT/benches/balun_loss.cir
let balun_in_db=loss_in_db[8]
let p1db_in_dbm=tran1.p1db-balun_in_db
let gain_ss_db=tran1.gain[0]
let gain_drift_db=tran1.drift_max
print p1db_in_dbm gain_ss_db gain_drift_db balun_in_db

* keep output against input power at the device pins in the run folder
* The steps and the balun losses sit in two plots of different lengths, so
* the curve is copied into a plot of its own before it is written.
let step_dbm=tran1.first+vector(tran1.steps)
let pin_device_dbm=step_dbm-balun_in_db
let pout_device_dbm=step_dbm+tran1.gain+loss_out_db[8]
set lossplot=$curplot
setplot new
let pin_dbm={$lossplot}.pin_device_dbm
let pout_dbm={$lossplot}.pout_device_dbm
set wr_singlescale
set wr_vecnames
wrdata compression_curve.txt pout_dbm
.endc
.end
