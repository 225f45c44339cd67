.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 g0 g1 g2 g3 g0b g1b g2b g3b vcm vbn vdd vss

* LOSSY INTEGRATOR
xgain inp inn xan xap g0 g1 g2 g3 g0b g1b g2b g3b vdd vss lpf_gainstep
xr2p anp xan vss rppd w=2u l=6.61u  $ 889 ohm, Q of 1.932 at ss_hot against the op-amps' in-situ gain
xr2n ann xap vss rppd w=2u l=6.61u
xc1p anp xan t0 t1 t2 vdd vss lpf_capbank
xc1n ann xap t0 t1 t2 vdd vss lpf_capbank
xopa xap xan aop aon anp ann vcm vbn vdd vss lpf_opamp

* LOSSLESS INTEGRATOR
* R3 crosses the pair, so the loop inverts once and the biquad inverts as a whole.
xr3p anp xbp vss rppd w=2u l=3.22u  $ 451 ohm, R3 R4 of 610 ohm squared centres the bank's range over the corners
xr3n ann xbn vss rppd w=2u l=3.22u
xc2p outp xbn t0 t1 t2 vdd vss lpf_capbank
xc2n outn xbp t0 t1 t2 vdd vss lpf_capbank
xopb xbp xbn bop bon outp outn vcm vbn vdd vss lpf_opamp

* LOOP RESISTOR
* The mixer's 200 ohm does not track the rppd and takes half of the 0 dB step's 825 ohm, so the passband gain
* moves about 1.2 dB from ss_hot to ff_cold. R4 centres it at -0.5 dB at tt.
xr4p outp xan vss rppd w=2u l=6.11u  $ 825 ohm, into the gain step's 399 ohm and its pin load
xr4n outn xap vss rppd w=2u l=6.11u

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
