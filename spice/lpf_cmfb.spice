.subckt lpf_cmfb senp senn vcm vbn cmctl vdd vss

* SENSE
xsensep senp sense vss rppd w=0.5u l=19.0u ; about 10 kohm, light on the output
xsensen senn sense vss rppd w=0.5u l=19.0u ; about 10 kohm, light on the output
xforwardp senp sense cap_cmim w=3.0u l=3.0u ; about 13 fF, feed-forward past the sense resistor
xforwardn senn sense cap_cmim w=3.0u l=3.0u ; about 13 fF, feed-forward past the sense resistor

* CONTROL BYPASS
* The outputs reach the sink gates through these capacitors, so above about 50 MHz the loop no longer
* waits on the error amplifier. Without them the loop peaks with the other op-amp's loop near f0.
xbypassp senp cmctl cap_cmim w=9.0u l=9.0u ; 1/9 of the control node capacitance
xbypassn senn cmctl cap_cmim w=9.0u l=9.0u ; 1/9 of the control node capacitance

* ERROR AMPLIFIER
xtail tail vbn vss vss sg13_lv_nmos w=24.00u l=0.5u ng=2 as=6.120p ad=6.120p ps=37.02u pd=37.02u ; 2x bias unit
xsense fold sense tail vss sg13_lv_nmos w=7.20u l=0.3u ng=3 as=1.632p ad=1.632p ps=10.96u pd=10.96u ; input pair density
xref dummy vcm tail vss sg13_lv_nmos w=7.20u l=0.3u ng=3 as=1.632p ad=1.632p ps=10.96u pd=10.96u ; input pair density
xfolddiode fold fold vdd vdd sg13_lv_pmos w=6.00u l=0.26u ng=3 as=1.360p ad=1.360p ps=9.36u pd=9.36u ; longer L for mirror accuracy
xdummydiode dummy dummy vdd vdd sg13_lv_pmos w=6.00u l=0.26u ng=3 as=1.360p ad=1.360p ps=9.36u pd=9.36u ; balances the pair
xfoldmirror cmctl fold vdd vdd sg13_lv_pmos w=10.00u l=0.26u ng=5 as=2.040p ad=2.040p ps=14.04u pd=14.04u ; 5/3 of the sense current
xctldiode cmctl cmctl vss vss sg13_lv_nmos w=6.00u l=0.5u ng=1 as=2.040p ad=2.040p ps=12.68u pd=12.68u ; 1/26 of a sink

* WIRE LOADS
Cwsense sense vss 4f
Cwtail tail vss 2f
Cwfold fold vss 3f
Cwdummy dummy vss 2f
Cwcmctl cmctl vss 3f
.ends lpf_cmfb
