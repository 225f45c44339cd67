untrimmed output offset, no signal
.include benches/lpf_levels.spice
xdut vdd 0 inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus lpf_top
.options method=gear reltol=1e-4
.control
set num_threads=1
save outp outn
tran 50p 40n 0 200p
let vd = v(outp)-v(outn)
meas tran vos avg vd from=30n to=40n
let offset_mv = abs(vos)*1e3
echo "out_offset_mv = $&offset_mv"
.endc
.end
