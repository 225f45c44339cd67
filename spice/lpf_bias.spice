.subckt lpf_bias iref vbn vcm vdd vss

* REFERENCE MIRROR
xrefdiode iref iref vdd vdd sg13_lv_pmos w=8.00u l=0.5u ng=2 as=2.040p ad=2.040p ps=13.02u pd=13.02u ; 25 uA a finger
xvbnsource vbn iref vdd vdd sg13_lv_pmos w=8.00u l=0.5u ng=2 as=2.040p ad=2.040p ps=13.02u pd=13.02u ; 1:1 with the reference
xvbndiode vbn vbn vss vss sg13_lv_nmos w=12.00u l=0.5u ng=1 as=4.080p ad=4.080p ps=24.68u pd=24.68u ; bias unit

* COMMON-MODE REPLICA
* The replica tail carries one bias unit and the resistor takes the remaining half unit,
* so the replica drain sits a PTAT voltage above ground and vcm follows V_GS of the input pair.
xvcmsource vcm iref vdd vdd sg13_lv_pmos w=12.00u l=0.5u ng=3 as=2.720p ad=2.720p ps=17.36u pd=17.36u ; 1.5x the reference
xreplica vcm vcm replicatail vss sg13_lv_nmos w=12.00u l=0.3u ng=5 as=2.448p ad=2.448p ps=16.44u pd=16.44u ; input pair density
xreplicatail replicatail vbn vss vss sg13_lv_nmos w=12.00u l=0.5u ng=1 as=4.080p ad=4.080p ps=24.68u pd=24.68u ; one bias unit
xheadroom replicatail vss vss rppd w=0.5u l=16.0u ; about 8 kohm, sets the replica tail's V_DS

* WIRE LOADS
Cwiref iref vss 5f
Cwvbn vbn vss 10f
Cwvcm vcm vss 10f
Cwreplicatail replicatail vss 2f
.ends lpf_bias
