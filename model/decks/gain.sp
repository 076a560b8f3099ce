budlna model block run, gain stage driven at its inputs

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/gain_stage.sp
.include $ROOT/model/decks/bias_supply.sp

* input-stage drains held at vdd, driven in pairs
vcgp cgp 0 dc {vdd} ac 0.5
vcgn cgn 0 dc {vdd} ac 0.5 180
vcsp csp 0 dc {vdd} ac 0
vcsn csn 0 dc {vdd} ac 0 180

* gain stage and its load
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage
.include $ROOT/model/decks/output_load.sp

.control
set wr_singlescale
set wr_vecnames

* Drive the CG drains
ac lin 9 6g 8g
let gain_out=v(outp2)-v(outn2)
wrdata gain_cg.txt gain_out

* Drive the CS drains
alter @vcgp[acmag]=0
alter @vcgn[acmag]=0
alter @vcsp[acmag]=0.5
alter @vcsn[acmag]=0.5
ac lin 9 6g 8g
let gain_out=v(outp2)-v(outn2)
wrdata gain_cs.txt gain_out
.endc
.end
