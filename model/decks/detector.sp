budlna model block run, detector driven at the gain-stage outputs

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply, and vbdet at the value that the bias gives in detector_rest.sp
vsup vdd 0 {vdd}
vbias vbdet 0 $VBDET

* 7 GHz tone on the gain-stage outputs about vdd
* venv steps the differential peak amplitude every dwell, with 100 ps edges
.param dwell=55n
venv envelope 0 pwl(0 0.1 {dwell} 0.1 {dwell+0.1n} 0.3 {2*dwell} 0.3 {2*dwell+0.1n} 0.45
+ {3*dwell} 0.45 {3*dwell+0.1n} 1.0)
bdrivep outp2 0 v={vdd}+0.5*v(envelope)*sin(2*3.14159265*7e9*time)
bdriven outn2 0 v={vdd}-0.5*v(envelope)*sin(2*3.14159265*7e9*time)

* detector with the comparator as its load, clock low
xdet outp2 outn2 vth vbdet det detref thr vdd 0 detector
xcmp det thr clk dec vdd 0 comparator
vvth vth 0 {vdd-0.15}
vclk clk 0 0

.option method=gear reltol=1e-4
.save v(det) v(detref)

.control
set wr_singlescale
set wr_vecnames
tran 10p 220n 0 10p
linearize v(det) v(detref)
let det=v(det)
let detref=v(detref)
wrdata detector_steps.txt det detref
.endc
.end
