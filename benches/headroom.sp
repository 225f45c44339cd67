op-amp A1's pair and tail margins at rest, with the mixer's common mode at vcm - 50 mV, vcm and vcm + 50 mV
.include benches/lpf_levels.spice
xdut vdd 0 inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus lpf_top
.options method=gear reltol=1e-4
.control
set num_threads=1
* A1's inputs follow the mixer's common mode by a share of its offset, through BQ1's R1 against the feedback;
* the deck prints how far they move.
* Each margin is V_DS - V_DSAT of the device, in mV, at the default code 4; for the pair the lower of the two
* sides. Device and node names are those of the merged extracted view of biquad 1.
let offsets = vector(3)
let offsets[0] = -0.05
let offsets[1] = 0
let offsets[2] = 0.05
let pair = vector(3)
let tail = vector(3)
let incm = vector(3)
let k = 0
while k < 3
  let off = offsets[k]
  alter vmixcm dc = $&off
  op
  let tail[k] = 1e3*(@n.xdut.xcore.xbq1.xopa_xtail.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbq1.xopa_xtail.nsg13_lv_nmos[vdss])
  let sides = vector(2)
  let sides[0] = @n.xdut.xcore.xbq1.xopa_xinp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbq1.xopa_xinp.nsg13_lv_nmos[vdss]
  let sides[1] = @n.xdut.xcore.xbq1.xopa_xinn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbq1.xopa_xinn.nsg13_lv_nmos[vdss]
  let pair[k] = 1e3*vecmin(sides)
  let incm[k] = 1e3*((v(xdut.xcore.xbq1.xap) + v(xdut.xcore.xbq1.xan))/2 - v(vcm))
  let k = k + 1
end
let pair_lo = pair[0]
let pair_mid = pair[1]
let pair_hi = pair[2]
let tail_lo = tail[0]
let tail_mid = tail[1]
let tail_hi = tail[2]
let incm_lo = incm[0]
let incm_hi = incm[2]
echo "a1_pair_margin_lo_mv = $&pair_lo"
echo "a1_pair_margin_mv = $&pair_mid"
echo "a1_pair_margin_hi_mv = $&pair_hi"
echo "a1_tail_margin_lo_mv = $&tail_lo"
echo "a1_tail_margin_mv = $&tail_mid"
echo "a1_tail_margin_hi_mv = $&tail_hi"
echo "a1_input_cm_lo_mv = $&incm_lo"
echo "a1_input_cm_hi_mv = $&incm_hi"
.endc
.end
