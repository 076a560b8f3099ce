budlna input stage match and cancelling ratio from node responses

.include ../circuits/inductor.sp
.include ../circuits/front_end.sp

* The drawn core's configuration lists no gain stage, so its devices come from
* the schematic here; where lna_gain is a listed cell, signoff supplies it.
.include ../circuits/lna_gain.sp
.include ../circuits/gain_stage.sp

* supply and bias
* The supply is ideal here, because the decoupling of the whole IP holds vdd at RF
vsup vdd 0 {vdd}
ren en vdd 1k
xbias vdd 0 en vbcg vbgain vbbuf vbsink vbdet bias

* input stage with its inductors and the gain stage as its load
xfront inp inn cgp cgn csp csn vbcg vdd 0 front_end
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage

* differential drive, 25 Ohm a side
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
rsourcep drivep inp 25
rsourcen driven inn 25

* test current across M1, drain to source, in the sense of its channel noise
itest cgp inp dc 0 ac 0

* differential test currents at the drains
* The CG and CS paths reach outp2 - outn2 with unequal weights, which these two runs measure.
icgp 0 cgp dc 0 ac 0
icgn 0 cgn dc 0 ac 0 180
icsp 0 csp dc 0 ac 0
icsn 0 csn dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames

* Drive the input differentially
ac lin 17 6g 8g
let current=(i(vdriven)-i(vdrivep))/2
let zdiff=(v(inp)-v(inn))/current
let s11=(zdiff-50)/(zdiff+50)
let s11_max_db=vecmax(db(s11))
print s11_max_db
wrdata input_drive.txt v(inp) v(inn) current

* Inject the test current with the input terminated
alter @vdrivep[acmag]=0
alter @vdriven[acmag]=0
alter @itest[acmag]=1
ac lin 17 6g 8g
wrdata test_current.txt v(cgp) v(cgn) v(csp) v(csn) v(outp2) v(outn2)

* Drive the CG drains differentially
alter @itest[acmag]=0
alter @icgp[acmag]=0.5
alter @icgn[acmag]=0.5
ac lin 17 6g 8g
wrdata cg_injection.txt v(cgp) v(cgn) v(csp) v(csn) v(outp2) v(outn2)

* Drive the CS drains differentially
alter @icgp[acmag]=0
alter @icgn[acmag]=0
alter @icsp[acmag]=0.5
alter @icsn[acmag]=0.5
ac lin 17 6g 8g
wrdata cs_injection.txt v(cgp) v(cgn) v(csp) v(csn) v(outp2) v(outn2)
.endc
.end
