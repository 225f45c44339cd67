.subckt lpf_testbus inp inn bq1p bq1n outp outn sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b fol_en fol_en_b vbn tbus vdd vss

* TAPS
* The tap wells go to vdd, not to the tap node. A well on the shared node would couple every
* unselected tap into the path through its drain junction.
xmtapinn inp sel_in tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtapinp inp sel_in_b tap vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u     ; about 1.7 kohm at ss_cold
xmtapbq1n bq1tap sel_bq1 tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtapbq1p bq1tap sel_bq1_b tap vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmtapoutn outtap sel_out tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtapoutp outtap sel_out_b tap vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* SOURCE MATCHING
* The op-amp taps get 100 ohm in series, so that they look into about the same source resistance as
* the input tap (200 ohm of mixer against the 410 ohm of R1). The path's pole then moves alike for every tap.
xrbq1 bq1p bq1tap vss rppd w=4u l=1.27u
xroutp outp outtap vss rppd w=4u l=1.27u
xrbq1dummy bq1n bq1dummy vss rppd w=4u l=1.27u
xroutdummy outn outdummy vss rppd w=4u l=1.27u

* DUMMY TAPS
xmdumin inn vss dummy vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdumip inn vdd dummy vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmdumbq1n bq1dummy vss dummy vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdumbq1p bq1dummy vdd dummy vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmdumoutn outdummy vss dummy vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdumoutp outdummy vdd dummy vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* AC COUPLING AND FOLLOWER
xccouple tap gate cap_cmim w=12.9u l=12.9u                                                           ; 250 fF
xrgate vb gate vss rhigh w=0.5u l=100u                                                               ; 300 kohm, corner near 2 MHz
xmfollow vdd gate tbus vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u
xmsink tbus sinkgate vss vss sg13_lv_nmos w=192u l=0.5u ng=16 as=40.1p ad=36.5p ps=223u pd=198u      ; 16 bias units, 0.8 mA at 27 C

* SINK GATE
* The sink gate is filtered from vbn, so the follower's swing does not reach the op-amp bias line.
xmsinkpassn vbn fol_en sinkgate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsinkpassp vbn fol_en_b sinkgate vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsinkoff sinkgate fol_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsinkgate sinkgate vss cap_cmim w=10u l=10u

* GATE BIAS
* vb is V_GS of a replica at the follower's current density plus a PTAT drop on rbias, so the follower
* source, and with it the sink's headroom, stays between 0.19 and 0.27 V over the corners, whatever vcm is.
xmbiasn mirror sinkgate vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; quarter unit, 12.5 uA
xmmirrord mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmmirrors vb mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbias vb replica vss rhigh w=0.5u l=8.5u                                                            ; 25 kohm, 0.3 V at 12.5 uA
xmreplica replica replica vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; follower width over 64

* BUS OFF
* With every tap open the tap node and the dummies' node have no DC path but leakage, so they are pulled
* to vss while the bus is off, when the filter runs in the system.
xmtapoff tap fol_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum, off whenever the bus runs
xmdummyoff dummy fol_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmmirroroff mirror fol_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvboff vb fol_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
Cwtap tap vss 8f
Cwdummy dummy vss 8f
Cwgate gate vss 3f
Cwbq1tap bq1tap vss 1f
Cwouttap outtap vss 1f
Cwbq1dummy bq1dummy vss 1f
Cwoutdummy outdummy vss 1f
Cwsinkgate sinkgate vss 3f
Cwmirror mirror vss 2f
Cwvb vb vss 3f
Cwreplica replica vss 2f
.ends lpf_testbus
