* budlna bias

.subckt bias vdd vss en vbcg vbgain vbbuf vbsink vbdet

* constant-gm core
* The core devices are the input devices' own kind (L = 0.13u, 2u fingers), so I0 holds their gm
* against the bias resistor. Cascodes of L = 0.5u keep both core devices near 0.15 V of VDS,
* because at L = 0.13u a VDS step of 0.1 V moves the current by several percent. K = 16 puts
* about 110 mV across the degeneration, so the pair's offset moves I0 by about 3.5% (sigma).
XMref nref ncore vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ unit device, I0 near 32 uA at typical; 8u halves the offset of a 4u unit
XMcref ncore ncore nref vss sg13_lv_nmos w=32u l=0.5u ng=16
XMwide nwide ncore degen vss sg13_lv_nmos w=128u l=0.13u ng=64 $ sixteen units, K = 16
XMcwide pcore ncore nwide vss sg13_lv_nmos w=256u l=0.5u ng=128 $ eight times XMcref
XRdegen degen vss vss rppd w=1u l=13.2u $ 3.4 kOhm
XMpref ncore pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ mirror unit is 8u at I0/4, low density for 0.5 V of VSG at slow_hot; L = 2u halves the supply dependence of I0
XMpdiode pcore pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ same as XMpref

* start-up
* The start-up compares the NMOS core's current with one PMOS mirror unit. Sensing pcore alone
* let current that reached pcore from outside the core hide the zero-current state, which the
* noise and compression decks met at slow_cold_bcs as an operating point with no solution.
XMsense idle ncore vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of XMref, I0/2 once running
XMload idle pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one mirror unit, I0/4
XMbleed idle vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ lifts idle while both are off
XMkick pcore idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ draws on pcore while idle is high, leaks a few nA once running

* enable inverter
XMinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VGS over R current
XMvref vgs_error pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ I0 into the sensor
XMvsense vgs_error vgs_node vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ low density, so its VGS falls with temperature
XMvgain vgs_mirror vgs_error vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ carries Iv/2 at about 0.45 V of gate
XMvdiode vgs_mirror vgs_mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ two mirror units, so a unit carries Iv/4
XMvdrive vgs_node vgs_mirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ four units, so Iv is twice the XMvgain current
XRvgs vgs_node vss vss rppd w=1u l=40u $ 10.3 kOhm, Iv near 37 uA at typical
XRzero vgs_error vgs_zero vss rppd w=1u l=3u $ 840 Ohm puts a zero near crossover for 70 degrees of margin or more
XCcomp vgs_zero vss cap_cmim w=50u l=50u $ 3.75 pF dominant pole of the VGS loop

* vbcg target, I0 through six resistor units
* The target current comes from the PMOS mirror through a long NMOS pair, because a copy of the
* 4u core device at L = 0.13u set as much of the gm spread as the core itself.
XMtfeed tdiode pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ I0
XMtdiode tdiode tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4 $ strong inversion and 64 um2, so the copy of I0 matches within 1%
XMtsink target tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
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
XRd1 vdd cg_drain vss rppd w=1u l=4.1u $ about one unit against six, so the replica carries about 6 I0
XMcgreplica cg_drain vbcg cg_source vss sg13_lv_nmos w=24u l=0.13u ng=12 $ M1 density at 2u fingers, 24u for its offset
XRcgloss cg_source vss vss rppd w=7u l=0.5u $ stands for Lin's loss and RCM at the replica, (1.7 + 2 x 1) Ohm times the M1 current ratio of 7.4

* servo amplifier, cg_drain against target
XMtaila taila tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4 $ I0 off the long diode, so both tails match within 1%
XMtailb tailb tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XMena sourcea en taila vss sg13_lv_nmos w=4u l=0.13u ng=2
XMenb sourceb en tailb vss sg13_lv_nmos w=4u l=0.13u ng=2
XRsplit sourcea sourceb vss rppd w=1u l=7.5u $ 2 kOhm keeps 54 degrees of phase margin into the gate-bias lines at fast_cold
XMina vdd cg_drain sourcea vss sg13_lv_nmos w=16u l=1u ng=8
XMinb pull target sourceb vss sg13_lv_nmos w=16u l=1u ng=8
XMpull pull pull vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ wide, so XMinb keeps its VDS at slow_cold
XMturn sink pull vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMsink sink sink vss vss sg13_lv_nmos w=4u l=2u ng=1 $ strong inversion, so XMdown copies it within about 1%
XMdown vbcg sink vss vss sg13_lv_nmos w=32u l=2u ng=8 $ eight times the XMinb current, 8 I0 at balance

* vbcg feed and enable
* The feed matches XMdown at balance and charges the gate-bias lines at enable. While vbcg is
* off, the feed flows into a dummy diode, so that its drain stays near 0.5 V; letting it rise
* to vdd coupled 65 mV into pcore through the feed's gate and disturbed every bias output for
* about 200 ns.
XMcgfeed cg_feed pcore vdd vdd sg13_lv_pmos w=256u l=2u ng=64 $ 8 I0
XMcgswitch vbcg disable cg_feed vdd sg13_lv_pmos w=64u l=0.13u ng=32 $ wide, so that its drop leaves the feed in saturation
XMcgdump cg_feed disable cg_dump vss sg13_lv_nmos w=16u l=0.13u ng=8
XMcgdiode cg_dump cg_dump vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ near the replica density, so cg_dump sits near vbcg
XMcgoff vbcg disable vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCcg vbcg vss cap_cmim w=50u l=50u $ 3.75 pF holds the servo stable with a light load

