* pair

.subckt pair inp inn outp outn tail vss
XM1 outp inp tail vss sg13_lv_nmos w=6u l=0.13u ng=3
XM2 outn inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XC1 outp outn cap_cmim w=10u l=10u
.ends pair
