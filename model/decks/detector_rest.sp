budlna model block run, detector at rest with its bias

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/decks/bias_supply.sp

* gain-stage outputs at vdd with no RF
vinp outp2 0 {vdd}
vinn outn2 0 {vdd}

* detector with the comparator as its load, clock low
xdet outp2 outn2 vth vbdet det detref thr vdd 0 detector
xcmp det thr clk dec vdd 0 comparator
vvth vth 0 {vdd-0.15}
vclk clk 0 0

.save v(det) v(detref) v(thr) v(vth) v(vdd) v(vbdet)

.control
set wr_singlescale
set wr_vecnames

* Read det, detref and thr with no RF at two vth values
op
let vth_low=v(vth)
let det_rest=v(det)
let detref_rest=v(detref)
let thr_low=v(thr)
let vth_high=v(vdd)
let vbdet=v(vbdet)
print vth_low det_rest detref_rest thr_low vth_high vbdet
alter vvth dc=$&vth_high
op
let thr_high=v(thr)
let detref_high=v(detref)
print thr_high detref_high
.endc
.end
