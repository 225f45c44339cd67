.subckt lpf_opamp inp inn outp outn senp senn vcm vbn vdd vss

* INPUT STAGE
xtail tail vbn vss vss sg13_lv_nmos w=288.00u l=0.5u ng=24 as=51.000p ad=51.000p ps=308.50u pd=308.50u ; 24x bias unit
xinp s1p inp tail vss sg13_lv_nmos w=96.00u l=0.3u ng=40 as=16.728p ad=16.728p ps=112.34u pd=112.34u ; moderate inversion for gm and noise
xinn s1n inn tail vss sg13_lv_nmos w=96.00u l=0.3u ng=40 as=16.728p ad=16.728p ps=112.34u pd=112.34u ; moderate inversion for gm and noise
xdiodep s1p s1p vdd vdd sg13_lv_pmos w=40.00u l=0.15u ng=20 as=7.140p ad=7.140p ps=49.14u pd=49.14u ; short L for a low s1 node load
xdioden s1n s1n vdd vdd sg13_lv_pmos w=40.00u l=0.15u ng=20 as=7.140p ad=7.140p ps=49.14u pd=49.14u ; short L for a low s1 node load
xcrossp s1p s1n vdd vdd sg13_lv_pmos w=34.00u l=0.15u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u ; a = 17/20
xcrossn s1n s1p vdd vdd sg13_lv_pmos w=34.00u l=0.15u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u ; a = 17/20

* OUTPUT STAGE
xoutp outp s1p vdd vdd sg13_lv_pmos w=312.00u l=0.15u ng=156 as=53.380p ad=53.380p ps=367.38u pd=367.38u ; 7.8x diode current
xoutn outn s1n vdd vdd sg13_lv_pmos w=312.00u l=0.15u ng=156 as=53.380p ad=53.380p ps=367.38u pd=367.38u ; 7.8x diode current
xsinkp outp cmctl vss vss sg13_lv_nmos w=156.00u l=0.5u ng=26 as=27.540p ad=27.540p ps=171.18u pd=171.18u ; 26x control diode
xsinkn outn cmctl vss vss sg13_lv_nmos w=156.00u l=0.5u ng=26 as=27.540p ad=27.540p ps=171.18u pd=171.18u ; 26x control diode

* MILLER COMPENSATION
xrzp s1p zp vss rppd w=2.0u l=2.8u ; zero above the crossover
xrzn s1n zn vss rppd w=2.0u l=2.8u ; zero above the crossover
xccp zp outp cap_cmim w=10.0u l=10.0u ; bottom plate on the output
xccn zn outn cap_cmim w=10.0u l=10.0u ; bottom plate on the output

* COMMON-MODE LOOP
xcmfb senp senn vcm vbn cmctl vdd vss lpf_cmfb

* WIRE LOADS
Cwtail tail vss 8f
Cws1p s1p vss 6f
Cws1n s1n vss 6f
Cwoutp outp vss 10f
Cwoutn outn vss 10f
Cwzp zp vss 2f
Cwzn zn vss 2f
Cwcmctl cmctl vss 5f
.ends lpf_opamp
