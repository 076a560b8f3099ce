* budlna bias

.subckt bias vdd vss en vbcg vbgain vbbuf vbsink vbdet

* constant-gm core
XMref ncore ncore vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ unit device at L = 0.5u, because 0.13u tracked the corners worse
XMwide pcore ncore degen vss sg13_lv_nmos w=32u l=0.5u ng=16 $ four units, K = 4
XRdegen degen vss vss rppd w=1u l=8u $ 2.1 kOhm sets I0 near 37 uA at typical
XMpref ncore pcore vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ mirror unit is one 2u finger at I0/4
XMpdiode pcore pcore vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ same as XMpref

* start-up
XMsense running pcore vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ short, so it holds running at vdd once the core conducts
XMbleed running pcore vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ strongest while pcore sits at vdd, 1.1 uA or less once running
XMkick ncore running vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ lifts ncore while running is low, leaks 3 nA or less once running

* enable inverter
XMinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two small gates only
XMinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for a balanced threshold

* VGS over R current
XMvref vgs_error pcore vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ I0 into the sensor
XMvsense vgs_error vgs_node vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ low density, so its VGS falls with temperature
XMvgain vgs_mirror vgs_error vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ carries Iv/2 at about 0.45 V of gate
XMvdiode vgs_mirror vgs_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ two mirror units
XMvdrive vgs_node vgs_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ four units, so Iv is twice the XMvgain current
XRvgs vgs_node vss vss rppd w=1u l=40u $ 10.3 kOhm, Iv near 37 uA at typical
XRzero vgs_error vgs_zero vss rppd w=1u l=3u $ 840 Ohm puts a zero near crossover for 70 degrees of margin or more
XCcomp vgs_zero vss cap_cmim w=50u l=50u $ 3.75 pF dominant pole of the VGS loop

* vbcg replica, half I0 and half Iv
XMcgfixed cg_feed pcore vdd vdd sg13_lv_pmos w=32u l=1u ng=16 $ sixteen units of I0; the feed current charges about 10 pF of gate coupling at enable, so it is eight times the density share
XMcgflat cg_feed vgs_mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=16 $ sixteen units of Iv, and the mix holds gm R within 5% over the corners
XMcgswitch vbcg disable cg_feed vdd sg13_lv_pmos w=64u l=0.13u ng=32 $ wide, so that its drop leaves the mirror in saturation
XMcgreplica vbcg vbcg cg_source vss sg13_lv_nmos w=40u l=0.13u ng=16 $ M1 density at 2.5u fingers, eight times the first cut with its feed
XRcgloss cg_source vss vss rppd w=10u l=0.25u $ 10 Ohm is a 2 Ohm Lin loss times the M1 current ratio of 5
XMcgoff vbcg disable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ discharges the input-stage gates to 1% within 10 ns
XCcg vbcg vss cap_cmim w=20u l=20u $ 0.6 pF, small so that enable settles to 1% within 40 ns

* vbgain replica, half I0 and half Iv
XMgainfixed vbgain pcore vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ two units of I0
XMgainflat vbgain vgs_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ two units of Iv
XMgainreplica vbgain vbgain vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ gain-stage density at one 2.5u finger
XCgain vbgain vss cap_cmim w=20u l=20u $ 0.6 pF

* vbdet replica, half I0 and half Iv
XMdetfixed vbdet pcore vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ one unit of I0
XMdetflat vbdet vgs_mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ one unit of Iv
XMdetreplica vbdet vbdet vss vss sg13_lv_nmos w=9u l=1u ng=3 $ the detector pair geometry (L = 1 um) at about 2 uA/um, near threshold
XCdet vbdet vss cap_cmim w=20u l=20u $ 0.6 pF

* vbsink replica, mostly Iv
XMsinkfixed vbsink pcore vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ one unit of I0
XMsinkflat vbsink vgs_mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=6 $ six units of Iv hold the buffer current within 9% over the corners
XMsinkreplica vbsink vbsink vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ buffer current-source density at one 2.5u finger
XCsink vbsink vss cap_cmim w=20u l=20u $ 0.6 pF

* vbbuf just below vdd
XRbuf vdd vbbuf vss rppd w=1u l=6u $ 1.6 kOhm, about 55 mV of drop
XMbuf vbbuf vbsink vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ half of XMsinkreplica, about 35 uA
XCbuf vbbuf vss cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
