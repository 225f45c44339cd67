.subckt lpf_core inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus
+ a1o_p a1o_n a1n_p a1n_n b1o_p b1o_n b1n_p b1n_n
+ a2o_p a2o_n a2n_p a2n_n b2o_p b2o_n b2n_p b2n_n
+ a3o_p a3o_n a3n_p a3n_n b3o_p b3o_n vdd vss
* Each op-amp output (a1o_p) and the network node it drives (a1n_p) stay apart here, so that a stability
* bench can put a loop probe between them; lpf_top joins every pair.

* BIAS
xbias iref vbn vcm vdd vss lpf_bias

* CASCADE
xbq1 inp inn a1o_p a1o_n a1n_p a1n_n b1o_p b1o_n b1n_p b1n_n trim0 trim1 trim2
+ gsel0 gsel1 gsel2 gsel3 gsel_b0 gsel_b1 gsel_b2 gsel_b3 vcm vbn vdd vss lpf_biquad1
xbq2 b1n_p b1n_n a2o_p a2o_n a2n_p a2n_n b2o_p b2o_n b2n_p b2n_n trim0 trim1 trim2 vcm vbn vdd vss lpf_biquad2
xbq3 b2n_p b2n_n a3o_p a3o_n a3n_p a3n_n b3o_p b3o_n outp outn trim0 trim1 trim2 vcm vbn vdd vss lpf_biquad3

* CONTROL AND TEST BUS
xctrl tsel0 tsel1 gain0 gain1 sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b fol_en fol_en_b
+ gsel0 gsel1 gsel2 gsel3 gsel_b0 gsel_b1 gsel_b2 gsel_b3 vdd vss lpf_ctrl
xtbus inp inn b1n_p b1n_n outp outn sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b fol_en fol_en_b vbn tbus
+ vdd vss lpf_testbus

* WIRE LOADS
Cwvbn vbn vss 40f
Cwvcm vcm vss 40f
Cwbq12p b1n_p vss 10f
Cwbq12n b1n_n vss 10f
Cwbq23p b2n_p vss 10f
Cwbq23n b2n_n vss 10f
Cwgsel0 gsel0 vss 8f
Cwgsel1 gsel1 vss 8f
Cwgsel2 gsel2 vss 8f
Cwgsel3 gsel3 vss 8f
Cwgselb0 gsel_b0 vss 8f
Cwgselb1 gsel_b1 vss 8f
Cwgselb2 gsel_b2 vss 8f
Cwgselb3 gsel_b3 vss 8f
.ends lpf_core
