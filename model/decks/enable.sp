budlna model block run, input-stage current after en toggles

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/inductor.sp
.include $ROOT/circuits/front_end.sp
.include $ROOT/circuits/gain_stage.sp

* supply, and en high at 10 ns and low at 260 ns
vsup vdd 0 {vdd}
ven ensource 0 pwl(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)
ren ensource en 1k
xbias vdd 0 en vbcg vbgain vbbuf vbtail vbdet bias

* terminated input, signal path as in the top level
* vmeter carries the whole input-stage current
rsourcep inp 0 25
rsourcen inn 0 25
vmeter vdd vddin 0
xfront inp inn cgp cgn csp csn vbcg vddin 0 front_end
xgain cgp cgn csp csn outp2 outn2 vbgain vdd 0 gain_stage
.include $ROOT/model/decks/output_load.sp

.option method=gear reltol=1e-4
.save i(vmeter)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 510n 0 0.2n
linearize i(vmeter)
let current=i(vmeter)
wrdata enable.txt current
.endc
.end
