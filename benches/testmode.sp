budlna test-mode testbench

.include ../circuits/budlna.sp
.include bench_balun.sp

.param prf_dbm=-25
.param vrf={2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))}
.param vth_offset=0.15

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* 7 GHz tone from 50 Ohm through the input balun
vrf rfsource 0 dc 0 sin(0 {vrf} 7G)
rrf rfsource rfin 50
xbalin rfin 0 inp inn bench_balun ratio=1

* output balun into 50 Ohm
xbalout rfout 0 outp outn bench_balun ratio=1.414
rout rfout 0 50

* enable toggled high at 60 ns and low at 260 ns
ven ensource 0 pwl(0 0 60n 0 60.1n {vdd} 260n {vdd} 260.1n 0)
ren ensource en 1k

* test-mode controls held idle
vstart startsource 0 0
rstart startsource start 1k
vrst rstsource 0 {vdd}
rrst rstsource rst_n 1k

* 100 MHz clock, rising edges at 5 ns + k 10 ns
vclk clksource 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clksource clk 50

* threshold pin, referred to vdd
vvth vthsource 0 {vdd-vth_offset}
rvth vthsource vth 1k

xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna

* Start the set-reset latch of the comparator at dec = 0, so that dec is never
* metastable before the first clock edge.
.ic v(xdut.xcmp.q)=0

* reltol = 1e-3 keeps the ten mismatch samples of this deck short
.option method=gear reltol=1e-3

.control
save v(xdut.det) v(xdut.thr) v(xdut.dec) v(vdd)
echo "testmode: transient, en high at 60 ns and low at 260 ns"
tran 5p 461n 0 5p
linearize v(xdut.det) v(xdut.dec) v(vdd)
let det=v(xdut.det)
let dec=v(xdut.dec)
let step=5p

* average det over the last two clocks of each state
let det_enabled=mean(det[floor(240n/step),floor(260n/step)])
let det_disabled=mean(det[floor(440n/step),floor(460n/step)])
let shift_mv=1000*(det_enabled-det_disabled)

* check the decisions of the last clocks of each state on falling clock edges
let decision_ok=1
let k=3
while k le 46
  if (k le 6) or ((k ge 23) and (k le 26)) or (k ge 43)
    let index=floor((k*10n+0.2n)/step+0.5)
    let high=dec[index] gt 0.5*v(vdd)[index]
    let wanted=(k ge 23) and (k le 26)
    if high ne wanted
      let decision_ok=0
    end
  end
  let k=k+1
end

* sample det before each rising clock edge and find when it stays within 10% of the shift
let band=0.1*abs(det_enabled-det_disabled)
let level_enabled=(det[floor(244.7n/step+0.5)]+det[floor(254.7n/step+0.5)])/2
let level_disabled=(det[floor(444.7n/step+0.5)]+det[floor(454.7n/step+0.5)])/2
let settle_enable_ns=0
let settle_disable_ns=0
let edge=0
while edge lt 2
  let t_edge=60n+edge*200n
  let final=level_enabled*(1-edge)+level_disabled*edge
  let first=floor(t_edge/10n+0.5)
  let last=first+19
  let error_last=abs(det[floor(((last*10n)+4.7n)/step+0.5)]-final)
  let settle=4.7
  let n=first
  while n lt last
    let error_now=abs(det[floor((n*10n+4.7n)/step+0.5)]-final)
    let error_next=abs(det[floor(((n+1)*10n+4.7n)/step+0.5)]-final)
    if error_now gt band
      let settle=((n*10n+4.7n)+10n*(error_now-band)/(error_now-error_next+1e-12)-t_edge)*1e9
    end
    let n=n+1
  end
  if error_last gt band
    let settle=200
  end
  if edge eq 0
    let settle_enable_ns=settle
  else
    let settle_disable_ns=settle
  end
  let edge=edge+1
end
let settle_ns=settle_enable_ns
if settle_disable_ns gt settle_ns
  let settle_ns=settle_disable_ns
end

print shift_mv
print decision_ok
print settle_ns
print settle_enable_ns
print settle_disable_ns
.endc

.end
