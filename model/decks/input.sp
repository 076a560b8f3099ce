budlna model block run, input stage into the gain stage

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/front_end.sp
.include $ROOT/circuits/gain_stage.sp
.include $ROOT/model/decks/bias_supply.sp

* floating 50 Ohm differential source
vsource drivep driven dc 0 ac 1
rsourcep drivep inp 25 noisy=0
rsourcen driven inn 25 noisy=0

* input stage into the gain stage, wired as in the top level
xfront inp inn cgp cgn csp csn vbcg vdd 0 front_end
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage
.include $ROOT/model/decks/output_load.sp

.control
set wr_singlescale
set wr_vecnames

* Drive the source, LNA enabled
ac lin 9 6g 8g
let cg=v(cgp)-v(cgn)
let cs=v(csp)-v(csn)
let gain_out=v(outp2)-v(outn2)
let chain=v(outp)-v(outn)
wrdata input_enabled.txt cg cs gain_out chain

* Refer the output noise to the source EMF
noise v(outp,outn) vsource lin 9 6g 8g
setplot noise1
wrdata input_noise.txt inoise_spectrum

* Drive the source, LNA disabled
alter ven dc=0
ac lin 9 6g 8g
let gain_out=v(outp2)-v(outn2)
wrdata input_disabled.txt gain_out
.endc
.end
