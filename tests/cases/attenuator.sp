* Matched attenuator in place of budlna

* A minimum-loss pad from 50 Ohm differential to 100 Ohm differential, made
* of two halves from 25 Ohm to 50 Ohm. Its loss is
* 20 log10(sqrt(2) + 1) = 7.656 dB. The resistors take the temperature
* offset atten_dtemp, so a case can hold them at 290 K or at the corner.
.param atten_dtemp=0
.subckt budlna inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd vss
rshp inp mid 35.355 dtemp={atten_dtemp}
rshn inn mid 35.355 dtemp={atten_dtemp}
rsep inp outp 35.355 dtemp={atten_dtemp}
rsen inn outn 35.355 dtemp={atten_dtemp}
rmid mid vss 1g noisy=0
.ends budlna
