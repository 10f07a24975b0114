almos start-up from power-up, from either rail and after overload

.include cells/almos.spice

* case settings, changed between runs by alterparam
.param ramp=10u frf=1g edge=5n settled_level=0.02 pace_frequency=1.2g
.param supply_dc=0 ic_p=0 ic_n=0 rf_on=10u first_level=0.02 burst=1

* supply, 10 us ramp from zero or dc from the start
vsupply vdd 0 pwl(0 {supply_dc*vdd} {ramp} {vdd})

* rf source, levels in peak volts into a matched load
venvelope envelope 0 pwl(0 0 {edge} {2*first_level} {burst} {2*first_level} {burst+edge} {2*settled_level}) td={rf_on}
brf emf 0 v = v(envelope)*sin(2*pi*{frf}*time)
rsource emf rfin 50

* time step pacing
* Two charges in quadrature on a large offset hold the step between 40 and
* 55 ps (about 22 points per rf cycle) while the input is on, and leave it
* free during the ramp, where a fixed tmax would cost 250000 points.
bpacesin pacesin 0 v = 2 + min(v(envelope)/(2*settled_level), 1)*sin(2*pi*{pace_frequency}*time)
bpacecos pacecos 0 v = 2 + min(v(envelope)/(2*settled_level), 1)*cos(2*pi*{pace_frequency}*time)
cpacesin pacesin 0 1n
cpacecos pacecos 0 1n

xdut rfin outp outn 0 0 0 0 0 0 0 vdd 0 almos rfmode=1
cloadp outp 0 2p
cloadn outn 0 2p

.ic v(xdut.intp)={ic_p} v(xdut.intn)={ic_n}

.control
set num_threads=1
save outp outn rfin xdut.intp xdut.intn vdd
let band_low = 10^(-1/20)
let band_high = 10^(1/20)
set failed = 0

* Every case runs in steps of 0.5 us until its output has stayed within 1 dB
* of its own settled value for the last three 100-cycle windows, or until
* 20.3 us past its start, where the row has failed anyway. The settled value
* is the limit of the geometric series that the window means form on the
* final time constant, and the run goes on while that limit is more than
* 0.5 dB from the last window. The cases settle to different values at the
* cold and hot corners, so none borrows another's.

* power-up with no input, 20 mV peak from the end of the ramp
if $failed = 0
  set event = 0
  set cap = 20.3e-6
  let check = 11e-6
  set settled = 0
  delete all
  stop when time > $&check
  tran 40p $cap 0 20n
  let chunk = 0
  while chunk < 40
    let tend = time[length(time) - 1]
    if (tend < check) & (tend < $cap - 1p)
      break
    end
    let vout = v(outp) - v(outn)
    let w1 = tend - 300n
    let w2 = tend - 200n
    let w3 = tend - 100n
    let mean1 = -1
    let mean2 = -1
    let mean3 = -1
    meas tran mean1 avg vout from=$&w1 to=$&w2
    meas tran mean2 avg vout from=$&w2 to=$&w3
    meas tran mean3 avg vout from=$&w3 to=$&tend
    let input_rms = -1
    meas tran input_rms rms v(rfin) from=$&w3 to=$&tend
    let step1 = mean2 - mean1
    let step2 = mean3 - mean2
    let valid = 0
    let input_mv = input_rms*sqrt(2)*1e3
    if (mean1 > 0) & (mean2 > 0) & (mean3 > 0) & (abs(input_mv/20 - 1) < 0.1)
      if abs(step2) < 1e-6*mean3
        let reference = mean3
        let valid = 1
      else
        if abs(step1) > abs(step2)
          let ratio = step2/step1
          if (ratio > 0) & (ratio < 0.97)
            let reference = mean3 + step2*ratio/(1 - ratio)
            let valid = 1
          end
        end
      end
    end
    if valid = 1
      let drift = 20*log10(reference/mean3)
      let low = reference*band_low
      let high = reference*band_high
      let outside = ((vout lt low) + (vout gt high))*(time ge $event)
      let last_out = vecmax(outside*time)
      if (last_out < w1) & (abs(drift) <= 0.5)
        set settled = 1
        break
      end
    end
    if tend > $cap - 1p
      break
    end
    let check = check + 0.5u
    delete all
    stop when time > $&check
    resume
    let chunk = chunk + 1
  end
  if $settled = 1
    let power_up_us = (last_out - $event)*1e6
    let power_up_ref_mv = reference*1e3
    let power_up_drift_db = drift
    print power_up_us power_up_ref_mv power_up_drift_db
    set power_up = "$&power_up_us"
  else
    set failed = 1
  end
