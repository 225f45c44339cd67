* A cut of biquad 1's LVS schematic that holds every device of extracted.spice
.subckt lpf_tgate a b en enb vdd vss
xmp a enb b b sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.76p ps=8.2u pd=4.76u
.ends lpf_tgate

.subckt lpf_capbank out vg t0 t1 t2 vdd vss
xc0 x0 out cap_cmim w=6.71u l=6.71u    ; one unit
xs0 x0 vg te0 tb0 vdd vss lpf_tgate
xs1a x1 vg te1 tb1 vdd vss lpf_tgate
xs1b x1 vg te1 tb1 vdd vss lpf_tgate
xrk1 x1 k1 vss rhigh w=0.5u l=40u
.ends lpf_capbank

.subckt lpf_opamp inp inn outp outn senp senn vcm vbn vdd vss
xtail tail vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=4.6p ad=4.6p ps=25u pd=25u
xinp s1p inp tail vss sg13_lv_nmos w=12.8u l=0.3u ng=4 as=2.4p ad=2.4p ps=14u pd=14u
.ends lpf_opamp

.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss
xr1p inp xan vss rppd w=2u l=2.90u
xc1p anp xan t0 t1 t2 vdd vss lpf_capbank
xopa xap xan aop aon anp ann vcm vbn vdd vss lpf_opamp
.ends lpf_biquad1
