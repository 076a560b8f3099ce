budlna operating point of the signal devices

.include ../circuits/budlna.sp
.include bench_balun.sp

* supply and pins
vsup sup 0 {vdd}
rsup sup vdd 0.5
ren en vdd 1k
rstart start 0 1k
rrst rst_n 0 1k
rclk clk 0 1k
vvth vthsrc 0 {vdd-0.1}
rvth vthsrc vth 1k

* device between 50 Ohm terminations
rsrc s1 0 50
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50

.control
* The probes name schematic devices, so run this deck with signoff sim --schematic
op

* gm in mS, drain current in mA and gm/Id in 1/V
let gm_m1_ms=1e3*@n.xdut.xfront.xin.xm1.nsg13_lv_nmos[gm]
let gm_m3_ms=1e3*@n.xdut.xfront.xin.xm3.nsg13_lv_nmos[gm]
let gm_m5_ms=1e3*@n.xdut.xgain.xgain.xm5.nsg13_lv_nmos[gm]
let gm_m7_ms=1e3*@n.xdut.xgain.xgain.xm7.nsg13_lv_nmos[gm]
let gm_m9_ms=1e3*@n.xdut.xbuf.xm9.nsg13_lv_nmos[gm]
let id_m1_ma=1e3*@n.xdut.xfront.xin.xm1.nsg13_lv_nmos[ids]
let id_m3_ma=1e3*@n.xdut.xfront.xin.xm3.nsg13_lv_nmos[ids]
let id_m5_ma=1e3*@n.xdut.xgain.xgain.xm5.nsg13_lv_nmos[ids]
let id_m7_ma=1e3*@n.xdut.xgain.xgain.xm7.nsg13_lv_nmos[ids]
let id_m9_ma=1e3*@n.xdut.xbuf.xm9.nsg13_lv_nmos[ids]
let gm_id_m1=gm_m1_ms/id_m1_ma
let gm_id_m3=gm_m3_ms/id_m3_ma
let gm_id_m5=gm_m5_ms/id_m5_ma
let gm_id_m7=gm_m7_ms/id_m7_ma
let gm_id_m9=gm_m9_ms/id_m9_ma
print gm_m1_ms gm_m3_ms gm_m5_ms gm_m7_ms gm_m9_ms
print id_m1_ma id_m3_ma id_m5_ma id_m7_ma id_m9_ma
print gm_id_m1 gm_id_m3 gm_id_m5 gm_id_m7 gm_id_m9
.endc
.end
