.subckt lpf_gainstep inp inn vgp vgn g0 g1 g2 g3 g0b g1b g2b g3b vdd vss
* Branch k sets the step 10^(-k/5). Every branch stays on the pins in every step, the off ones through their
* shunt, so the pins' load is the same in every step and the mixer's 200 ohm cancels in the step ratios.
* Each branch's resistor and gate total 399 ohm times 10^(k/5) at tt, the gate 39% of it. The gates are
* scaled with their branch, so their on-resistance spread cancels in the ratios as well.
* The shunt joins the branch's two inner nodes rather than tying them to vcm. For the differential signal it
* is the same ground, and it draws none of the mixer's common-mode current, which at 50 mV through the off
* branches would be about 0.3 mA into the vcm replica (75 uA). It is half as wide as the series gate, so an off
* branch loads each pin exactly as an on one does.
* Every gate is a transmission gate with its wells at the rails. The PMOS carries it at the slow corners, where vcm
* is high, and the NMOS at ff_cold, where vcm is 0.58 V and the PMOS alone would double its on-resistance.

* 0 DB
xr0p inp i0p vss rppd w=2u l=1.61u  $ 243 ohm, 399 less the gate's 157 at tt
xr0n inn i0n vss rppd w=2u l=1.61u
xs0p vgp g0b i0p vdd sg13_lv_pmos w=57.6u l=0.13u ng=48 as=11.3p ad=10.94p ps=78.84u pd=75.84u  ; virtual-ground budget, 0.3 pF with the off gates, the dummies and the wiring
xs0p_n vgp g0 i0p vss sg13_lv_nmos w=19.2u l=0.13u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u  ; about a third of the PMOS, takes over at ff_cold's low vcm
xs0n vgn g0b i0n vdd sg13_lv_pmos w=57.6u l=0.13u ng=48 as=11.3p ad=10.94p ps=78.84u pd=75.84u
xs0n_n vgn g0 i0n vss sg13_lv_nmos w=19.2u l=0.13u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u
xh0 i0p g0 i0n vdd sg13_lv_pmos w=28.8u l=0.13u ng=24 as=5.832p ad=5.472p ps=40.92u pd=37.92u
xh0_n i0p g0b i0n vss sg13_lv_nmos w=9.6u l=0.13u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u

* -4 DB
xr1p inp i1p vss rppd w=2u l=2.69u  $ 382 ohm, 632 less the gate's 250 at tt
xr1n inn i1n vss rppd w=2u l=2.69u
xs1p vgp g1b i1p vdd sg13_lv_pmos w=36u l=0.13u ng=30 as=7.2p ad=6.84p ps=50.4u pd=47.4u  ; 57.6 um over 10^(1/5) to the finger
xs1p_n vgp g1 i1p vss sg13_lv_nmos w=12u l=0.13u ng=20 as=2.46p ad=2.28p ps=21.4u pd=19.6u
xs1n vgn g1b i1n vdd sg13_lv_pmos w=36u l=0.13u ng=30 as=7.2p ad=6.84p ps=50.4u pd=47.4u
xs1n_n vgn g1 i1n vss sg13_lv_nmos w=12u l=0.13u ng=20 as=2.46p ad=2.28p ps=21.4u pd=19.6u
xh1 i1p g1 i1n vdd sg13_lv_pmos w=18u l=0.13u ng=15 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xh1_n i1p g1b i1n vss sg13_lv_nmos w=6u l=0.13u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u

* -8 DB
xr2p inp i2p vss rppd w=2u l=4.43u  $ 608 ohm, 1002 less the gate's 394 at tt
xr2n inn i2n vss rppd w=2u l=4.43u
xs2p vgp g2b i2p vdd sg13_lv_pmos w=22.8u l=0.13u ng=19 as=4.512p ad=4.512p ps=31.52u pd=31.52u
xs2p_n vgp g2 i2p vss sg13_lv_nmos w=7.8u l=0.13u ng=13 as=1.572p ad=1.572p ps=13.64u pd=13.64u
xs2n vgn g2b i2n vdd sg13_lv_pmos w=22.8u l=0.13u ng=19 as=4.512p ad=4.512p ps=31.52u pd=31.52u
xs2n_n vgn g2 i2n vss sg13_lv_nmos w=7.8u l=0.13u ng=13 as=1.572p ad=1.572p ps=13.64u pd=13.64u
xh2 i2p g2 i2n vdd sg13_lv_pmos w=12u l=0.13u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u
xh2_n i2p g2b i2n vss sg13_lv_nmos w=3.6u l=0.13u ng=6 as=0.864p ad=0.684p ps=7.68u pd=5.88u

* -12 DB
xr3p inp i3p vss rppd w=2u l=7.18u  $ 963 ohm, 1588 less the gate's 626 at tt
xr3n inn i3n vss rppd w=2u l=7.18u
xs3p vgp g3b i3p vdd sg13_lv_pmos w=14.4u l=0.13u ng=12 as=3.096p ad=2.736p ps=21.96u pd=18.96u  ; whole fingers, the resistor takes the rest
xs3p_n vgp g3 i3p vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
xs3n vgn g3b i3n vdd sg13_lv_pmos w=14.4u l=0.13u ng=12 as=3.096p ad=2.736p ps=21.96u pd=18.96u
xs3n_n vgn g3 i3n vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u
xh3 i3p g3 i3n vdd sg13_lv_pmos w=7.2u l=0.13u ng=6 as=1.728p ad=1.368p ps=12.48u pd=9.48u
xh3_n i3p g3b i3n vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u

* VIRTUAL-GROUND DUMMIES
* A lower step leaves op-amp A1 a higher source resistance, about 530 ohm at 0 dB against 1700 at -12 dB at tt,
* and its noise gain and so BQ1's f0 and Q would move with the step. Dummy k joins the virtual grounds at step k
* and makes up the difference, so A1 sees about 530 ohm in every step. Its gate sits in the middle, at the virtual grounds'
* common mode, with the branches' bias. The gates are small, a little over half of each dummy, because their
* capacitance reaches the virtual grounds through the resistors in every step.
xd1p vgp d1p vss rppd w=2u l=7.65u  $ 1024 ohm, 1782 a side less half the gate
xd1n vgn d1n vss rppd w=2u l=7.65u
xd1 d1p g1b d1n vdd sg13_lv_pmos w=6u l=0.13u ng=5 as=1.32p ad=1.32p ps=9.4u pd=9.4u
xd1_n d1p g1 d1n vss sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
xd2p vgp d2p vss rppd w=2u l=2.67u  $ 380 ohm, 1006 a side
xd2n vgn d2n vss rppd w=2u l=2.67u
xd2 d2p g2b d2n vdd sg13_lv_pmos w=7.2u l=0.13u ng=6 as=1.728p ad=1.368p ps=12.48u pd=9.48u
xd2_n d2p g2 d2n vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u
xd3p vgp d3p vss rppd w=2u l=2.04u  $ 298 ohm, 770 a side
xd3n vgn d3n vss rppd w=2u l=2.04u
xd3 d3p g3b d3n vdd sg13_lv_pmos w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u
xd3_n d3p g3 d3n vss sg13_lv_nmos w=3u l=0.13u ng=5 as=0.66p ad=0.66p ps=5.8u pd=5.8u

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
