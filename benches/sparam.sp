budlna S-parameters through de-embedded bench baluns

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

* device with its baluns, ports 1 and 2
vp1 p1 0 dc 0 ac 1 portnum 1 z0=50
xbi p1 0 inp inn bench_balun ratio=1
xdut inp inn outp outn en start rst_n clk vth pass done count0 count1 count2 count3 count4 count5 vdd 0 budlna
xbo p2 0 outp outn bench_balun ratio=1.414
vp2 p2 0 dc 0 ac 0 portnum 2 z0=50

* input balun alone, ports 3 and 4
vp3 p3 0 dc 0 ac 0 portnum 3 z0=50
xba p3 0 a4p a4n bench_balun ratio=1
vp4 a4p a4n dc 0 ac 0 portnum 4 z0=50
ra a4n 0 1g

* output balun alone, ports 5 and 6
vp5 b5p b5n dc 0 ac 0 portnum 5 z0=100
xbb p6 0 b5p b5n bench_balun ratio=1.414
vp6 p6 0 dc 0 ac 0 portnum 6 z0=50
rb b5n 0 1g

.control
* Sweep 0.5 to 20 GHz in 125 MHz steps, so points 44 to 60 span 6.0 to 8.0 GHz
sp lin 157 0.5g 20g

* convert each two-port to ABCD
let ta=((1+s_1_1)*(1-s_2_2)+s_1_2*s_2_1)/(2*s_2_1)
let tb=((1+s_1_1)*(1+s_2_2)-s_1_2*s_2_1)/(2*s_2_1)*50
let tc=((1-s_1_1)*(1-s_2_2)-s_1_2*s_2_1)/(2*s_2_1)/50
let td=((1-s_1_1)*(1+s_2_2)+s_1_2*s_2_1)/(2*s_2_1)
let pa=((1+s_3_3)*(1-s_4_4)+s_3_4*s_4_3)/(2*s_4_3)
let pb=((1+s_3_3)*(1+s_4_4)-s_3_4*s_4_3)/(2*s_4_3)*50
let pc=((1-s_3_3)*(1-s_4_4)-s_3_4*s_4_3)/(2*s_4_3)/50
let pd=((1-s_3_3)*(1+s_4_4)+s_3_4*s_4_3)/(2*s_4_3)
let qa=((1+s_5_5)*(1-s_6_6)+s_5_6*s_6_5)/(2*s_6_5)*sqrt(2)
let qb=((1+s_5_5)*(1+s_6_6)-s_5_6*s_6_5)/(2*s_6_5)*sqrt(5000)
let qc=((1-s_5_5)*(1-s_6_6)-s_5_6*s_6_5)/(2*s_6_5)/sqrt(5000)
let qd=((1-s_5_5)*(1+s_6_6)+s_5_6*s_6_5)/(2*s_6_5)/sqrt(2)

* remove the baluns: inverse(input balun) x total x inverse(output balun)
let adet=pa*pd-pb*pc
let bdet=qa*qd-qb*qc
let ka=(pd*ta-pb*tc)/adet
let kb=(pd*tb-pb*td)/adet
let kc=(pa*tc-pc*ta)/adet
let kd=(pa*td-pc*tb)/adet
let xa=(ka*qd-kb*qc)/bdet
let xb=(kb*qa-ka*qb)/bdet
let xc=(kc*qd-kd*qc)/bdet
let xd=(kd*qa-kc*qb)/bdet

* back to S with 50 Ohm in and 100 Ohm out, both differential
let den=xa*100+xb+xc*5000+xd*50
let d11=(xa*100+xb-xc*5000-xd*50)/den
let d12=2*(xa*xd-xb*xc)*sqrt(5000)/den
let d21=2*sqrt(5000)/den
let d22=(-xa*100+xb-xc*5000+xd*50)/den

* figures
let s21db=db(d21)
let s11db=db(d11)
let delta=d11*d22-d12*d21
let mu=(1-mag(d11)^2)/(mag(d22-delta*conj(d11))+mag(d12*d21))
let s21_min_db=vecmin(s21db[44,60])
let s11_max_db=vecmax(s11db[44,60])
let mu_min=vecmin(mu)
let s21_7g_db=s21db[52]
let balun_loss_db=-db(s_4_3[52])
print s21_min_db s11_max_db mu_min s21_7g_db balun_loss_db

* keep the de-embedded curves in the run folder
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.txt s21db s11db mu
.endc
.end
