.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss

* LOSSY INTEGRATOR
xr1p inp xan vss rppd w=2u l=2.90u  $ 410 ohm, R less the mixer's 200 ohm for 0 dB from the source
xr1n inn xap vss rppd w=2u l=2.90u
xr2p anp xan vss rppd w=2u l=6.78u  $ 911 ohm, Q of 1.932 at ss_hot against the op-amps' in-situ gain
xr2n ann xap vss rppd w=2u l=6.78u
xc1p anp xan t0 t1 t2 vdd vss lpf_capbank
xc1n ann xap t0 t1 t2 vdd vss lpf_capbank
xopa xap xan aop aon anp ann vcm vbn vdd vss lpf_opamp

* LOSSLESS INTEGRATOR
* R3 crosses the pair, so the loop inverts once and the biquad inverts as a whole.
xr3p anp xbp vss rppd w=2u l=4.45u  $ 610 ohm, centres the bank's range over the corners
xr3n ann xbn vss rppd w=2u l=4.45u
xc2p outp xbn t0 t1 t2 vdd vss lpf_capbank
xc2n outn xbp t0 t1 t2 vdd vss lpf_capbank
xopb xbp xbn bop bon outp outn vcm vbn vdd vss lpf_opamp

* LOOP RESISTOR
xr4p outp xan vss rppd w=2u l=4.45u  $ 610 ohm, equal to R3
xr4n outn xap vss rppd w=2u l=4.45u

* WIRE LOADS
Cwxap xap vss 5f
Cwxan xan vss 5f
Cwxbp xbp vss 5f
Cwxbn xbn vss 5f
Cwanp anp vss 8f
Cwann ann vss 8f
Cwoutp outp vss 8f
Cwoutn outn vss 8f
.ends lpf_biquad1
