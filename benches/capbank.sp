lpf_capbank testbench: capacitance, switch time constant and side loads per trim code at 250 MHz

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

* Common mode of the bias block at this corner
* The corners differ in supply or temperature, so those two pick the value.
op
set opplot = $curplot
setplot const
let vsupply = {$opplot}.v(vdd)
destroy {$opplot}
let tcorner = $temp
let vcm_corner = 0.669
if vsupply > 1.26
  let vcm_corner = 0.582
else
  if tcorner > 50
    let vcm_corner = 0.743
  end
  if tcorner < 0
    let vcm_corner = 0.709
  end
end
print vcm_corner

* Idle levels of the unit plates at code 0
alterparam vcm = $&vcm_corner
reset
op
set opplot = $curplot
setplot const
foreach b 0 1 2
  let vplate{$b}_code0_v = {$opplot}.v(xbank.x{$b})
end
destroy {$opplot}
print vplate0_code0_v vplate1_code0_v vplate2_code0_v

let ronc_worst_ps = 0
let ronc_worst_cm_ps = 0
let cvg_parasitic_ff = 0
let cout_shunt_ff = 0
let gout_shunt_us = 0
let cvec = vector(8)

* Figures at the corner's common mode, and the worst over +-50 mV around it
let vcm_low = vcm_corner - 0.05
let vcm_high = vcm_corner + 0.05
foreach vc $&vcm_low $&vcm_high $&vcm_corner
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
    let yout = -i(vout)/v(out)
    set acplot = $curplot
    setplot const
    let y = {$acplot}.y
    let yout = {$acplot}.yout
    let y{$k} = y
    destroy {$acplot}
    let c = imag(y)/omega
    let ronc = real(1/y)*c
    if ronc > ronc_worst_cm_ps/1e12
      let ronc_worst_cm_ps = ronc*1e12
    end
    if $vc = $&vcm_corner
      let c_code{$k}_ff = c*1e15
      let ronc_code{$k}_ps = ronc*1e12
      if ronc > ronc_worst_ps/1e12
        let ronc_worst_ps = ronc*1e12
      end
      let cvec[$k] = c*1e15
      print c_code{$k}_ff ronc_code{$k}_ps
      let cshunt = (imag(yout) - imag(y))/omega*1e15
      let gshunt = (real(yout) - real(y))*1e6
      if cshunt > cout_shunt_ff
        let cout_shunt_ff = cshunt
      end
      if gshunt > gout_shunt_us
        let gout_shunt_us = gshunt
      end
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
    if $vc = $&vcm_corner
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
print ronc_worst_ps ronc_worst_cm_ps cvg_parasitic_ff cout_shunt_ff gout_shunt_us
.endc
.end