end

* later cases at dc supply, the high rail 50 mV inside vdd
* A start exactly at vdd stops with "timestep too small" at ff_hot.
if $failed = 0
  let last = length(time) - 1
  let rail_high = v(vdd)[last] - 0.05
  let end_p = v(xdut.intp)[last]
  let end_n = v(xdut.intn)[last]
  set rail_high = "$&rail_high"
  set end_p = "$&end_p"
  set end_n = "$&end_n"
  alterparam supply_dc=1
  alterparam rf_on=0
end

* outp at the low rail, outn at the high rail, 20 mV peak
if $failed = 0
  alterparam ic_p=0
  alterparam ic_n=$rail_high
  reset
  set event = 0
  set cap = 20.3e-6
  let check = 1e-6
  set settled = 0
  delete all
  stop when time > $&check
  tran 40p $cap 0 20n
  let chunk = 0
  while chunk < 40
    let tend = time[length(time) - 1]
    if (tend < check) & (tend < $cap - 1p)
      break
    end
    let vout = v(outp) - v(outn)
    let w1 = tend - 300n
    let w2 = tend - 200n
    let w3 = tend - 100n
    let mean1 = -1
    let mean2 = -1
    let mean3 = -1
    meas tran mean1 avg vout from=$&w1 to=$&w2
    meas tran mean2 avg vout from=$&w2 to=$&w3
    meas tran mean3 avg vout from=$&w3 to=$&tend
    let input_rms = -1
    meas tran input_rms rms v(rfin) from=$&w3 to=$&tend
    let step1 = mean2 - mean1
    let step2 = mean3 - mean2
    let valid = 0
    let input_mv = input_rms*sqrt(2)*1e3
    if (mean1 > 0) & (mean2 > 0) & (mean3 > 0) & (abs(input_mv/20 - 1) < 0.1)
      if abs(step2) < 1e-6*mean3
        let reference = mean3
        let valid = 1
      else
        if abs(step1) > abs(step2)
          let ratio = step2/step1
          if (ratio > 0) & (ratio < 0.97)
            let reference = mean3 + step2*ratio/(1 - ratio)
            let valid = 1
          end
        end
      end
    end
    if valid = 1
      let drift = 20*log10(reference/mean3)
      let low = reference*band_low
      let high = reference*band_high
      let outside = ((vout lt low) + (vout gt high))*(time ge $event)
      let last_out = vecmax(outside*time)
      if (last_out < w1) & (abs(drift) <= 0.5)
        set settled = 1
        break
      end
    end
    if tend > $cap - 1p
      break
    end
    let check = check + 0.5u
    delete all
    stop when time > $&check
    resume
    let chunk = chunk + 1
  end
  if $settled = 1
    let rail_low_us = (last_out - $event)*1e6
    let rail_low_ref_mv = reference*1e3
    let rail_low_drift_db = drift
    print rail_low_us rail_low_ref_mv rail_low_drift_db
    set rail_low = "$&rail_low_us"
  else
    set failed = 1
  end
end

