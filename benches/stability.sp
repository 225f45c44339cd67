loop gains of the six op-amps in their biquads, differential and common mode, codes 0 and 7
.include benches/lpf_levels.spice
xdut inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 tbus
+ op_a1 on_a1 np_a1 nn_a1 op_b1 on_b1 np_b1 nn_b1
+ op_a2 on_a2 np_a2 nn_a2 op_b2 on_b2 np_b2 nn_b2
+ op_a3 on_a3 np_a3 nn_a3 op_b3 on_b3 vdd 0 lpf_core

* LOOP PROBES
* A zero-volt source between each op-amp output and the network node it drives, and a current source into
* the output. Every loop of an op-amp, its CMFB loop too, passes through its pair of probes.
vpp_a1 op_a1 np_a1 dc 0 ac 0
vpn_a1 on_a1 nn_a1 dc 0 ac 0
ipp_a1 0 op_a1 dc 0 ac 0
ipn_a1 0 on_a1 dc 0 ac 0
vpp_b1 op_b1 np_b1 dc 0 ac 0
vpn_b1 on_b1 nn_b1 dc 0 ac 0
ipp_b1 0 op_b1 dc 0 ac 0
ipn_b1 0 on_b1 dc 0 ac 0
vpp_a2 op_a2 np_a2 dc 0 ac 0
vpn_a2 on_a2 nn_a2 dc 0 ac 0
ipp_a2 0 op_a2 dc 0 ac 0
ipn_a2 0 on_a2 dc 0 ac 0
vpp_b2 op_b2 np_b2 dc 0 ac 0
vpn_b2 on_b2 nn_b2 dc 0 ac 0
ipp_b2 0 op_b2 dc 0 ac 0
ipn_b2 0 on_b2 dc 0 ac 0
vpp_a3 op_a3 np_a3 dc 0 ac 0
vpn_a3 on_a3 nn_a3 dc 0 ac 0
ipp_a3 0 op_a3 dc 0 ac 0
ipn_a3 0 on_a3 dc 0 ac 0
vpp_b3 op_b3 outp dc 0 ac 0
vpn_b3 on_b3 outn dc 0 ac 0
ipp_b3 0 op_b3 dc 0 ac 0
ipn_b3 0 on_b3 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd op_a1 on_a1 i(vpp_a1) i(vpn_a1) op_b1 on_b1 i(vpp_b1) i(vpn_b1) op_a2 on_a2 i(vpp_a2) i(vpn_a2) op_b2 on_b2 i(vpp_b2) i(vpn_b2) op_a3 on_a3 i(vpp_a3) i(vpn_a3) op_b3 on_b3 i(vpp_b3) i(vpn_b3)
* The filter's own input carries no signal here.
alter vs1p acmag = 0
alter vs1n acmag = 0
op
let vsupply = v(vdd)
set high = "$&vsupply"
* Every trim pin low (code 0), then every pin high (code 7).
foreach level 0 $high
  alter vtrim0 dc = {$level}
  alter vtrim1 dc = {$level}
  alter vtrim2 dc = {$level}
  foreach amp a1 b1 a2 b2 a3 b3
    foreach phase 180 0
      alter vpp_{$amp} acmag = 1
      alter vpn_{$amp} acmag = 1
      alter vpn_{$amp} acphase = {$phase}
      ac dec 40 1e6 30e9
      let vop = v(op_{$amp})
      let von = v(on_{$amp})
      wrdata loop-{$level}-{$amp}-{$phase}-v.txt vop von
      alter vpp_{$amp} acmag = 0
      alter vpn_{$amp} acmag = 0
      alter ipp_{$amp} acmag = 1
      alter ipn_{$amp} acmag = 1
      alter ipn_{$amp} acphase = {$phase}
      ac dec 40 1e6 30e9
      let ipp = i(vpp_{$amp})
      let ipn = i(vpn_{$amp})
      wrdata loop-{$level}-{$amp}-{$phase}-i.txt ipp ipn
      alter ipp_{$amp} acmag = 0
      alter ipn_{$amp} acmag = 0
    end
  end
end
.endc
.end
