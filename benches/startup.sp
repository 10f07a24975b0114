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
save outp outn xdut.intp xdut.intn vdd
let band_low = 10^(-1/20)
let band_high = 10^(1/20)
let confirm = 200n
set power_up_ok = 0
set rail_low_ok = 0
set rail_high_ok = 0
set overload_ok = 0
set have_reference = 0

* power-up with no input, 20 mV peak from the end of the ramp
set stop = 16.5e-6
set event = 0
tran 40p $stop 0 20n
let tstop = $stop
let vout = v(outp) - v(outn)
let last = length(time) - 1
let tend = time[last]

* settled value from the last three 100-cycle windows
* Near the end the loop closes in from below on one time constant, so the
* window means form a geometric series, which is extrapolated to its limit.
let mean1 = -1
let mean2 = -1
let mean3 = -1
let w1 = tstop - 300n
let w2 = tstop - 200n
let w3 = tstop - 100n
meas tran mean1 avg vout from=$&w1 to=$&w2
meas tran mean2 avg vout from=$&w2 to=$&w3
meas tran mean3 avg vout from=$&w3 to=$&tstop
let step1 = mean2 - mean1
let step2 = mean3 - mean2
let reference = 0
let valid = 0
if (tend > tstop - 1p) & (mean1 > 0) & (mean2 > 0) & (mean3 > 0)
  if abs(step2) < 1e-6*mean3
    let reference = mean3
    let valid = 1
  else
    if abs(step1) > abs(step2)
      let ratio = step2/step1
      if (ratio > 0) & (ratio < 0.9)
        let reference = mean3 + step2*ratio/(1 - ratio)
        let valid = 1
      end
    end
  end
end
if valid = 1
  let settle_ref_mv = reference*1e3
  let settle_drift_db = 20*log10(reference/mean3)
  print settle_ref_mv settle_drift_db
  if abs(settle_drift_db) > 0.5
    let valid = 0
  end
end
if valid = 1
  set have_reference = 1
  set reference = "$&reference"
  let low = reference*band_low
  let high = reference*band_high
  let outside = ((vout lt low) + (vout gt high))*(time ge $event)
  let last_out = vecmax(outside*time)
  if last_out < w1
    let power_up_us = (last_out - $event)*1e6
    print power_up_us
    set power_up = "$&power_up_us"
    set power_up_ok = 1
  end
end

* supply and settled integrator state for the later cases
let supply = v(vdd)[last]
let end_p = v(xdut.intp)[last]
let end_n = v(xdut.intn)[last]
set supply = "$&supply"
set end_p = "$&end_p"
set end_n = "$&end_n"
alterparam supply_dc=1
alterparam rf_on=0

* outp at the low rail, outn at the high rail, 20 mV peak
if $have_reference = 1
  alterparam ic_p=0
  alterparam ic_n=$supply
  reset
  set stop = 3.5e-6
  set event = 0
  tran 40p $stop 0 20n
  let tstop = $stop
  let vout = v(outp) - v(outn)
  let tend = time[length(time) - 1]
  let low = $reference*band_low
  let high = $reference*band_high
  let outside = ((vout lt low) + (vout gt high))*(time ge $event)
  let last_out = vecmax(outside*time)
  if (tend > tstop - 1p) & (last_out < tstop - confirm)
    let rail_low_us = (last_out - $event)*1e6
    print rail_low_us
    set rail_low = "$&rail_low_us"
    set rail_low_ok = 1
  end
end

* outp at the high rail, outn at the low rail
if $have_reference = 1
  alterparam ic_p=$supply
  alterparam ic_n=0
  reset
  set stop = 4.5e-6
  set event = 0
  tran 40p $stop 0 20n
  let tstop = $stop
  let vout = v(outp) - v(outn)
  let tend = time[length(time) - 1]
  let low = $reference*band_low
  let high = $reference*band_high
  let outside = ((vout lt low) + (vout gt high))*(time ge $event)
  let last_out = vecmax(outside*time)
  if (tend > tstop - 1p) & (last_out < tstop - confirm)
    let rail_high_us = (last_out - $event)*1e6
    print rail_high_us
    set rail_high = "$&rail_high_us"
    set rail_high_ok = 1
  end
end

* 0 dBm for 2 us from the settled state, then 20 mV peak
if $have_reference = 1
  alterparam ic_p=$end_p
  alterparam ic_n=$end_n
  alterparam first_level=0.316
  alterparam burst=2u
  reset
  set stop = 5.5e-6
  set event = 2e-6
  tran 40p $stop 0 20n
  let tstop = $stop
  let vout = v(outp) - v(outn)
  let tend = time[length(time) - 1]
  let low = $reference*band_low
  let high = $reference*band_high
  let outside = ((vout lt low) + (vout gt high))*(time ge $event)
  let last_out = vecmax(outside*time)
  if (tend > tstop - 1p) & (last_out < tstop - confirm)
    let overload_us = (last_out - $event)*1e6
    print overload_us
    set overload = "$&overload_us"
    set overload_ok = 1
  end
end

* worst case, only when every case settled
if ($power_up_ok = 1) & ($rail_low_ok = 1) & ($rail_high_ok = 1) & ($overload_ok = 1)
  compose settle values $power_up $rail_low $rail_high $overload
  let settle_us = vecmax(settle)
  print settle_us
end
.endc

.end
