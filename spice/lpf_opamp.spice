.subckt lpf_opamp inp inn outp outn senp senn vcm vbn vdd vss

* INPUT STAGE
xtail tail vbn vss vss sg13_lv_nmos w=348.00u l=0.5u ng=29 as=61.200p ad=61.200p ps=372.80u pd=372.80u ; 29x bias unit, input gm for noise
xinp s1p inp tail vss sg13_lv_nmos w=128.00u l=0.3u ng=40 as=22.304p ad=22.304p ps=142.68u pd=142.68u ; wide for gm per current
xinn s1n inn tail vss sg13_lv_nmos w=128.00u l=0.3u ng=40 as=22.304p ad=22.304p ps=142.68u pd=142.68u ; wide for gm per current
xdiodep s1p s1p vdd vdd sg13_lv_pmos w=48.00u l=0.15u ng=20 as=8.568p ad=8.568p ps=57.94u pd=57.94u ; short L for a low s1 node load
xdioden s1n s1n vdd vdd sg13_lv_pmos w=48.00u l=0.15u ng=20 as=8.568p ad=8.568p ps=57.94u pd=57.94u ; short L for a low s1 node load
xcrossp s1p s1n vdd vdd sg13_lv_pmos w=40.80u l=0.15u ng=17 as=7.344p ad=7.344p ps=49.59u pd=49.59u ; a = 17/20
xcrossn s1n s1p vdd vdd sg13_lv_pmos w=40.80u l=0.15u ng=17 as=7.344p ad=7.344p ps=49.59u pd=49.59u ; a = 17/20

* OUTPUT STAGE
xoutp outp s1p vdd vdd sg13_lv_pmos w=304.00u l=0.15u ng=152 as=52.020p ad=52.020p ps=358.00u pd=358.00u ; 6.3x diode current
xoutn outn s1n vdd vdd sg13_lv_pmos w=304.00u l=0.15u ng=152 as=52.020p ad=52.020p ps=358.00u pd=358.00u ; 6.3x diode current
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
