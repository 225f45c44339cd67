.subckt lpf_top vdd vss inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus
xcore inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus
+ a1p a1n a1p a1n b1p b1n b1p b1n
+ a2p a2n a2p a2n b2p b2n b2p b2n
+ a3p a3n a3p a3n outp outn vdd vss lpf_core
.ends lpf_top
