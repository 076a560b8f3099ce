* Supply, enable and bias of the block runs

* The supply is ideal here, because the decoupling of the whole IP holds vdd at RF
vsup vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 1k
xbias vdd 0 en vbcg vbgain vbbuf vbtail vbdet bias
