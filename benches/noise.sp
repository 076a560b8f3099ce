budlna noise figure through de-embedded bench baluns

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

* source, device and load
vs s0 0 dc 0 ac 1
rsrc s0 s1 50
xbi s1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo o2 0 outp outn bench_balun ratio=1.414
rload o2 0 50 noisy=0

.control
* The simulator runs the bench resistors at the corner temperature. The
* source and input balun are rescaled to 290 K here, so F follows the
* standard definition at every corner. The output balun and the load belong
* to the receiver, so their noise is taken out, as a noise meter's own
* second-stage correction would.
noise v(o2) vs lin 17 6g 8g 1
setplot noise1
let kelvin=@rsrc[temp]+273.15
let scale=290/kelvin
let source=onoise_rsrc^2+onoise_r.xbi.rp^2+onoise_r.xbi.rs^2
let receiver=onoise_r.xbo.rp^2+onoise_r.xbo.rs^2
let total=onoise_spectrum^2-(1-scale)*source-receiver
let nf_total_db=10*log10(total/(scale*onoise_rsrc^2))
let source_290k=scale*onoise_rsrc^2

* keep the per-device noise for tools/noise_table.py
set filetype=ascii
write noise_split.raw

* Take the input balun loss, from available power to load power, in a
* circuit of its own, because the co-simulated sequencer runs only once
source $ROOT/benches/balun_loss.cir
let nf_db=noise1.nf_total_db-loss_in_db
let nf_max_db=vecmax(nf_db)
let nf_7g_db=nf_db[8]
let balun_loss_db=loss_in_db[8]
print nf_max_db nf_7g_db balun_loss_db

* keep the NF curve in the run folder
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt nf_db
.endc
.end
