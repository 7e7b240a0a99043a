ztc_iref output compliance at trim code 16
vdd vdd 0 {vdd}
vout iout 0 0.6
xdut vdd 0 iout vdd 0 0 0 0 ztc_iref
.csparam supply={vdd}

* START NEAR THE LIVE STATE
.nodeset v(xdut.vgb)=0.45 v(xdut.vr)=0.45 v(xdut.pg)={vdd-0.6} v(xdut.nd)={vdd-0.6}
+ v(xdut.nb)=0.27 v(xdut.nt)=0.2 v(xdut.s)=0

.control
set num_threads=1
* The 1 % band must be resolved far better than the default reltol of 1e-3.
option reltol=1e-5 vntol=1e-9 abstol=1e-13

* OUTPUT SWEEP
dc vout 0 $&supply 0.005
let vsweep = v(iout)
let isweep = i(vout)
let n = length(vsweep)

* CURRENT AT 0.6 V
* A reference below 2.5 uA has not started, as in the startup bench, and a band around
* its leakage means nothing. It gets no figure, nor does a sweep that ends below 0.6 V.
let live = 0
if vsweep[n - 1] lt 0.6
  echo "compliance: the sweep ends below 0.6 V, so no compliance figure"
else
  let k = 1
  while vsweep[k] lt 0.6
    let k = k + 1
  end
  let fraction = (0.6 - vsweep[k - 1]) / (vsweep[k] - vsweep[k - 1])
  let i_06 = isweep[k - 1] + fraction * (isweep[k] - isweep[k - 1])
  let i_06_ua = i_06 * 1e6
  let live = i_06 gt 2.5e-6
  if live
    print i_06_ua
  else
    echo "compliance: $&i_06_ua uA at 0.6 V is no live current, so no compliance figure"
  end
end

if live
  let deviation = isweep / i_06 - 1

  * LOW SIDE
  * Walk down from 0.6 V and interpolate to the first point outside the band.
  let compliance_low_v = vsweep[0]
  let low_open = 1
  let inner_voltage = 0.6
  let inner_deviation = 0
  let k = n - 1
  while k ge 0
    if vsweep[k] lt 0.6 + 1e-9
      if abs(deviation[k]) gt 0.01
        let edge = 0.01
        if deviation[k] lt 0
          let edge = -0.01
        end
        let fraction = (edge - inner_deviation) / (deviation[k] - inner_deviation)
        let compliance_low_v = inner_voltage + fraction * (vsweep[k] - inner_voltage)
        let low_open = 0
        break
      end
      let inner_voltage = vsweep[k]
      let inner_deviation = deviation[k]
    end
    let k = k - 1
  end
  print compliance_low_v
  if low_open
    echo "compliance_low_v: within 1 % down to the end of the sweep at 0 V"
  end

  * GREATEST DEVIATION BELOW 0.6 V
  * The margin to the band shows even where the band reaches the end of the sweep.
  let low_deviation_pct = 0
  let k = 0
  while k lt n
    if vsweep[k] lt 0.6 + 1e-9
      if abs(deviation[k]) * 100 gt low_deviation_pct
        let low_deviation_pct = abs(deviation[k]) * 100
      end
    end
    let k = k + 1
  end
  print low_deviation_pct

  * HIGH SIDE
  let compliance_high_v = vsweep[n - 1]
  let high_open = 1
  let inner_voltage = 0.6
  let inner_deviation = 0
  let k = 0
  while k lt n
    if vsweep[k] gt 0.6 - 1e-9
      if abs(deviation[k]) gt 0.01
        let edge = 0.01
        if deviation[k] lt 0
          let edge = -0.01
        end
        let fraction = (edge - inner_deviation) / (deviation[k] - inner_deviation)
        let compliance_high_v = inner_voltage + fraction * (vsweep[k] - inner_voltage)
        let high_open = 0
        break
      end
      let inner_voltage = vsweep[k]
      let inner_deviation = deviation[k]
    end
    let k = k + 1
  end
  print compliance_high_v
  if high_open
    echo "compliance_high_v: within 1 % up to the end of the sweep at the supply"
  end
end
.endc
.end
