.subckt lpf_biquad2 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss

* LOSSY INTEGRATOR
xr1p inp xan vss rppd w=2u l=5.01u  $ 682 ohm, 4.5 dB with R4 (R4/R1 = 1.68), as much as the op-amps' swing allows
xr1n inn xap vss rppd w=2u l=5.01u
xr2p anp xan vss rppd w=2u l=3.28u  $ 459 ohm, Q of 0.707 at ss_hot against the op-amps' in-situ gain
xr2n ann xap vss rppd w=2u l=3.28u
xc1p anp xan t0 t1 t2 vdd vss lpf_capbank
xc1n ann xap t0 t1 t2 vdd vss lpf_capbank
xopa xap xan aop aon anp ann vcm vbn vdd vss lpf_opamp

* LOSSLESS INTEGRATOR
* R3 crosses the pair, so the loop inverts once and the biquad inverts as a whole.
xr3p anp xbp vss rppd w=2u l=2.87u  $ 406 ohm, R1/1.68 (R3 R4 = R1^2), f0 0.98 of BQ1's at ss_hot
xr3n ann xbn vss rppd w=2u l=2.87u
xc2p outp xbn t0 t1 t2 vdd vss lpf_capbank
xc2n outn xbp t0 t1 t2 vdd vss lpf_capbank
xopb xbp xbn bop bon outp outn vcm vbn vdd vss lpf_opamp

* LOOP RESISTOR
xr4p outp xan vss rppd w=2u l=8.60u  $ 1146 ohm, 1.68 R1
xr4n outn xap vss rppd w=2u l=8.60u

* WIRE LOADS
Cwxap xap vss 5f
Cwxan xan vss 5f
Cwxbp xbp vss 5f
Cwxbn xbn vss 5f
Cwanp anp vss 8f
Cwann ann vss 8f
Cwoutp outp vss 8f
Cwoutn outn vss 8f
.ends lpf_biquad2
