.subckt lpf_gainstep inp inn vgp vgn g0 g1 g2 g3 g0b g1b g2b g3b vdd vss
* Branch k sets the step 10^(-k/5). Every branch stays on the pins in every step, the off ones through their
* shunt, so the pins' load is the same in every step and the mixer's 200 ohm cancels in the step ratios.
* Each branch's resistor and gate total 410 ohm times 10^(k/5) at tt, the gate a third of it. The gates are
* scaled with their branch, so their on-resistance spread cancels in the ratios as well.
* The shunt joins the branch's two inner nodes rather than tying them to vcm. For the differential signal it
* is the same ground, and it draws none of the mixer's common-mode current, which at 50 mV through the off
* branches would be about 0.3 mA into the vcm replica (75 uA).
* Every gate is a PMOS with its well at vdd: the NMOS of a transmission gate barely conducts at vcm and 1.08 V.

* 0 DB
xr0p inp i0p vss rppd w=2u l=1.84u  $ 273 ohm, 410 less the gate's 137 at tt
xr0n inn i0n vss rppd w=2u l=1.84u
xs0p vgp g0b i0p vdd sg13_lv_pmos w=72u l=0.13u ng=60 as=14.04p ad=13.68p ps=97.8u pd=94.8u  ; virtual-ground budget, 0.2 pF with the off gates
xs0n vgn g0b i0n vdd sg13_lv_pmos w=72u l=0.13u ng=60 as=14.04p ad=13.68p ps=97.8u pd=94.8u
xh0 i0p g0 i0n vdd sg13_lv_pmos w=96u l=0.13u ng=80 as=18.6p ad=18.24p ps=129.4u pd=126.4u  ; a fifth of the branch pair, holds an off inner node under 0.1 of the pin

* -4 DB
xr1p inp i1p vss rppd w=2u l=3.08u  $ 433 ohm, 650 less the gate's 217
xr1n inn i1n vss rppd w=2u l=3.08u
xs1p vgp g1b i1p vdd sg13_lv_pmos w=45.6u l=0.13u ng=38 as=9.024p ad=8.664p ps=63.04u pd=60.04u  ; 72 um over 10^(1/5)
xs1n vgn g1b i1n vdd sg13_lv_pmos w=45.6u l=0.13u ng=38 as=9.024p ad=8.664p ps=63.04u pd=60.04u
xh1 i1p g1 i1n vdd sg13_lv_pmos w=60u l=0.13u ng=50 as=11.76p ad=11.4p ps=82u pd=79u

* -8 DB
xr2p inp i2p vss rppd w=2u l=5.04u  $ 686 ohm, 1030 less the gate's 343
xr2n inn i2n vss rppd w=2u l=5.04u
xs2p vgp g2b i2p vdd sg13_lv_pmos w=28.8u l=0.13u ng=24 as=5.832p ad=5.472p ps=40.92u pd=37.92u
xs2n vgn g2b i2n vdd sg13_lv_pmos w=28.8u l=0.13u ng=24 as=5.832p ad=5.472p ps=40.92u pd=37.92u
xh2 i2p g2 i2n vdd sg13_lv_pmos w=38.4u l=0.13u ng=32 as=7.656p ad=7.296p ps=53.56u pd=50.56u

* -12 DB
xr3p inp i3p vss rppd w=2u l=8.11u  $ 1083 ohm, 1632 less the gate's 549
xr3n inn i3n vss rppd w=2u l=8.11u
xs3p vgp g3b i3p vdd sg13_lv_pmos w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xs3n vgn g3b i3n vdd sg13_lv_pmos w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xh3 i3p g3 i3n vdd sg13_lv_pmos w=24u l=0.13u ng=20 as=4.92p ad=4.56p ps=34.6u pd=31.6u

* WIRE LOADS
Cwi0p i0p vss 4f
Cwi0n i0n vss 4f
Cwi1p i1p vss 3f
Cwi1n i1n vss 3f
Cwi2p i2p vss 3f
Cwi2n i2n vss 3f
Cwi3p i3p vss 2f
Cwi3n i3n vss 2f
.ends lpf_gainstep
