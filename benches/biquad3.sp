lpf_biquad3 testbench: gain from its input nodes at 20 and 500 MHz, driven by biquad 2, into the output load, trim code 4
.include spice/lpf_tgate.spice
.include spice/lpf_capbank.spice
.include spice/lpf_cmfb.spice
.include spice/lpf_opamp.spice
.include spice/lpf_bias.spice
.include spice/lpf_testbus.spice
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

* BIQUAD 2 INTO BIQUAD 3
* Each op-amp output is joined to the network node it drives, as the core does. Biquad 2's output is the
* source, and the gain is taken from biquad 3's own input nodes.
xbq2 inp inn a2p a2n a2p a2n b2p b2n b2p b2n t0 t1 t2 vcm vbn vdd 0 lpf_biquad2
xbq3 b2p b2n a3p a3n a3p a3n outp outn outp outn t0 t1 t2 vcm vbn vdd 0 lpf_biquad3
cwbq23p b2p 0 10f
cwbq23n b2n 0 10f

* OUTPUT LOAD
* The test bus hangs on the output with every tap off, and the ADC samples it, as in the filter.
xtbus inp inn mixcm mixcm outp outn 0 vdd 0 vdd 0 vdd 0 vdd vbn tbus vdd 0 lpf_testbus
radcp outp adcp 100
radcn outn adcn 100
cadcp adcp 0 500f
cadcn adcn 0 500f
cwadcp outp 0 50f
cwadcn outn 0 50f

.control
set num_threads=1
save b2p b2n outp outn
ac dec 40 10meg 1g
let gain = db((v(outp) - v(outn)) / (v(b2p) - v(b2n)))
meas ac gain20 find gain at=20e6
meas ac gain500 find gain at=500e6
echo "gain20_db = $&gain20"
echo "gain500_db = $&gain500"
.endc
.end
