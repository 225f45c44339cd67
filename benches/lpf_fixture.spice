* SETTINGS
* Bits of the trim code, of tsel and of the gain step, signal tones and the supply ramp; a deck overrides them with a later .param.
.param t0=0 t1=0 t2=1 s0=0 s1=0 k0=0 k1=0
.param tone1_vpp=0 tone1_hz=90e6 tone2_vpp=0 tone2_hz=100e6
.param vdd_t0={vdd} vdd_ramp=1n
.param kick_v=0 kick_start=0 kick_width=1n
.param mixcm_offset=0
.param k0_next=0 k1_next=0 gain_change=1

* SUPPLY
vdd vdd 0 dc {vdd} pwl(0 {vdd_t0} {vdd_ramp} {vdd})

* MIXER-LIKE SOURCE
* The source resistors are noiseless, because their noise is the mixer's own. Each tone is given in volts
* peak to peak, differential, at the source, and the kick in volts, differential. The source's common mode follows
* vcm, offset by mixcm_offset within the pins' vcm +- 50 mV.
emixcm mixvcm 0 vcm 0 1
vmixcm mixcm mixvcm dc {mixcm_offset}
vkickp kickp mixcm dc 0 pulse(0 {kick_v/2} {kick_start} 100p 100p {kick_width} 1)
vkickn kickn mixcm dc 0 pulse(0 {-kick_v/2} {kick_start} 100p 100p {kick_width} 1)
vs1p sp1 kickp dc 0 ac 0.5 sin(0 {tone1_vpp/4} {tone1_hz})
vs2p sigp sp1 dc 0 sin(0 {tone2_vpp/4} {tone2_hz})
vs1n sn1 kickn dc 0 ac -0.5 sin(0 {-tone1_vpp/4} {tone1_hz})
vs2n sign sn1 dc 0 sin(0 {-tone2_vpp/4} {tone2_hz})
rmixp sigp inp 200 noisy=0
rmixn sign inn 200 noisy=0
cmixp inp 0 200f
cmixn inn 0 200f
rvcmload vcm 0 1meg

* ADC LOAD
* The sampling resistor is noiseless too: its noise belongs to the ADC.
radcp outp adcp 100 noisy=0
radcn outn adcn 100 noisy=0
cadcp adcp 0 500f
cadcn adcn 0 500f
cwadcp outp 0 50f
cwadcn outn 0 50f

* PTAT REFERENCE
* 50 uA at 27 C, pulled out of the iref pin.
biref iref 0 i={50u*(temper+273.15)/300.15}
riref iref 0 1meg
ciref iref 0 1p

* DIGITAL PINS
vtrim0 dtrim0 0 dc {t0*vdd}
vtrim1 dtrim1 0 dc {t1*vdd}
vtrim2 dtrim2 0 dc {t2*vdd}
vtsel0 dtsel0 0 dc {s0*vdd}
vtsel1 dtsel1 0 dc {s1*vdd}
rtrim0 dtrim0 trim0 1k
rtrim1 dtrim1 trim1 1k
rtrim2 dtrim2 trim2 1k
rtsel0 dtsel0 tsel0 1k
rtsel1 dtsel1 tsel1 1k
* The gain bits step to k0_next and k1_next at gain_change, by default long after any run. The step rides on a
* source of its own, so that a deck can alter the bits' dc levels even where the operating point falls back to
* a transient one, which takes every source's value at time zero.
vgain0 dgain0 0 dc {k0*vdd}
vgain1 dgain1 0 dc {k1*vdd}
vgchange0 dchange0 dgain0 dc 0 pwl(0 0 {gain_change} 0 {gain_change+100p} {(k0_next-k0)*vdd})
vgchange1 dchange1 dgain1 dc 0 pwl(0 0 {gain_change} 0 {gain_change+100p} {(k1_next-k1)*vdd})
rgain0 dchange0 gain0 1k
rgain1 dchange1 gain1 1k

* TEST PAD
cpad tbus 0 2p
