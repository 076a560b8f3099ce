budlna model block run, stepped 7 GHz tone through the signal path

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/front_end.sp
.include $ROOT/circuits/gain_stage.sp
.include $ROOT/model/decks/bias_supply.sp

* tone EMF from the floating 50 Ohm differential source
* venv steps the peak EMF sqrt(8 R P) every dwell, with 20 ps edges
.param dwell=2.5n
.param e1={sqrt(8*50*1e-3*pow(10,-40/10))} e2={sqrt(8*50*1e-3*pow(10,-28/10))}
.param e3={sqrt(8*50*1e-3*pow(10,-24/10))} e4={sqrt(8*50*1e-3*pow(10,-20/10))}
venv envelope 0 pwl(0 {e1} {dwell} {e1} {dwell+20p} {e2} {2*dwell} {e2} {2*dwell+20p} {e3}
+ {3*dwell} {e3} {3*dwell+20p} {e4})
bsource drivep driven v=v(envelope)*sin(2*3.14159265*7e9*time)
rsourcep drivep inp 25
rsourcen driven inn 25

* signal path as in the top level
xfront inp inn cgp cgn csp csn vbcg vdd 0 front_end
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage
.include $ROOT/model/decks/output_load.sp

.option method=gear reltol=1e-4
.save v(drivep) v(driven) v(outp2) v(outn2) v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 2p 10n 0 2p
linearize v(drivep) v(driven) v(outp2) v(outn2) v(outp) v(outn)
let emf=v(drivep)-v(driven)
let gain_out=v(outp2)-v(outn2)
let chain=v(outp)-v(outn)
wrdata cubic.txt emf gain_out chain
.endc
.end
