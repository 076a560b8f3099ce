* Input stage with its off-core inductors

.subckt front_end inp inn cgp cgn csp csn vbcg vdd vss

* input shunt inductors, returned to the damping resistor at their centre tap
* Lin is the DC path of M1/M2 and resonates the 1.8 pF of the extracted input node
xlinp inp ltap inductor ind=0.39n
xlinn inn ltap inductor ind=0.39n

* input stage with its tuned loads
xin inp inn ltap cgp cgn csp csn vbcg vdd vss lna_input
xl1p vdd cgp inductor ind=2.15n
xl1n vdd cgn inductor ind=2.15n
xl3p vdd csp inductor ind=0.80n
xl3n vdd csn inductor ind=0.80n
.ends front_end
