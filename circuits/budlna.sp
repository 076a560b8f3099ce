* budlna top level

.include inductor.sp
.include lna_input.sp
.include front_end.sp
.include lna_gain.sp
.include gain_stage.sp
.include lna_buffer.sp
.include bias.sp
.include detector.sp
.include comparator.sp
.include sequencer.sp

.subckt budlna inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd vss

* supply decoupling
* 20 pF holds vdd at RF against the bench supply impedance
xdec1 vdd vss cap_cmim w=58u l=58u
xdec2 vdd vss cap_cmim w=58u l=58u
xdec3 vdd vss cap_cmim w=58u l=58u
xdec4 vdd vss cap_cmim w=58u l=58u

* input stage
xfront inp inn cgp cgn csp csn vbcg vdd vss front_end

* gain stage
xgain cgp cgn csp csn outp2 outn2 vbgain vdd vss gain_stage

* output buffer
xbuf outp2 outn2 outp outn vbbuf vbtail vdd vss lna_buffer

* bias
xbias vdd vss lna_en vbcg vbgain vbbuf vbtail vbdet bias

* test mode
xdet outp2 outn2 vth vbdet det detref thr vdd vss detector
xclk clk_int clk vdd vss sg13g2_buf_1
xcmp det thr clk_int dec vdd vss comparator
xseq clk_int rst_n start en dec lna_en pass done count0 count1 count2 count3 count4 count5 vdd vss sequencer
.ends budlna