* vbgain servo, a copy of the vbcg servo without the enable
* The replica runs at the gain-stage density with its drain near vdd like the gain-stage
* drains. Its target current mixes I0 with Iv, so that gm holds over temperature at this density.
XMgtfixed gtdiode pcore vdd vdd sg13_lv_pmos w=48u l=2u ng=12 $ 1.5 I0
XMgtflat gtdiode vgs_mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ Iv/2, which lifts the current in the cold less than I0 drops there
XMgtdiode gtdiode gtdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XMgtsink gain_target gtdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XRgt1 vdd gt1 vss rppd w=1u l=4.2u
XRgt2 gt1 gt2 vss rppd w=1u l=4.2u
XRgt3 gt2 gain_target vss rppd w=1u l=4.2u
XRgd vdd gain_drain vss rppd w=1u l=5.7u $ sets the replica at 0.17 mA, 1.1 mA in M5
XMgainreplica gain_drain vbgain vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ M5 density at 2u fingers
XMgtaila gtaila tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4 $ I0 off the long diode
XMgtailb gtailb tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XRgsplit gtaila gtailb vss rppd w=1u l=1.5u $ 0.4 kOhm, since the light vbgain load leaves this loop over 100 degrees of margin
XMgina vdd gain_drain gtaila vss sg13_lv_nmos w=16u l=1u ng=8
XMginb gpull gain_target gtailb vss sg13_lv_nmos w=16u l=1u ng=8
XMgpull gpull gpull vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMgturn gsink gpull vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMgsink gsink gsink vss vss sg13_lv_nmos w=4u l=2u ng=1
XMgdown vbgain gsink vss vss sg13_lv_nmos w=4u l=2u ng=1 $ the XMginb current, I0 at balance
XMgfeed vbgain pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ I0
XCgain vbgain vss cap_cmim w=32u l=32u $ 1.5 pF

* vbdet replica, half I0 and half Iv
XMdetfixed vbdet pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit of I0
XMdetflat vbdet vgs_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ one unit of Iv
XMdetreplica vbdet vbdet vss vss sg13_lv_nmos w=9u l=1u ng=3 $ the detector pair geometry (L = 1 um) at about 2 uA/um, near threshold
XCdet vbdet vss cap_cmim w=20u l=20u $ 0.6 pF

* vbsink servo, tail replica at the output's VDS
* A replica follower sets the replica tail's drain at the output level, so the tails do not
* lose current at the low supply, where the outputs sit 0.3 V below the tail's VGS.
XMttflat ttdiode vgs_mirror vdd vdd sg13_lv_pmos w=64u l=2u ng=16 $ 2 Iv
XMttdiode ttdiode ttdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XMttsink tail_target ttdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XRtt1 vdd tt1 vss rppd w=1u l=4.2u
XRtt2 tt1 tt2 vss rppd w=1u l=4.2u
XRtt3 tt2 tail_target vss rppd w=1u l=4.2u
XRtd vdd tail_drain vss rppd w=1u l=8.15u $ sets the replica at 0.13 mA, 2.3 mA in M11
XMfreplica tail_drain vbbuf tail_source vss sg13_lv_nmos w=6u l=0.13u ng=3 $ three fingers of M9
XMsinkreplica tail_source vbsink vss vss sg13_lv_nmos w=15.6u l=0.26u ng=2 $ two fingers of M11
XMttaila ttaila tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XMttailb ttailb tdiode vss vss sg13_lv_nmos w=16u l=4u ng=4
XRtsplit ttaila ttailb vss rppd w=1u l=3.75u $ 1 kOhm, 75 degrees of margin at fast_cold
XMtina vdd tail_drain ttaila vss sg13_lv_nmos w=16u l=1u ng=8
XMtinb tpull tail_target ttailb vss sg13_lv_nmos w=16u l=1u ng=8
XMtpull tpull tpull vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMtturn tsink tpull vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMtsinkd tsink tsink vss vss sg13_lv_nmos w=4u l=2u ng=1
XMtdown vbsink tsink vss vss sg13_lv_nmos w=4u l=2u ng=1 $ the XMtinb current, I0 at balance
XMtailfeed vbsink pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ I0
XCsink vbsink vss cap_cmim w=32u l=32u $ 1.5 pF

* vbbuf just below vdd
XRbuf vdd vbbuf vss rppd w=1u l=6u $ 1.6 kOhm, about 40 mV of drop
XMbuf vbbuf ttdiode vss vss sg13_lv_nmos w=4u l=4u ng=1 $ Iv/2 off the long diode, not off vbsink, which would close a positive loop through the replica follower
XCbuf vbbuf vss cap_cmim w=20u l=20u $ 0.6 pF

.ends bias
