lpf_testbus testbench: tap-to-tap response, linearity, bus-off current and tap loading

.options method=gear reltol=1e-4

* SETTINGS
* The tone amplitude is 25 mV at the BQ1 tap, the tester's level at the source times BQ1's peaking.
.param vcm=0.65 selin=0 selbq1=0 selout=0 fol=1
.param acin=0 acbq1=0 acout=0 rin=200 rop=50 tone=0 ftone=20e6

* SUPPLIES AND BIAS REFERENCE
* The reference has its own supply, so that vsupply carries the test bus alone.
vsupply vdd 0 {vdd}
vrefsupply vddref 0 {vdd}
bref vddref vbn i=50u*(temper+273.15)/300.15
xmref vbn vbn 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
vcmref vcmnode 0 {vcm}

* FILTER INPUT
* Mixer-like source, the 200 fF at the pin and BQ1's R1 to its virtual ground.
vsinp sinp 0 dc {vcm} ac {acin}
vsinn sinn 0 dc {vcm} ac {-acin}
rsinp sinp inp {rin}
rsinn sinn inn {rin}
cpinp inp 0 200f
cpinn inn 0 200f
r1p inp vcmnode 410
r1n inn vcmnode 410

* BQ1 AND FILTER OUTPUTS
vsbq1p sbq1p 0 dc {vcm} ac {acbq1} sin({vcm} {tone} {ftone})
vsbq1n sbq1n 0 dc {vcm} ac {-acbq1} sin({vcm} {-tone} {ftone})
rsbq1p sbq1p bq1p {rop}
rsbq1n sbq1n bq1n {rop}
vsoutp soutp 0 dc {vcm} ac {acout}
vsoutn soutn 0 dc {vcm} ac {-acout}
rsoutp soutp outp {rop}
rsoutn soutn outn {rop}

* ENABLES
vselin dselin 0 {selin*vdd}
vselinb dselinb 0 {(1-selin)*vdd}
vselbq1 dselbq1 0 {selbq1*vdd}
vselbq1b dselbq1b 0 {(1-selbq1)*vdd}
vselout dselout 0 {selout*vdd}
vseloutb dseloutb 0 {(1-selout)*vdd}
vfol dfol 0 {fol*vdd}
vfolb dfolb 0 {(1-fol)*vdd}
rselin dselin sel_in 1k
rselinb dselinb sel_in_b 1k
rselbq1 dselbq1 sel_bq1 1k
rselbq1b dselbq1b sel_bq1_b 1k
rselout dselout sel_out 1k
rseloutb dseloutb sel_out_b 1k
rfol dfol fol_en 1k
rfolb dfolb fol_en_b 1k

* TEST BUS AND PAD
xtbus inp inn bq1p bq1n outp outn sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b fol_en fol_en_b vbn tbus
+ vdd 0 lpf_testbus
cpad tbus 0 2p

.control
set num_threads=1
let tap_diff_db = 0

* TAP RESPONSE
* Each tap's reading is referred to its node as the filter drives it with the bus idle,
* so the loading by the selected path counts as part of the response.
foreach f 20e6 500e6
  let gmax = -1000
  let gmin = 1000
  foreach tap in bq1 out
    alterparam selin = 0
    alterparam selbq1 = 0
    alterparam selout = 0
    alterparam acin = 0
    alterparam acbq1 = 0
    alterparam acout = 0
    alterparam ac{$tap} = 1
    reset
    ac lin 1 $f $f
    let vnode = v({$tap}p)
    set acplot = $curplot
    setplot const
    let vidle = {$acplot}.vnode
    destroy {$acplot}
    alterparam sel{$tap} = 1
    reset
    ac lin 1 $f $f
    let vread = v(tbus)
    set acplot = $curplot
    setplot const
    let gain = db({$acplot}.vread/vidle)
    destroy {$acplot}
    echo "tap {$tap} at $f Hz: $&gain dB"
    if gain > gmax
      let gmax = gain
    end
    if gain < gmin
      let gmin = gain
    end
  end
  if gmax - gmin > tap_diff_db
    let tap_diff_db = gmax - gmin
  end
