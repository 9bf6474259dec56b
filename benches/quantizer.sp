Quantizer trip point and overdrive through the lead
* The core runs three periods. Period 0 wakes it up, period 1 leaves a previous
* decision (y about +-20 mV), and period 2 strobes the test value. The searches
* bisect x in period 2 and report y = YP - YN as held at the strobe.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lead.spice
.include ../cells/quantizer.spice
.include ../cells/core.spice
* A 1 TOhm shunt on every node lets the operating point converge with the lead's floating
* plates, and leaks 1 pA at 1 V.
.options reltol=1e-4 method=gear rshunt=1e12
.param vdd=1.2 vddh=3.3
.param x1=1.25m x2=0 vstep=0

* supply with a 50 mV step as the latch regenerates in period 2
VDD vdd 0 pwl(0 {vdd} 2.509u {vdd} 2.511u {vdd+vstep})
VEN en_src 0 pwl(0 0 20n 0 22n {vdd})
REN en_src en 50

* references and bias
VCM vcm_src 0 0.6
RCM vcm_src vcm 1k
ILD ild 0 2u
IQ iq 0 2u

* charge amplifier outputs: step to x at CLK up + 260 ns, back to VCM once the lead auto-zeroes
VXP xp_src 0 pwl(0 0.6 1.26u 0.6 1.262u {0.6+x1/2} 1.54u {0.6+x1/2} 1.542u 0.6 2.26u 0.6 2.262u {0.6+x2/2})
VXN xn_src 0 pwl(0 0.6 1.26u 0.6 1.262u {0.6-x1/2} 1.54u {0.6-x1/2} 1.542u 0.6 2.26u 0.6 2.262u {0.6-x2/2})
RXP xp_src xp 1k
RXN xn_src xn 1k

* phases: FW from CLK down + 30 ns to CLK up + 30 ns, STB from CLK down + 8 ns to CLK up + 30 ns
VFW fw_src 0 pwl(0 0 530n 0 532n {vdd} 1.03u {vdd} 1.032u 0 1.53u 0 1.532u {vdd} 2.03u {vdd} 2.032u 0
+ 2.53u 0 2.532u {vdd})
VSTB stb_src 0 pwl(0 0 508n 0 510n {vdd} 1.03u {vdd} 1.032u 0 1.508u 0 1.51u {vdd} 2.03u {vdd} 2.032u 0
+ 2.508u 0 2.51u {vdd})
RFW fw_src fw 50
RSTB stb_src stb 50

XCORE vdd 0 en vcm ild iq xp xn fw stb yp yn d dn core
XLD d 0 cparasitic c=10f
XLDN dn 0 cparasitic c=10f

.control
set num_threads=1
save v(yp) v(yn) v(d) v(dn)

* search settings: x is bisected in period 2, y is what the quantizer sees
let x1_mag = 1.25m
let half_window = 0.5m
let trip_steps = 8
let step_window = 1.5m
let step_steps = 7
let failed = 0
let runs = 0
let trip = vector(2)
let slope = vector(2)
let x_ref = vector(2)
let y_ref = vector(2)
let ylow = 0
let yhigh = 0

* search the trip point after a 1 (k = 0) and after a 0 (k = 1)
let k = 0
while k < 2
  let x1v = x1_mag*(1 - 2*k)
  let xc = 0.6*x1v
  let xl = xc - half_window
  let xh = xc + half_window
  let count = 0
  while count < trip_steps + 2
    if count = 0
      let xv = xl
    else
      if count = 1
        let xv = xh
      else
        let xv = 0.5*(xl + xh)
      end
    end
    alterparam x1 = $&x1v
    alterparam x2 = $&xv
    alterparam vstep = 0
    reset
    tran 2n 2.55u
    let ydiff = v(yp) - v(yn)
    let dd = v(d) - v(dn)
    meas tran dprev find dd at=1.54u
    meas tran dnow find dd at=2.54u
    meas tran ynow find ydiff at=2.508u
    set lastplot = $curplot
    setplot const
    let end_time = -1
    let previous_bit = 0
    let bit = 0
    let y_held = 1
    let end_time = {$lastplot}.time[length({$lastplot}.time) - 1]
    let previous_bit = {$lastplot}.dprev
    let bit = {$lastplot}.dnow
    let y_held = {$lastplot}.ynow
    destroy $lastplot
    let runs = runs + 1
    if (end_time < 2.549u) or (abs(bit) < 0.3) or (abs(previous_bit) < 0.3) or (abs(y_held) > 0.5)
      echo "error: run $&runs did not complete"
      let failed = 1
    end
    if (previous_bit > 0) ne (k = 0)
      echo "error: period 1 did not leave the intended decision"
      let failed = 1
    end
    if count = 0
      let x_ref[k] = xv
      let y_ref[k] = y_held
      let ylow = y_held
      if bit > 0
        echo "error: the low end of the window decides 1"
        let failed = 1
      end
    else
      if count = 1
        let slope[k] = (y_held - y_ref[k])/(xv - x_ref[k])
        let yhigh = y_held
        if bit < 0
          echo "error: the high end of the window decides 0"
          let failed = 1
        end
      else
        if bit > 0
          let xh = xv
          let yhigh = y_held
        else
          let xl = xv
          let ylow = y_held
        end
      end
    end
    let count = count + 1
  end
  let trip[k] = 0.5*(ylow + yhigh)
  let trip_now = 1000*trip[k]
  let gain_now = slope[k]
  let previous = 1 - k
  echo "trip point after a $&previous: $&trip_now mV, lead gain $&gain_now"
  let k = k + 1
