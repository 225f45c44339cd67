.subckt lpf_biquad3 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss

* LOSSY INTEGRATOR
xr1p inp xan vss rppd w=2u l=4.33u  $ 594 ohm, unity DC gain
xr1n inn xap vss rppd w=2u l=4.33u
xr2p anp xan vss rppd w=2u l=1.99u  $ 292 ohm, Q of 0.518 at ss_hot against the op-amps' in-situ gain
xr2n ann xap vss rppd w=2u l=1.99u
xc1p anp xan t0 t1 t2 vdd vss lpf_capbank
xc1n ann xap t0 t1 t2 vdd vss lpf_capbank
xopa xap xan aop aon anp ann vcm vbn vdd vss lpf_opamp

* LOSSLESS INTEGRATOR
* R3 crosses the pair, so the loop inverts once and the biquad inverts as a whole.
xr3p anp xbp vss rppd w=2u l=4.33u  $ 594 ohm, f0 1.14 of BQ1's at ss_hot, the ideal cascade's best stagger
xr3n ann xbn vss rppd w=2u l=4.33u
xc2p outp xbn t0 t1 t2 vdd vss lpf_capbank
xc2n outn xbp t0 t1 t2 vdd vss lpf_capbank
xopb xbp xbn bop bon outp outn vcm vbn vdd vss lpf_opamp

* LOOP RESISTOR
xr4p outp xan vss rppd w=2u l=4.33u  $ 594 ohm, equal to R3
xr4n outn xap vss rppd w=2u l=4.33u

* WIRE LOADS
Cwxap xap vss 5f
Cwxan xan vss 5f
Cwxbp xbp vss 5f
Cwxbn xbn vss 5f
Cwanp anp vss 8f
Cwann ann vss 8f
Cwoutp outp vss 8f
Cwoutn outn vss 8f
.ends lpf_biquad3
