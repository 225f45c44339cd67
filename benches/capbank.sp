lpf_capbank testbench: capacitance and switch time constant per trim code at 250 MHz


.param vcm=0.65 bit0=0 bit1=0 bit2=0 acout=1 acvg=0

* SUPPLY AND TRIM PINS
vsupply vdd 0 {vdd}
vt0 t0s 0 {bit0*vdd}
vt1 t1s 0 {bit1*vdd}
vt2 t2s 0 {bit2*vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k

* BANK BETWEEN OP-AMP OUTPUT AND VIRTUAL GROUND
vout out 0 dc {vcm} ac {acout}
vvg vg 0 dc {vcm} ac {acvg}
xbank out vg t0 t1 t2 vdd 0 lpf_capbank

.control
set num_threads=1
let omega = 2*pi*250e6
let ronc_worst_ps = 0
let ronc_worst_cm_ps = 0
let cvg_parasitic_ff = 0
let cvec = vector(8)

* Common mode swept from 0.6 to 0.7 V, figures per code at 0.65 V
foreach vc 0.6 0.7 0.65
  alterparam vcm = $vc
  foreach k 0 1 2 3 4 5 6 7
    let code = $k
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam acout = 1
    alterparam acvg = 0
    reset
    ac lin 1 250e6 250e6
    let y = i(vvg)/v(out)
    set acplot = $curplot
    setplot const
    let y = {$acplot}.y
    let y{$k} = y
    destroy {$acplot}
    let c = imag(y)/omega
    let ronc = real(1/y)*c
    if ronc > ronc_worst_cm_ps/1e12
      let ronc_worst_cm_ps = ronc*1e12
    end
    if $vc = 0.65
      let c_code{$k}_ff = c*1e15
      let ronc_code{$k}_ps = ronc*1e12
      if ronc > ronc_worst_ps/1e12
        let ronc_worst_ps = ronc*1e12
      end
      let cvec[$k] = c*1e15
      print c_code{$k}_ff ronc_code{$k}_ps
      alterparam acout = 0
      alterparam acvg = 1
      reset
      ac lin 1 250e6 250e6
      let yvg = -i(vvg)/v(vg)
      set acplot = $curplot
      setplot const
      let cvg = (imag({$acplot}.yvg)/omega - c)*1e15
      destroy {$acplot}
      if cvg > cvg_parasitic_ff
        let cvg_parasitic_ff = cvg
      end
    end
  end

* Each switched branch against code 0
  foreach b 1 2 4
    let yb = y{$b} - y0
    let cb = imag(yb)/omega
    let roncb = real(1/yb)*cb
    if roncb > ronc_worst_cm_ps/1e12
      let ronc_worst_cm_ps = roncb*1e12
    end
    if $vc = 0.65
      let ronc_branch{$b}_ps = roncb*1e12
      if roncb > ronc_worst_ps/1e12
        let ronc_worst_ps = roncb*1e12
      end
      print ronc_branch{$b}_ps
    end
  end
end

let c_step_min_ff = 1e6
let c_step_max_ff = 0
foreach k 1 2 3 4 5 6 7
  let km = $k - 1
  let step = cvec[$k] - cvec[km]
  if step < c_step_min_ff
    let c_step_min_ff = step
  end
  if step > c_step_max_ff
    let c_step_max_ff = step
  end
end
print c_step_min_ff c_step_max_ff
print ronc_worst_ps ronc_worst_cm_ps cvg_parasitic_ff
.endc
.end
