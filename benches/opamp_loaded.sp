lpf_opamp in a lossless integrator with its biquad load
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
vddopamp vddo 0 {vdd}
vddbias vddb 0 {vdd}
bref iref 0 i=50u*(temper+273.15)/300.15
rref iref 0 1meg
cref iref 0 1p
xbias iref vbn vcm vddb 0 lpf_bias
rvcmpin vcm 0 1meg

* DRIVER, OP-AMP A OUTPUT
edrive drive 0 vcm 0 1
vdrivep drivep drive dc 0 ac 0.5
vdriven driven drive dc 0 ac -0.5

* INTEGRATOR AROUND THE OP-AMP
xr3p drivep inn 0 rppd w=1u l=2.6u
xr3n driven inp 0 rppd w=1u l=2.6u
xc2p inn netp cap_cmim w=25.2u l=25.2u
xc2n inp netn cap_cmim w=25.2u l=25.2u
cwinp inp 0 20f
cwinn inn 0 20f
xopamp inp inn outp outn netp netn vcm vbn vddo 0 lpf_opamp

* LOOP-BREAK PROBES
* Each probe is an ammeter on the op-amp side and an injection source on the network side.
vampp outp probep dc 0
vampn outn proben dc 0
vinjp netp probep dc 0 ac 0
vinjn netn proben dc 0 ac 0
iinjp 0 probep dc 0 ac 0
iinjn 0 proben dc 0 ac 0

* NETWORK LOAD
evground vground 0 vcm 0 1
xr4p netp vground 0 rppd w=1u l=2.6u
xr4n netn vground 0 rppd w=1u l=2.6u
xr1p netp vground 0 rppd w=1u l=2.6u
xr1n netn vground 0 rppd w=1u l=2.6u
xcpp netp 0 cap_cmim w=10.95u l=10.95u
xcpn netn 0 cap_cmim w=10.95u l=10.95u

.control
set num_threads=1
op
let idd = -i(vddopamp)
let ibias = -i(vddbias)
let ibias_ma = ibias*1e3
let vcm_v = v(vcm)
let idd_ma = idd*1e3
let cross_ratio = @n.xopamp.xcrossp.nsg13_lv_pmos[gm]/@n.xopamp.xdiodep.nsg13_lv_pmos[gm]
let tail_margin_mv = 1e3*(v(xopamp.tail) - @n.xopamp.xtail.nsg13_lv_nmos[vdss])
let pair_margin_mv = 1e3*(v(xopamp.s1p) - v(xopamp.tail) - @n.xopamp.xinp.nsg13_lv_nmos[vdss])
let cm_error_mv = 1e3*(v(outp) - v(vcm))

* open-loop gain at the pins
ac dec 20 1meg 20g
let adiff = (v(outp)-v(outn))/(v(inp)-v(inn))
meas ac a1meg find vm(adiff) at=1meg
meas ac a250 find vm(adiff) at=250meg
let gbw_ghz = a250*0.25
let dc_gain_db = db(a1meg)

* differential return ratio, voltage injection
alter vdrivep acmag=0
alter vdriven acmag=0
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter @vinjn[acphase]=180
ac dec 20 1meg 20g
let tvd = -(v(probep)-v(proben))/(v(netp)-v(netn))
* differential return ratio, current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter @iinjn[acphase]=180
ac dec 20 1meg 20g
let tid = (i(vampp)-i(vampn))/(i(vinjp)-i(vinjn))
let td = (ac2.tvd*tid - 1)/(ac2.tvd + tid + 2)
let tdb = db(td)
let tph = 180*cph(td)/pi
let fud = -1
let phud = -1000
meas ac fud when tdb=0 fall=last
meas ac phud find tph at=fud
let pm_deg = phud + 180

* common-mode return ratio, voltage injection
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter @vinjn[acphase]=0
ac dec 20 1meg 20g
let tvc = -(v(probep)+v(proben))/(v(netp)+v(netn))
* common-mode return ratio, current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter @iinjn[acphase]=0
ac dec 20 1meg 20g
let tic = (i(vampp)+i(vampn))/(i(vinjp)+i(vinjn))
let tc = (ac4.tvc*tic - 1)/(ac4.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180*cph(tc)/pi
let fuc = -1
let phuc = -1000
meas ac fuc when tcdb=0 fall=last
meas ac phuc find tcph at=fuc
meas ac tc1meg find tcdb at=1meg
let pm_cm_deg = phuc + 180

* FIGURES
echo "idd_ma = $&op1.idd_ma"
echo "gbw_ghz = $&ac1.gbw_ghz"
echo "dc_gain_db = $&ac1.dc_gain_db"
echo "pm_deg = $&ac3.pm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
let ugf_diff_mhz = ac3.fud/1e6
let ugf_cm_mhz = fuc/1e6
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "cm_loop_gain_db = $&tc1meg"
echo "ibias_ma = $&op1.ibias_ma"
echo "vcm_v = $&op1.vcm_v"
echo "cross_ratio = $&op1.cross_ratio"
echo "tail_margin_mv = $&op1.tail_margin_mv"
echo "pair_margin_mv = $&op1.pair_margin_mv"
echo "cm_error_mv = $&op1.cm_error_mv"
.endc
.end
