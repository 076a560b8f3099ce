* StrongARM comparator

.subckt comparator det thr clk dec vdd vss

* switch the tail with the clock
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ small clock load for the kit buffer

* compare det against thr
xinp nodep det tail vss sg13_lv_nmos w=8u l=0.5u ng=4 $ 4 um2, about 2.8 mV pair sigma
xinn noden thr tail vss sg13_lv_nmos w=8u l=0.5u ng=4 $ matches xinp

* regenerate
xlatp outn outp nodep vss sg13_lv_nmos w=4u l=0.26u ng=2 $ longer than minimum for offset
xlatn outp outn noden vss sg13_lv_nmos w=4u l=0.26u ng=2 $ matches xlatp
xlpp outn outp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ longer than minimum for offset
xlpn outp outn vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ matches xlpp

* reset while clk is low
xrsp outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, 5 ns to reset
xrsn outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xrip nodep clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xrin noden clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum

* hold the decision in a NAND set-reset latch
* The latch inputs drive the NMOS next to vss. Both then load outp and outn alike in either
* latch state, which avoids a hysteresis of a few mV that follows the last decision.
xsp1 q outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xsn1 q qb sq vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum
xsn2 sq outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum
xrp1 qb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xsp1
xrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xsp2
xrn1 qb q rq vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xsn1
xrn2 rq outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xsn2

* buffer dec
xbp1 decb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xbn1 decb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xbp2 dec decb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the sequencer input cell
xbn2 dec decb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the sequencer input cell

* estimated wire load
cwtail tail vss 2f
cwnodep nodep vss 2f
cwnoden noden vss 2f
cwoutp outp vss 3f
cwoutn outn vss 3f
cwq q vss 2f
cwqb qb vss 2f
cwdecb decb vss 2f
cwdec dec vss 5f

.ends comparator
