* Gain-stage load of the top level: buffer into 100 Ohm, detector and comparator

* buffer into the bench load
xbuf outp2 outn2 outp outn vbbuf vbtail vdd 0 lna_buffer
rload outp outn 100 noisy=0

* test mode at rest, clock low
xdet outp2 outn2 vth vbdet det detref thr vdd 0 detector
xcmp det thr clk dec vdd 0 comparator
vvth vth 0 {vdd-0.15}
vclk clk 0 0
