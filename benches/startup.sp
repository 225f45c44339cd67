start-up from a supply ramp with a differential kick at the input, code 0, mixer common mode at vcm - 50 mV
.include benches/lpf_levels.spice
xdut vdd 0 inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus lpf_top
.param t2=0 vdd_t0=0 vdd_ramp=200n

* MIXER COMMON MODE
* At vcm - 50 mV, the low end of the pins' range, which takes V_DS from op-amp A1's tail.
.param mixcm_offset=-0.05

* DIFFERENTIAL KICK
* A schematic this symmetric sits on its balanced point even when the load is bistable, so a kick through the
* input pins during the ramp tips it. The kick ends 330 ns before the reading.
.param kick_v=0.2 kick_start=150n kick_width=20n

* LATCH WATCH
* A latched op-amp makes the rest of the transient very slow, so the run stops once any op-amp output is
* held more than 100 mV apart after 300 ns; the reading then comes from that point.
blatch latch 0 v = (time > 300n) * max(max(max(abs(v(xdut.a1p)-v(xdut.a1n)), abs(v(xdut.b1p)-v(xdut.b1n))),
+ max(abs(v(xdut.a2p)-v(xdut.a2n)), abs(v(xdut.b2p)-v(xdut.b2n)))), max(abs(v(xdut.a3p)-v(xdut.a3n)), abs(v(outp)-v(outn))))
.options method=gear reltol=1e-4
.control
set num_threads=1
save latch vcm xdut.a1p xdut.a1n xdut.b1p xdut.b1n xdut.a2p xdut.a2n xdut.b2p xdut.b2n xdut.a3p xdut.a3n outp outn
stop when v(latch) > 0.1
tran 100p 500n 0 1n
let last = length(time) - 1
let cm = vector(6)
let diff = vector(6)
let cm[0] = abs((v(xdut.a1p)[last] + v(xdut.a1n)[last])/2 - v(vcm)[last])
let cm[1] = abs((v(xdut.b1p)[last] + v(xdut.b1n)[last])/2 - v(vcm)[last])
let cm[2] = abs((v(xdut.a2p)[last] + v(xdut.a2n)[last])/2 - v(vcm)[last])
let cm[3] = abs((v(xdut.b2p)[last] + v(xdut.b2n)[last])/2 - v(vcm)[last])
let cm[4] = abs((v(xdut.a3p)[last] + v(xdut.a3n)[last])/2 - v(vcm)[last])
let cm[5] = abs((v(outp)[last] + v(outn)[last])/2 - v(vcm)[last])
let diff[0] = abs(v(xdut.a1p)[last] - v(xdut.a1n)[last])
let diff[1] = abs(v(xdut.b1p)[last] - v(xdut.b1n)[last])
let diff[2] = abs(v(xdut.a2p)[last] - v(xdut.a2n)[last])
let diff[3] = abs(v(xdut.b2p)[last] - v(xdut.b2n)[last])
let diff[4] = abs(v(xdut.a3p)[last] - v(xdut.a3n)[last])
let diff[5] = abs(v(outp)[last] - v(outn)[last])
let cm_worst = vecmax(cm)*1e3
let diff_worst = vecmax(diff)*1e3
echo "cm_error_mv = $&cm_worst"
echo "out_diff_mv = $&diff_worst"
.endc
.end
