* budlna top level

.include inductor.sp
.include lna_input.sp
.include lna_gain.sp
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

* input shunt inductors
* Lin is the DC path of M1/M2 and tunes out about 0.7 pF of input node
xlinp inp vss inductor ind=0.75n
xlinn inn vss inductor ind=0.75n

* input stage with its tuned loads
xin inp inn cgp cgn csp csn vbcg vdd vss lna_input
xl1p vdd cgp inductor ind=3.0n
xl1n vdd cgn inductor ind=3.0n
* L3 = 0.6 L1 keeps Z3/Z1 equal to R3/R1 at every frequency
xl3p vdd csp inductor ind=1.8n
xl3n vdd csn inductor ind=1.8n

* gain stage with its tuned loads
xgain cgp cgn csp csn outp2 outn2 vbgain vdd vss lna_gain
* L5 tunes the gain-stage outputs above the input-stage peak, which flattens the band
xl5p vdd outp2 inductor ind=1.4n
xl5n vdd outn2 inductor ind=1.4n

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
