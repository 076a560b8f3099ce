budlna start-up from the zero-current state of its bias core, and output ripple with no input

.include ../circuits/budlna.sp
.include bench_balun.sp

* supply held up throughout
vsup sup 0 {vdd}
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

* reference bias block on its own supply, started at its operating point
* The co-simulated sequencer allows one analysis a deck, so this copy stands in for the
* operating point that a separate op run would give.
vrefsup refsup 0 {vdd}
rrefsup refsup refvdd 0.5
rrefen refvdd refen 1k
xref refvdd 0 refen refcg refgain refbuf refsink refdet bias

* Start the IP's bias core from its zero-current state and guide the reference copy to its
* running state. Without uic the initial conditions hold only for the transient's own
* operating point, and the core is free from t = 0.
.nodeset v(xref.ncore)=0.55 v(xref.pcore)={vdd-0.55}
.ic v(xdut.xbias.ncore)=0 v(xdut.xbias.pcore)={vdd}

.option method=gear reltol=1e-4
.save i(vsup) v(outp) v(outn) v(xdut.xbias.degen) v(xref.degen)
.tran 20p 400n 0 20p

.control
echo "startup: transient from the zero-current state, 400 ns"
run

* core current of the IP against the reference copy, and the IP's supply current
meas tran degen_start find v(xdut.xbias.degen) at=0
meas tran degen_end avg v(xdut.xbias.degen) from=350n to=400n
meas tran degen_ref avg v(xref.degen) from=350n to=400n
meas tran supply_end_a avg i(vsup) from=350n to=400n
let current_ratio=degen_end/degen_ref
let start_ratio=degen_start/degen_ref
let end_current_ma=-supply_end_a*1e3

* ripple of both outputs over the last 20 ns
meas tran outp_pp pp v(outp) from=380n to=400n
meas tran outn_pp pp v(outn) from=380n to=400n
let ripple_mv=1e3*max(outp_pp,outn_pp)
print current_ratio start_ratio end_current_ma ripple_mv
.endc
.end
