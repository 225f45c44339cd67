supply current of the whole filter, test bus off
.include benches/lpf_levels.spice
xdut vdd 0 inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus lpf_top
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd)
tran 50p 40n 0 200p
meas tran iavg avg i(vdd) from=20n to=40n
let idd = -iavg*1e3
echo "idd_ma = $&idd"
.endc
.end
