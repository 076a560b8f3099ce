* budlna bias

.subckt bias vdd vss en vbcg vbgain vbbuf vbsink vbdet

* constant-gm core
* The core devices are the input devices' own kind (L = 0.13u, 2u fingers), so I0 holds their gm
* against the bias resistor. Cascodes of L = 0.5u keep both core devices near 0.2 V of VDS,
* because at L = 0.13u a VDS step of 0.1 V moves the current by several percent.
XMref nref ncore vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ unit device, I0 near 35 uA at typical
XMcref ncore ncore nref vss sg13_lv_nmos w=32u l=0.5u ng=16
XMwide nwide ncore degen vss sg13_lv_nmos w=16u l=0.13u ng=8 $ four units, K = 4
XMcwide pcore ncore nwide vss sg13_lv_nmos w=128u l=0.5u ng=64 $ four times XMcref
XRdegen degen vss vss rppd w=1u l=8u $ 2.1 kOhm
XMpref ncore pcore vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ mirror unit is one 4u finger at I0/4; L = 2u halves the supply dependence of I0
XMpdiode pcore pcore vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ same as XMpref

* start-up
XMsense running pcore vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ short, so it holds running at vdd once the core conducts
XMbleed running pcore vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ strongest while pcore sits at vdd, 1.1 uA or less once running
XMkick ncore running vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ lifts ncore while running is low, leaks 3 nA or less once running

* enable inverter
XMinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VGS over R current
XMvref vgs_error pcore vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ I0 into the sensor
XMvsense vgs_error vgs_node vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ low density, so its VGS falls with temperature
XMvgain vgs_mirror vgs_error vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ carries Iv/2 at about 0.45 V of gate
XMvdiode vgs_mirror vgs_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ two mirror units
XMvdrive vgs_node vgs_mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, so Iv is twice the XMvgain current
XRvgs vgs_node vss vss rppd w=1u l=40u $ 10.3 kOhm, Iv near 37 uA at typical
XRzero vgs_error vgs_zero vss rppd w=1u l=3u $ 840 Ohm puts a zero near crossover for 70 degrees of margin or more
XCcomp vgs_zero vss cap_cmim w=50u l=50u $ 3.75 pF dominant pole of the VGS loop

* vbcg target, I0 through six resistor units
XMtref tref ncore vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ copy of XMref and XMcref
XMtcas target ncore tref vss sg13_lv_nmos w=32u l=0.5u ng=16
XRt1 vdd t1 vss rppd w=1u l=4.2u
XRt2 t1 t2 vss rppd w=1u l=4.2u
XRt3 t2 t3 vss rppd w=1u l=4.2u
XRt4 t3 t4 vss rppd w=1u l=4.2u
XRt5 t4 t5 vss rppd w=1u l=4.2u
XRt6 t5 target vss rppd w=1u l=4.2u

* vbcg replica, drain near vdd like M1 and M3
* The replica drain sits about 0.26 V below vdd, so its VDS follows the supply as that of the
* input devices does. A diode-connected replica at VDS = VGS left gm3 7% low at slow_cold from
* DIBL alone.
XRd1 vdd d1 vss rppd w=1u l=4.2u $ two units against six, so the replica carries about 3 I0
XRd2 d1 cg_drain vss rppd w=1u l=4.2u
XMcgreplica cg_drain vbcg cg_source vss sg13_lv_nmos w=12u l=0.13u ng=6 $ M1 density at 2u fingers
XRcgloss cg_source vss vss rppd w=7u l=0.5u $ 29 Ohm is a 2.1 Ohm Lin loss times the M1 current ratio of 13.5

* servo amplifier, cg_drain against target
XMtaila taila_low ncore vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ I0/2, cascoded like the core
XMtailca taila ncore taila_low vss sg13_lv_nmos w=8u l=0.5u ng=4
XMtailb tailb_low ncore vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtailcb tailb ncore tailb_low vss sg13_lv_nmos w=8u l=0.5u ng=4
XMena sourcea en taila vss sg13_lv_nmos w=4u l=0.13u ng=2
XMenb sourceb en tailb vss sg13_lv_nmos w=4u l=0.13u ng=2
XRsplit sourcea sourceb vss rppd w=1u l=15u $ 4 kOhm of degeneration keeps the loop stable into the gate-bias lines
XMina vdd cg_drain sourcea vss sg13_lv_nmos w=16u l=1u ng=8
XMinb pull target sourceb vss sg13_lv_nmos w=16u l=1u ng=8
XMpull pull pull vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ wide, so XMinb keeps its VDS at slow_cold
XMturn sink pull vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMsink sink sink vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMdown vbcg sink vss vss sg13_lv_nmos w=32u l=0.5u ng=16 $ sixteen times the XMinb current, 8 I0 at balance

* vbcg feed and enable
* The feed matches XMdown at balance and charges the gate-bias lines at enable. While vbcg is
* off, the feed flows into a dummy diode, so that its drain stays near 0.5 V; letting it rise
* to vdd coupled 65 mV into pcore through the feed's gate and disturbed every bias output for
* about 200 ns.
XMcgfeed cg_feed pcore vdd vdd sg13_lv_pmos w=128u l=2u ng=32 $ 8 I0
XMcgswitch vbcg disable cg_feed vdd sg13_lv_pmos w=64u l=0.13u ng=32 $ wide, so that its drop leaves the feed in saturation
XMcgdump cg_feed disable cg_dump vss sg13_lv_nmos w=16u l=0.13u ng=8
XMcgdiode cg_dump cg_dump vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ near the replica density, so cg_dump sits near vbcg
XMcgoff vbcg disable vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCcg vbcg vss cap_cmim w=50u l=50u $ 3.75 pF holds the servo stable with a light load

* vbgain replica, half I0 and half Iv
XMgainfixed vbgain pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ two units of I0
XMgainflat vbgain vgs_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ two units of Iv
XMgainreplica vbgain vbgain vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ gain-stage density at one 2.5u finger
XCgain vbgain vss cap_cmim w=20u l=20u $ 0.6 pF

* vbdet replica, half I0 and half Iv
XMdetfixed vbdet pcore vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ one unit of I0
XMdetflat vbdet vgs_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ one unit of Iv
XMdetreplica vbdet vbdet vss vss sg13_lv_nmos w=9u l=1u ng=3 $ the detector pair geometry (L = 1 um) at about 2 uA/um, near threshold
XCdet vbdet vss cap_cmim w=20u l=20u $ 0.6 pF

* vbsink replica, mostly Iv
XMsinkfixed vbsink pcore vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ one unit of I0
XMsinkflat vbsink vgs_mirror vdd vdd sg13_lv_pmos w=24u l=2u ng=6 $ six units of Iv hold the tail current within 9% over the corners at a fixed drain voltage
XMsinkreplica vbsink vbsink vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ buffer current-source density at one 2.5u finger
XCsink vbsink vss cap_cmim w=20u l=20u $ 0.6 pF

* vbbuf just below vdd
XRbuf vdd vbbuf vss rppd w=1u l=6u $ 1.6 kOhm, about 55 mV of drop
XMbuf vbbuf vbsink vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ half of XMsinkreplica, about 35 uA
XCbuf vbbuf vss cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
