budlna model record, two tones through the signal path on transistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/front_end.sp
.include $ROOT/circuits/gain_stage.sp
.include $ROOT/model/decks/bias_supply.sp

* -30 dBm a tone at 6.95 and 7.05 GHz from the floating 50 Ohm differential source
.param amplitude={sqrt(8*50*1e-3*pow(10,-30/10))}
bsource drivep driven v={amplitude}*(sin(2*3.14159265*6.95e9*time)+sin(2*3.14159265*7.05e9*time))
rsourcep drivep inp 25
rsourcen driven inn 25

* signal path as in the top level
xfront inp inn cgp cgn csp csn vbcg vdd 0 front_end
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage
.include $ROOT/model/decks/output_load.sp

.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 2p 25n 0 2p
linearize v(outp) v(outn)
let chain=v(outp)-v(outn)
wrdata two_tone.txt chain
.endc
.end
