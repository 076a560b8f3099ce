* Gain stage with its off-core inductors

.subckt gain_stage cgp cgn csp csn outp2 outn2 vbgain vdd vss

* combining stage
xgain cgp cgn csp csn outp2 outn2 vbgain vdd vss lna_gain

* L5 tunes the gain-stage outputs above the input-stage peak, which flattens the band
xl5p vdd outp2 inductor ind=1.05n
xl5n vdd outn2 inductor ind=1.05n
.ends gain_stage