* outp at the high rail, outn at the low rail
if $failed = 0
  alterparam ic_p=$rail_high
  alterparam ic_n=0
  reset
  set event = 0
  set cap = 20.3e-6
  let check = 1e-6
  set settled = 0
  delete all
  stop when time > $&check
  tran 40p $cap 0 20n
  let chunk = 0
  while chunk < 40
    let tend = time[length(time) - 1]
    if (tend < check) & (tend < $cap - 1p)
      break
    end
    let vout = v(outp) - v(outn)
    let w1 = tend - 300n
    let w2 = tend - 200n
    let w3 = tend - 100n
    let mean1 = -1
    let mean2 = -1
    let mean3 = -1
    meas tran mean1 avg vout from=$&w1 to=$&w2
    meas tran mean2 avg vout from=$&w2 to=$&w3
    meas tran mean3 avg vout from=$&w3 to=$&tend
    let input_rms = -1
    meas tran input_rms rms v(rfin) from=$&w3 to=$&tend
    let step1 = mean2 - mean1
    let step2 = mean3 - mean2
    let valid = 0
    let input_mv = input_rms*sqrt(2)*1e3
    if (mean1 > 0) & (mean2 > 0) & (mean3 > 0) & (abs(input_mv/20 - 1) < 0.1)
      if abs(step2) < 1e-6*mean3
        let reference = mean3
        let valid = 1
      else
        if abs(step1) > abs(step2)
          let ratio = step2/step1
          if (ratio > 0) & (ratio < 0.97)
            let reference = mean3 + step2*ratio/(1 - ratio)
            let valid = 1
          end
        end
      end
    end
    if valid = 1
      let drift = 20*log10(reference/mean3)
      let low = reference*band_low
      let high = reference*band_high
      let outside = ((vout lt low) + (vout gt high))*(time ge $event)
      let last_out = vecmax(outside*time)
      if (last_out < w1) & (abs(drift) <= 0.5)
        set settled = 1
        break
      end
    end
    if tend > $cap - 1p
      break
    end
    let check = check + 0.5u
    delete all
    stop when time > $&check
    resume
    let chunk = chunk + 1
  end
  if $settled = 1
    let rail_high_us = (last_out - $event)*1e6
    let rail_high_ref_mv = reference*1e3
    let rail_high_drift_db = drift
    print rail_high_us rail_high_ref_mv rail_high_drift_db
    set rail_high = "$&rail_high_us"
  else
    set failed = 1
  end
end

* 0 dBm for 2 us from the settled power-up state, then 20 mV peak
if $failed = 0
  alterparam ic_p=$end_p
  alterparam ic_n=$end_n
  alterparam first_level=0.316
  alterparam burst=2u
  reset
  set event = 2e-6
  set cap = 22.3e-6
  let check = 3e-6
  set settled = 0
  delete all
  stop when time > $&check
  tran 40p $cap 0 20n
  let chunk = 0
  while chunk < 40
    let tend = time[length(time) - 1]
    if (tend < check) & (tend < $cap - 1p)
      break
    end
    let vout = v(outp) - v(outn)
    let w1 = tend - 300n
    let w2 = tend - 200n
    let w3 = tend - 100n
    let mean1 = -1
    let mean2 = -1
    let mean3 = -1
    meas tran mean1 avg vout from=$&w1 to=$&w2
    meas tran mean2 avg vout from=$&w2 to=$&w3
    meas tran mean3 avg vout from=$&w3 to=$&tend
    let input_rms = -1
    meas tran input_rms rms v(rfin) from=$&w3 to=$&tend
    let step1 = mean2 - mean1
    let step2 = mean3 - mean2
    let valid = 0
    let input_mv = input_rms*sqrt(2)*1e3
    if (mean1 > 0) & (mean2 > 0) & (mean3 > 0) & (abs(input_mv/20 - 1) < 0.1)
      if abs(step2) < 1e-6*mean3
        let reference = mean3
        let valid = 1
      else
        if abs(step1) > abs(step2)
          let ratio = step2/step1
          if (ratio > 0) & (ratio < 0.97)
            let reference = mean3 + step2*ratio/(1 - ratio)
            let valid = 1
          end
        end
      end
    end
    if valid = 1
      let drift = 20*log10(reference/mean3)
      let low = reference*band_low
      let high = reference*band_high
      let outside = ((vout lt low) + (vout gt high))*(time ge $event)
      let last_out = vecmax(outside*time)
      if (last_out < w1) & (abs(drift) <= 0.5)
        set settled = 1
        break
      end
    end
    if tend > $cap - 1p
      break
    end
    let check = check + 0.5u
    delete all
    stop when time > $&check
    resume
    let chunk = chunk + 1
  end
  if $settled = 1
    let overload_us = (last_out - $event)*1e6
    let overload_ref_mv = reference*1e3
    let overload_drift_db = drift
    print overload_us overload_ref_mv overload_drift_db
    set overload = "$&overload_us"
  else
    set failed = 1
  end
end

* worst case
if $failed = 0
  compose settle values $power_up $rail_low $rail_high $overload
  let settle_us = vecmax(settle)
  print settle_us
end
.endc

.end
