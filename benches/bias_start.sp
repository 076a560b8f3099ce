bias block started from its zero-current state

.include ../circuits/bias.sp

* supplies: the bias block alone on vbias, its loads on vload
vbias bsup 0 {vdd}
rbias bsup vdd 0.5
vload lsup 0 {vdd}
rload lsup vddload 0.5
ren vddload en 1k

xdut vdd 0 en vbcg vbgain vbbuf vbsink vbdet bias

* vbcg: gate-bias lines of M1/M2 and M3/M4, with their coupling capacitors and devices
xrb1 g1 vbcg 0 rppd w=0.5u l=2.8u
xrb2 g2 vbcg 0 rppd w=0.5u l=2.8u
xrb3 g3 vbcg 0 rppd w=0.5u l=2.8u
xrb4 g4 vbcg 0 rppd w=0.5u l=2.8u
xcx1 g1 0 cap_cmim w=27.8u l=27.8u
xcx2 g2 0 cap_cmim w=27.8u l=27.8u
xcc3 g3 0 cap_cmim w=75u l=75u
xcc4 g4 0 cap_cmim w=75u l=75u
xm1 vddload g1 0 0 sg13_lv_nmos w=160u l=0.13u ng=80
xm2 vddload g2 0 0 sg13_lv_nmos w=160u l=0.13u ng=80
xm3 vddload g3 0 0 sg13_lv_nmos w=416u l=0.13u ng=208
xm4 vddload g4 0 0 sg13_lv_nmos w=416u l=0.13u ng=208

* vbgain: four gain-stage gate lines
xrb5 g5 vbgain 0 rppd w=0.5u l=9.5u
xrb6 g6 vbgain 0 rppd w=0.5u l=9.5u
xrb7 g7 vbgain 0 rppd w=0.5u l=9.5u
xrb8 g8 vbgain 0 rppd w=0.5u l=9.5u
xcc5 g5 0 cap_cmim w=32u l=32u
xcc6 g6 0 cap_cmim w=32u l=32u
xcc7 g7 0 cap_cmim w=32u l=32u
xcc8 g8 0 cap_cmim w=32u l=32u
xm5 vddload g5 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xm6 vddload g6 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xm7 vddload g7 0 0 sg13_lv_nmos w=60u l=0.13u ng=30
xm8 vddload g8 0 0 sg13_lv_nmos w=60u l=0.13u ng=30

* vbbuf and vbsink: follower gate lines and tail current sources
xrb9 g9 vbbuf 0 rppd w=0.5u l=9.5u
xrb10 g10 vbbuf 0 rppd w=0.5u l=9.5u
xcc9 g9 0 cap_cmim w=32u l=32u
xcc10 g10 0 cap_cmim w=32u l=32u
xm11 vddload vbsink 0 0 sg13_lv_nmos w=327.6u l=0.26u ng=42
xm12 vddload vbsink 0 0 sg13_lv_nmos w=327.6u l=0.26u ng=42

* vbdet: detector and replica pair gate lines
xrd1 gd1 vbdet 0 rppd w=1u l=9.1u
xrd2 gd2 vbdet 0 rppd w=1u l=9.1u
xrd3 gd3 vbdet 0 rppd w=1u l=9.1u
xrd4 gd4 vbdet 0 rppd w=1u l=9.1u
xcd1 gd1 0 cap_cmim w=14.1u l=14.1u
xcd2 gd2 0 cap_cmim w=14.1u l=14.1u
xcd3 gd3 0 cap_cmim w=14.1u l=14.1u
xcd4 gd4 0 cap_cmim w=14.1u l=14.1u
xmd1 vddload gd1 0 0 sg13_lv_nmos w=12u l=1u ng=6
xmd2 vddload gd2 0 0 sg13_lv_nmos w=12u l=1u ng=6
xmd3 vddload gd3 0 0 sg13_lv_nmos w=12u l=1u ng=6
xmd4 vddload gd4 0 0 sg13_lv_nmos w=12u l=1u ng=6

* Guide the operating point to the running state, and start the transient from the zero-current
* state. Without uic the initial conditions hold only for the transient's own operating point.
.nodeset v(xdut.ncore)=0.55 v(xdut.pcore)={vdd-0.55}
.ic v(xdut.ncore)=0 v(xdut.pcore)={vdd}

.option method=gear reltol=1e-4

.control
echo "bias_start: operating point"
op
let op_current_ua=-1e6*i(vbias)

echo "bias_start: transient from the zero-current state"
save i(vbias)
tran 0.5n 3u 0 0.5n
meas tran start_current_a find i(vbias) at=0
meas tran end_current_a avg i(vbias) from=2.9u to=3u
let held_current_ua=-1e6*start_current_a
let op_current_ua=op1.op_current_ua
let current_ratio=-1e6*end_current_a/op_current_ua
print op_current_ua held_current_ua current_ratio
.endc

.end