end
print tap_diff_db

* LINEARITY
* A 25 mV tone on the BQ1 tap. The fundamental is compared with the AC gain and the third harmonic
* with the fundamental, over the last eight periods.
let tbus_compression_db = 1000
let tbus_hd3_dbc = -1000
foreach f 20e6 500e6
  alterparam selin = 0
  alterparam selbq1 = 1
  alterparam selout = 0
  alterparam acin = 0
  alterparam acbq1 = 1
  alterparam acout = 0
  alterparam tone = 0
  reset
  ac lin 1 $f $f
  let hac = mag(v(tbus))
  set acplot = $curplot
  setplot const
  let hsmall = {$acplot}.hac
  destroy {$acplot}
  alterparam acbq1 = 0
  alterparam tone = 25m
  alterparam ftone = $f
  reset
  let period = 1/$f
  let tstep = period/128
  let tstop = 12*period
  tran $&tstep $&tstop 0 $&tstep
  linearize v(tbus)
  set tplot = $curplot
  setplot const
  let samples = length({$tplot}.time)
  let first = samples - 1 - 8*128
  let last = samples - 2
  let t = {$tplot}.time[first,last]
  let vout = {$tplot}.v(tbus)[first,last]
  destroy {$tplot}
  let omega = 2*pi*$f
  let a1 = 2*mean(vout*cos(omega*t))
  let b1 = 2*mean(vout*sin(omega*t))
  let a3 = 2*mean(vout*cos(3*omega*t))
  let b3 = 2*mean(vout*sin(3*omega*t))
  let h1 = sqrt(a1^2 + b1^2)
  let h3 = sqrt(a3^2 + b3^2)
  let compression = 20*log10(h1/(25m*hsmall))
  let hd3 = 20*log10(h3/h1)
  echo "at $f Hz: compression $&compression dB, hd3 $&hd3 dBc"
  if compression < tbus_compression_db
    let tbus_compression_db = compression
  end
  if hd3 > tbus_hd3_dbc
    let tbus_hd3_dbc = hd3
  end
end
print tbus_compression_db tbus_hd3_dbc

* TAP LOADING WITH THE BUS OFF
* The source resistors are shorted, so each source current is its node's admittance. The pin's
* own 200 fF is taken off the filter input.
alterparam tone = 0
alterparam selin = 0
alterparam selbq1 = 0
alterparam selout = 0
alterparam fol = 0
alterparam rin = 1m
alterparam rop = 1m
let omega = 2*pi*500e6
foreach tap in bq1 out
  foreach side p n
    alterparam acin = 0
    alterparam acbq1 = 0
    alterparam acout = 0
    alterparam ac{$tap} = 1
    reset
    ac lin 1 500e6 500e6
    let yin = -i(vs{$tap}{$side})/v({$tap}{$side})
    set acplot = $curplot
    setplot const
    let coff_{$tap}{$side}_ff = imag({$acplot}.yin)/omega*1e15
    destroy {$acplot}
  end
end
let coff_inp_ff = coff_inp_ff - 200
let coff_inn_ff = coff_inn_ff - 200
print coff_inp_ff coff_inn_ff coff_bq1p_ff coff_bq1n_ff coff_outp_ff coff_outn_ff
let coff_imbalance_ff = max(abs(coff_inp_ff - coff_inn_ff), max(abs(coff_bq1p_ff - coff_bq1n_ff), abs(coff_outp_ff - coff_outn_ff)))
print coff_imbalance_ff

* SUPPLY CURRENT WITH THE BUS OFF
alterparam acin = 0
alterparam acbq1 = 0
alterparam acout = 0
alterparam rin = 200
alterparam rop = 50
reset
tran 0.1n 40n
meas tran idd_avg avg i(vsupply) from=20n to=40n
let idd_off_ua = -idd_avg*1e6
print idd_off_ua
.endc
.end
