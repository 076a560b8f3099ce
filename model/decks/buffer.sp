budlna model block run, buffer driven at its inputs

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/decks/bias_supply.sp

* gain-stage outputs held at vdd and driven
vinp outp2 0 dc {vdd} ac 0.5
vinn outn2 0 dc {vdd} ac 0.5 180

* buffer into 100 Ohm
xbuf outp2 outn2 outp outn vbbuf vbtail vdd 0 lna_buffer
rload outp outn 100

.control
set wr_singlescale
set wr_vecnames
ac lin 9 6g 8g
let chain=v(outp)-v(outn)
wrdata buffer.txt chain
.endc
.end
