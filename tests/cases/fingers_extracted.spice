* pair, extracted by Magic
.subckt pair inp inn outp outn tail vss
X0 outp inp tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 outn inn tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 outp inp tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 tail inn outn vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.6p pd=4.6u as=0.6p ps=4.6u w=2u l=0.13u pre_layout=0
X6 outp outn cap_cmim l=10u w=10u
Cw0 outp vss 1.5e-15
.ends pair
