.subckt lpf_opamp inp inn outp outn senp senn vcm vbn vdd vss

* INPUT STAGE
xtail tail vbn vss vss sg13_lv_nmos w=600.00u l=0.5u ng=50 as=104.040p ad=104.040p ps=633.76u pd=633.76u ; 50x bias unit, input gm for noise
xinp s1p inp tail vss sg13_lv_nmos w=217.60u l=0.3u ng=68 as=37.536p ad=37.536p ps=240.12u pd=240.12u ; wide for gm per current
xinn s1n inn tail vss sg13_lv_nmos w=217.60u l=0.3u ng=68 as=37.536p ad=37.536p ps=240.12u pd=240.12u ; wide for gm per current
xdiodep s1p s1p vdd vdd sg13_lv_pmos w=81.60u l=0.15u ng=34 as=14.280p ad=14.280p ps=96.57u pd=96.57u ; short L for a low s1 node load
xdioden s1n s1n vdd vdd sg13_lv_pmos w=81.60u l=0.15u ng=34 as=14.280p ad=14.280p ps=96.57u pd=96.57u ; short L for a low s1 node load
xcrossp s1p s1n vdd vdd sg13_lv_pmos w=69.60u l=0.15u ng=29 as=12.240p ad=12.240p ps=82.65u pd=82.65u ; a = 29/34
xcrossn s1n s1p vdd vdd sg13_lv_pmos w=69.60u l=0.15u ng=29 as=12.240p ad=12.240p ps=82.65u pd=82.65u ; a = 29/34

* OUTPUT STAGE
xoutp outp s1p vdd vdd sg13_lv_pmos w=304.00u l=0.15u ng=152 as=52.020p ad=52.020p ps=358.00u pd=358.00u ; 3.7x diode width
xoutn outn s1n vdd vdd sg13_lv_pmos w=304.00u l=0.15u ng=152 as=52.020p ad=52.020p ps=358.00u pd=358.00u ; 3.7x diode width
xsinkp outp cmctl vss vss sg13_lv_nmos w=156.00u l=0.5u ng=26 as=27.540p ad=27.540p ps=171.18u pd=171.18u ; 26x control diode
xsinkn outn cmctl vss vss sg13_lv_nmos w=156.00u l=0.5u ng=26 as=27.540p ad=27.540p ps=171.18u pd=171.18u ; 26x control diode

* MILLER COMPENSATION
xrzp s1p zp vss rppd w=2.0u l=2.8u ; zero above the crossover
xrzn s1n zn vss rppd w=2.0u l=2.8u ; zero above the crossover
xccp zp outp cap_cmim w=13.1u l=13.1u ; bottom plate on the output
xccn zn outn cap_cmim w=13.1u l=13.1u ; bottom plate on the output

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