end
let trip_mid = 0.5*(trip[0] + trip[1])

* search the trip point with the supply step in the latch window
let overdrive = 0
let s = 0
while s < 4
  let k = s - 2*floor(s/2)
  let x1v = x1_mag*(1 - 2*k)
  let sv = 50m*(1 - 2*floor(s/2))
  let xl = x_ref[k] + (trip_mid - step_window - y_ref[k])/slope[k]
  let xh = x_ref[k] + (trip_mid + step_window - y_ref[k])/slope[k]
  let ylow = trip_mid - step_window
  let yhigh = trip_mid + step_window
  let count = 0
  while count < step_steps
    let xv = 0.5*(xl + xh)
    alterparam x1 = $&x1v
    alterparam x2 = $&xv
    alterparam vstep = $&sv
    reset
    tran 2n 2.55u
    let ydiff = v(yp) - v(yn)
    let dd = v(d) - v(dn)
    meas tran dnow find dd at=2.54u
    meas tran ynow find ydiff at=2.508u
    set lastplot = $curplot
    setplot const
    let end_time = -1
    let bit = 0
    let y_held = 1
    let end_time = {$lastplot}.time[length({$lastplot}.time) - 1]
    let bit = {$lastplot}.dnow
    let y_held = {$lastplot}.ynow
    destroy $lastplot
    let runs = runs + 1
    if (end_time < 2.549u) or (abs(bit) < 0.3) or (abs(y_held) > 0.5)
      echo "error: run $&runs did not complete"
      let failed = 1
    end
    if bit > 0
      let xh = xv
      let yhigh = y_held
    else
      let xl = xv
      let ylow = y_held
    end
    let count = count + 1
  end
  let need = abs(0.5*(ylow + yhigh) - trip_mid) + 0.5*(yhigh - ylow)
  if need > overdrive
    let overdrive = need
  end
  let need_mv = 1000*need
  let previous = 1 - k
  echo "supply step $&sv V after a $&previous: needs $&need_mv mV"
  let s = s + 1
end

* check every case at the trip point plus and minus the overdrive
let s = 0
while s < 8
  let k = s - 2*floor(s/2)
  let sv = 50m*(1 - 2*(floor(s/2) - 2*floor(s/4)))
  let sign = 1 - 2*floor(s/4)
  let x1v = x1_mag*(1 - 2*k)
  let xv = x_ref[k] + (trip_mid + sign*overdrive - y_ref[k])/slope[k]
  alterparam x1 = $&x1v
  alterparam x2 = $&xv
  alterparam vstep = $&sv
  reset
  tran 2n 2.55u
  let dd = v(d) - v(dn)
  meas tran dnow find dd at=2.54u
  set lastplot = $curplot
  setplot const
  let bit = 0
  let bit = {$lastplot}.dnow
  destroy $lastplot
  let runs = runs + 1
  if (abs(bit) < 0.3) or ((bit > 0) ne (sign > 0))
    let previous = 1 - k
    echo "error: overdrive $&sign x $&overdrive V with supply step $&sv V after a $&previous decided wrong"
    let failed = 1
  end
  let s = s + 1
end
echo "runs: $&runs"

* report an overdrive below the search's resolution as that resolution
let resolution = 2*step_window/2^step_steps
if overdrive < resolution
  let resolution_mv = 1000*resolution
  echo "note: the overdrive is below the search's step, reported as the step of $&resolution_mv mV"
  let overdrive = resolution
end

* report
if failed = 0
  let trip_after_one = 1000*trip[0]
  let trip_after_zero = 1000*trip[1]
  let overdrive_mv = 1000*overdrive
  echo "trip_mv = $&trip_after_one"
  echo "trip_mv = $&trip_after_zero"
  echo "overdrive_mv = $&overdrive_mv"
else
  echo "error: the search failed, no figures"
end
.endc

.end
