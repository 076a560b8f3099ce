* Square-law RF detector

.subckt detector outp2 outn2 vth vbdet det detref thr vdd vss

* couple the RF to the pair gates
xccp outp2 gatep cap_cmim w=10.2u l=10.2u $ 160 fF, about 0.65 of the RF reaches the gate
xccn outn2 gaten cap_cmim w=10.2u l=10.2u $ 160 fF
xrbp gatep vbdet vss rppd w=1u l=9.1u $ 2.4 kOhm, 0.6 ns high-pass with the gate
xrbn gaten vbdet vss rppd w=1u l=9.1u $ 2.4 kOhm

* bias the replica gates the same way
xccrp gaterp vss cap_cmim w=10.2u l=10.2u $ matches xccp
xccrn gatern vss cap_cmim w=10.2u l=10.2u $ matches xccn
xrbrp gaterp vbdet vss rppd w=1u l=9.1u $ matches xrbp
xrbrn gatern vbdet vss rppd w=1u l=9.1u $ matches xrbn

* detector and replica pairs
xpair1 sense gatep vss vss sg13_lv_nmos w=12u l=1u ng=6 $ 6 x the vbdet diode, sized for mismatch
xpair2 sense gaten vss vss sg13_lv_nmos w=12u l=1u ng=6 $ 6 x the vbdet diode
xrep1 senseref gaterp vss vss sg13_lv_nmos w=12u l=1u ng=6 $ matches xpair1
xrep2 senseref gatern vss vss sg13_lv_nmos w=12u l=1u ng=6 $ matches xpair2

* load both sense nodes with cross-coupled mirrors
* Each side feeds half of the other side's diode current into its own sense node. The rest
* current then falls to two thirds and the RF step grows by four thirds at det, while detref
* moves down by half as much, which widens the decision window.
xdiode sense sense vdd vdd sg13_lv_pmos w=48u l=1u ng=12 $ low overdrive for headroom at slow_hot
xinject sense senseref vdd vdd sg13_lv_pmos w=24u l=1u ng=6 $ half of xrdiode
xrdiode senseref senseref vdd vdd sg13_lv_pmos w=48u l=1u ng=12 $ matches xdiode
xrinject senseref sense vdd vdd sg13_lv_pmos w=24u l=1u ng=6 $ half of xdiode

* mirror into det and detref
xout det sense vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ two thirds of xdiode, 24 uA at rest
xrout detref senseref vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ matches xout

* load and filter det
* The pedestal from vdd keeps det inside the comparator input range at slow_cold.
xrup det vdd vss rppd w=0.5u l=333.9u $ 170 kOhm, pedestal of 0.12 vdd
xrdn det vss vss rppd w=0.5u l=45.5u $ 23.2 kOhm, 20.4 kOhm with xrup
xcdet det vss cap_cmim w=18u l=18u $ 490 fF, 10 ns with 20.4 kOhm

* load and filter detref
* The detref load differs from the det load so that thr, after the divider, follows the det
* rest level over bias current and supply. vdd - vth alone then sets the margin.
xrupr detref vdd vss rppd w=0.5u l=591.5u $ 301 kOhm
xrdnr detref vss vss rppd w=0.5u l=50.4u $ 25.7 kOhm
xcref detref vss cap_cmim w=18u l=18u $ equal to xcdet for balanced kickback

* pull thr towards vth
xrthr detref thr vss rppd w=0.5u l=78.6u $ 40 kOhm, large against the detref load
xrvth thr vth vss rppd w=0.5u l=785.5u $ 400 kOhm, ratio 10
xcthr thr vss cap_cmim w=18u l=18u $ equal to xcdet for balanced kickback

* estimated wire load
cwgatep gatep vss 3f
cwgaten gaten vss 3f
cwgaterp gaterp vss 3f
cwgatern gatern vss 3f
cwsense sense vss 8f
cwsenseref senseref vss 8f
cwdet det vss 10f
cwdetref detref vss 10f
cwthr thr vss 10f

.ends detector
