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
* vswing moves both sides apart about vcm for the output swing sweep.
edrive drive 0 vcm 0 1
vswing swing 0 dc 0
eswingp drivepx drive swing 0 1
eswingn drivenx drive swing 0 -1
vdrivep drivep drivepx dc 0 ac 0.5
vdriven driven drivenx dc 0 ac -0.5

* INTEGRATOR AROUND THE OP-AMP
xr3p drivep inn 0 rppd w=1u l=2.6u
xr3n driven inp 0 rppd w=1u l=2.6u
xc2p inn netp cap_cmim w=25.2u l=25.2u
xc2n inp netn cap_cmim w=25.2u l=25.2u
cwinp inp 0 20f
cwinn inn 0 20f
* Open for the AC runs. The swing sweep lowers them to close the integrator at DC.
rdcp inn netp 1e12
rdcn inp netn 1e12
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
* stage 1's differential load factor on each side, the worse one kept
let load_p = @n.xopamp.xcrossp.nsg13_lv_pmos[gm]/(@n.xopamp.xdiodep.nsg13_lv_pmos[gm] + @n.xopamp.xinp.nsg13_lv_nmos[gds] + @n.xopamp.xdiodep.nsg13_lv_pmos[gds] + @n.xopamp.xcrossp.nsg13_lv_pmos[gds])
let load_n = @n.xopamp.xcrossn.nsg13_lv_pmos[gm]/(@n.xopamp.xdioden.nsg13_lv_pmos[gm] + @n.xopamp.xinn.nsg13_lv_nmos[gds] + @n.xopamp.xdioden.nsg13_lv_pmos[gds] + @n.xopamp.xcrossn.nsg13_lv_pmos[gds])
let load_factor = (load_p + load_n + abs(load_p - load_n))/2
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
echo "load_factor = $&op1.load_factor"
echo "tail_margin_mv = $&op1.tail_margin_mv"
echo "pair_margin_mv = $&op1.pair_margin_mv"
echo "cm_error_mv = $&op1.cm_error_mv"
* OUTPUT SWING
* The integrator is closed at DC and both drives move apart. Every device's vds - vdsat is written for each
* step, and the post script finds where the first one runs out.
set wr_singlescale
set wr_vecnames
alter rdcp 1k
alter rdcn 1k
save outp outn vcm @n.xopamp.xtail.nsg13_lv_nmos[vds] @n.xopamp.xtail.nsg13_lv_nmos[vdss] @n.xopamp.xinp.nsg13_lv_nmos[vds] @n.xopamp.xinp.nsg13_lv_nmos[vdss] @n.xopamp.xinn.nsg13_lv_nmos[vds] @n.xopamp.xinn.nsg13_lv_nmos[vdss] @n.xopamp.xdiodep.nsg13_lv_pmos[vds] @n.xopamp.xdiodep.nsg13_lv_pmos[vdss] @n.xopamp.xdioden.nsg13_lv_pmos[vds] @n.xopamp.xdioden.nsg13_lv_pmos[vdss] @n.xopamp.xcrossp.nsg13_lv_pmos[vds] @n.xopamp.xcrossp.nsg13_lv_pmos[vdss] @n.xopamp.xcrossn.nsg13_lv_pmos[vds] @n.xopamp.xcrossn.nsg13_lv_pmos[vdss] @n.xopamp.xoutp.nsg13_lv_pmos[vds] @n.xopamp.xoutp.nsg13_lv_pmos[vdss] @n.xopamp.xoutn.nsg13_lv_pmos[vds] @n.xopamp.xoutn.nsg13_lv_pmos[vdss] @n.xopamp.xsinkp.nsg13_lv_nmos[vds] @n.xopamp.xsinkp.nsg13_lv_nmos[vdss] @n.xopamp.xsinkn.nsg13_lv_nmos[vds] @n.xopamp.xsinkn.nsg13_lv_nmos[vdss] @n.xopamp.xcmfb.xtail.nsg13_lv_nmos[vds] @n.xopamp.xcmfb.xtail.nsg13_lv_nmos[vdss] @n.xopamp.xcmfb.xsense.nsg13_lv_nmos[vds] @n.xopamp.xcmfb.xsense.nsg13_lv_nmos[vdss] @n.xopamp.xcmfb.xref.nsg13_lv_nmos[vds] @n.xopamp.xcmfb.xref.nsg13_lv_nmos[vdss] @n.xopamp.xcmfb.xfolddiode.nsg13_lv_pmos[vds] @n.xopamp.xcmfb.xfolddiode.nsg13_lv_pmos[vdss] @n.xopamp.xcmfb.xdummydiode.nsg13_lv_pmos[vds] @n.xopamp.xcmfb.xdummydiode.nsg13_lv_pmos[vdss] @n.xopamp.xcmfb.xfoldmirror.nsg13_lv_pmos[vds] @n.xopamp.xcmfb.xfoldmirror.nsg13_lv_pmos[vdss] @n.xopamp.xcmfb.xctldiode.nsg13_lv_nmos[vds] @n.xopamp.xcmfb.xctldiode.nsg13_lv_nmos[vdss]
dc vswing -0.45 0.45 0.005
let m_xtail = @n.xopamp.xtail.nsg13_lv_nmos[vds] - @n.xopamp.xtail.nsg13_lv_nmos[vdss]
let m_xinp = @n.xopamp.xinp.nsg13_lv_nmos[vds] - @n.xopamp.xinp.nsg13_lv_nmos[vdss]
let m_xinn = @n.xopamp.xinn.nsg13_lv_nmos[vds] - @n.xopamp.xinn.nsg13_lv_nmos[vdss]
let m_xdiodep = @n.xopamp.xdiodep.nsg13_lv_pmos[vds] - @n.xopamp.xdiodep.nsg13_lv_pmos[vdss]
let m_xdioden = @n.xopamp.xdioden.nsg13_lv_pmos[vds] - @n.xopamp.xdioden.nsg13_lv_pmos[vdss]
let m_xcrossp = @n.xopamp.xcrossp.nsg13_lv_pmos[vds] - @n.xopamp.xcrossp.nsg13_lv_pmos[vdss]
let m_xcrossn = @n.xopamp.xcrossn.nsg13_lv_pmos[vds] - @n.xopamp.xcrossn.nsg13_lv_pmos[vdss]
let m_xoutp = @n.xopamp.xoutp.nsg13_lv_pmos[vds] - @n.xopamp.xoutp.nsg13_lv_pmos[vdss]
let m_xoutn = @n.xopamp.xoutn.nsg13_lv_pmos[vds] - @n.xopamp.xoutn.nsg13_lv_pmos[vdss]
let m_xsinkp = @n.xopamp.xsinkp.nsg13_lv_nmos[vds] - @n.xopamp.xsinkp.nsg13_lv_nmos[vdss]
let m_xsinkn = @n.xopamp.xsinkn.nsg13_lv_nmos[vds] - @n.xopamp.xsinkn.nsg13_lv_nmos[vdss]
let m_cmfb_xtail = @n.xopamp.xcmfb.xtail.nsg13_lv_nmos[vds] - @n.xopamp.xcmfb.xtail.nsg13_lv_nmos[vdss]
let m_cmfb_xsense = @n.xopamp.xcmfb.xsense.nsg13_lv_nmos[vds] - @n.xopamp.xcmfb.xsense.nsg13_lv_nmos[vdss]
let m_cmfb_xref = @n.xopamp.xcmfb.xref.nsg13_lv_nmos[vds] - @n.xopamp.xcmfb.xref.nsg13_lv_nmos[vdss]
let m_cmfb_xfolddiode = @n.xopamp.xcmfb.xfolddiode.nsg13_lv_pmos[vds] - @n.xopamp.xcmfb.xfolddiode.nsg13_lv_pmos[vdss]
let m_cmfb_xdummydiode = @n.xopamp.xcmfb.xdummydiode.nsg13_lv_pmos[vds] - @n.xopamp.xcmfb.xdummydiode.nsg13_lv_pmos[vdss]
let m_cmfb_xfoldmirror = @n.xopamp.xcmfb.xfoldmirror.nsg13_lv_pmos[vds] - @n.xopamp.xcmfb.xfoldmirror.nsg13_lv_pmos[vdss]
let m_cmfb_xctldiode = @n.xopamp.xcmfb.xctldiode.nsg13_lv_nmos[vds] - @n.xopamp.xcmfb.xctldiode.nsg13_lv_nmos[vdss]
wrdata swing.txt outp outn vcm m_xtail m_xinp m_xinn m_xdiodep m_xdioden m_xcrossp m_xcrossn m_xoutp m_xoutn m_xsinkp m_xsinkn m_cmfb_xtail m_cmfb_xsense m_cmfb_xref m_cmfb_xfolddiode m_cmfb_xdummydiode m_cmfb_xfoldmirror m_cmfb_xctldiode
.endc
.end
