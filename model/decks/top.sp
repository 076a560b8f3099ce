budlna model comparison, whole IP on transistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/budlna_top.sp

* supply and pins
vsup sup 0 {vdd}
rsup sup vdd 0.5
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
rclk clk 0 1k
vvth vthsource 0 {vdd-0.15}
rvth vthsource vth 1k

* floating 50 Ohm differential source, device and 100 Ohm load
vsource drivep driven dc 0 ac 1
rsourcep drivep inp 25
rsourcen driven inn 25
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
rload outp outn 100

.control
set wr_singlescale
set wr_vecnames
ac lin 9 6g 8g
let chain=v(outp)-v(outn)
wrdata top.txt chain
.endc
.end
