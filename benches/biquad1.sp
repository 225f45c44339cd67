lpf_biquad1 testbench: gain from the mixer source at 20 and 500 MHz, loaded by biquad 2, trim code 4
.include spice/lpf_tgate.spice
.include spice/lpf_capbank.spice
.include spice/lpf_gainstep.spice
.include spice/lpf_cmfb.spice
.include spice/lpf_opamp.spice
.include spice/lpf_bias.spice
.include spice/lpf_biquad2.spice
.options method=gear reltol=1e-4

* SUPPLY, REFERENCE AND TRIM PINS
vsupply vdd 0 {vdd}
biref iref 0 i={50u*(temper+273.15)/300.15}
riref iref 0 1meg
ciref iref 0 1p
xbias iref vbn vcm vdd 0 lpf_bias
rvcmload vcm 0 1meg
vtrim2 t2 0 {vdd}
vtrim1 t1 0 0
vtrim0 t0 0 0

* MIXER-LIKE SOURCE
emixcm mixcm 0 vcm 0 1
vsigp sigp mixcm dc 0 ac 0.5
vsign sign mixcm dc 0 ac -0.5
rmixp sigp inp 200
rmixn sign inn 200
cmixp inp 0 200f
cmixn inn 0 200f

* BIQUAD 1 INTO BIQUAD 2
* Each op-amp output is joined to the network node it drives, as the core does. Biquad 1's gain step is at
* 0 dB.
xbq1 inp inn a1p a1n a1p a1n b1p b1n b1p b1n t0 t1 t2 vdd 0 0 0 0 vdd vdd vdd vcm vbn vdd 0 lpf_biquad1
xbq2 b1p b1n a2p a2n a2p a2n b2p b2n b2p b2n t0 t1 t2 vcm vbn vdd 0 lpf_biquad2

.control
set num_threads=1
save b1p b1n
ac dec 40 10meg 1g
let gain = db(v(b1p) - v(b1n))
meas ac gain20 find gain at=20e6
meas ac gain500 find gain at=500e6
echo "gain20_db = $&gain20"
echo "gain500_db = $&gain500"
.endc
.end
