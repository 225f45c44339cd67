.subckt lpf_tgate a b en enb vdd vss
* The PMOS well is tied to b, the virtual-ground side, rather than to vdd. Without the body effect its
* on-resistance at ss and 85 C is about 40% lower, and at the common mode the NMOS hardly conducts there.
xmn b en a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; small, it only helps at the low common mode of ff_cold
xmp a enb b b sg13_lv_pmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u     ; one unit under 31.8 ps at ss_cold
.ends lpf_tgate
