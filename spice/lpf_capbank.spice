.subckt lpf_capbank out vg t0 t1 t2 vdd vss

* RANGE
* At the tester's 27 C and 1.2 V the dies of ss transistors with wcs passives and of ff with bcs passives need
* C in the ratio 1.51. The fixed MIM sets the level and the unit the range: 690 fF at code 0 and 68.3 fF a code
* put the ss dies 0.73 of a step above code 0 and the ff dies 0.81 below code 7, and keep every corner's die on
* its code over +-1.3% of the tester's target. A larger unit gives more room at the ends but moves the tt die
* towards code 3.5 and its f-3dB up; from 7.44 to 7.79 um the PCell's top plate comes within TM1.b of the next.
* Both MIMs keep the widths that the drawn bank's columns were set for.

* FIXED PART
xcfix vg out cap_cmim w=20.48u l=19.96u    ; code 0 with the off branches and the drawn couplings, 74% of Cmid

* BIT 0
xc0 x0 out cap_cmim w=6.71u l=7.43u    ; one unit, 7.4% of Cmid
xs0 x0 vg te0 tb0 vdd vss lpf_tgate

* BIT 1
xc1a x1 out cap_cmim w=6.71u l=7.43u
xc1b x1 out cap_cmim w=6.71u l=7.43u
xs1a x1 vg te1 tb1 vdd vss lpf_tgate
xs1b x1 vg te1 tb1 vdd vss lpf_tgate

* BIT 2
xc2a x2 out cap_cmim w=6.71u l=7.43u
xc2b x2 out cap_cmim w=6.71u l=7.43u
xc2c x2 out cap_cmim w=6.71u l=7.43u
xc2d x2 out cap_cmim w=6.71u l=7.43u
xs2a x2 vg te2 tb2 vdd vss lpf_tgate
xs2b x2 vg te2 tb2 vdd vss lpf_tgate
xs2c x2 vg te2 tb2 vdd vss lpf_tgate
xs2d x2 vg te2 tb2 vdd vss lpf_tgate

* PLATE KEEPERS
* An off branch's plate would otherwise float on junction leakage alone, and at -40 C the filter's DC
* solution goes singular. A high-value resistor and a small NMOS tie the plate to vss while the bit is low.
* The resistor is about ten times the unit's reactance at 250 MHz, so the off plate still floats at signal
* frequencies, and it keeps the NMOS capacitance off the plate.
xrk0 x0 k0 vss rhigh w=0.5u l=40u    ; about 120 kohm
xrk1 x1 k1 vss rhigh w=0.5u l=40u
xrk2 x2 k2 vss rhigh w=0.5u l=40u
xmk0 k0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; minimum, in series with the resistor
xmk1 k1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmk2 k2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* LOCAL GATE DRIVE
* Every switch gate is driven from a local inverter scaled with its branch, never from the trim pin.
* The switch channel and overlap couple the signal into the gates, and a soft gate line shows up as
* extra loss (on) and as a lossy leak through the off branches (off).
xmn0b tb0 t0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp0b tb0 t0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
xmn0e te0 tb0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp0e te0 tb0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

xmn1b tb1 t1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xmp1b tb1 t1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u
xmn1e te1 tb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp1e te1 tb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

xmn2b tb2 t2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmp2b tb2 t2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=10p ad=9.12p ps=60.7u pd=54.1u
xmn2e te2 tb2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp2e te2 tb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* WIRING
* From the drawn bank's capacitance-only extraction. The switch well on vg (about 49 fF at 0.67 V from the
* kit's well diode) is not in that extraction, and Cwvg holds it.
Cwx0 x0 vss 2f
Cwx1 x1 vss 3f
Cwx2 x2 vss 5f
Cwx0vg x0 vg 6f                                                     ; switch fingers, one per unit
Cwx1vg x1 vg 13f
Cwx2vg x2 vg 23f
Cwx0out x0 out 1f                                                   ; plate risers beside the bottom plate
Cwx1out x1 out 2f
Cwx2out x2 out 9f
Cwvgout vg out 8f                                                   ; vg strip beside the out sheet
Cwk0 k0 vss 1f
Cwk1 k1 vss 1f
Cwk2 k2 vss 1f
Cwtb0 tb0 vss 3f
Cwtb1 tb1 vss 4f
Cwtb2 tb2 vss 6f
Cwte0 te0 vss 2f
Cwte1 te1 vss 3f
Cwte2 te2 vss 5f
Cwvg vg vss 70f                                                     ; vg strip, gate lines and the switch well
Cwout out vss 23f                                                   ; bottom plate sheet and out strip
.ends lpf_capbank
