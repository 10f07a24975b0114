almos_testdac: step, code ratios, gate common mode, servo margin, law current, leakage and supply current

.param code=0 test_on=1 law_on=0

* supplies, the dac on its own
vsupply vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
rsource rfin 0 50
xbias vdd 0 vbn vbp vbq vcmref pg almos_bias
xinput rfin ga gb vmid outp outn 0 almos_input

* outputs 100 mV either side of VCMREF, and VMID held at VCMREF
* In the macro the cmfb holds VMID well beyond the servo's crossover, so VMID
* is driven stiffly here; through the divider alone the servo loop's current
* would move VMID and the loop could not be broken at GB.
eoutp outp shiftp vcmref 0 1
eoutn outn shiftn vcmref 0 1
vshiftp shiftp 0 0.1
vshiftn shiftn 0 -0.1
emid vmid 0 vcmref 0 1

* fold nodes near their operating level
vfold foldi 0 0.8
vfoldr foldr 0 0.8

* ammeters in series with GA, GB, VMID and VCMREF; vmgb also breaks the servo loop
vmga ga_dac ga dc 0
vmgb gb_dac gb dc 0 ac 0
vmmid vmid_dac vmid dc 0
vmref vcmref_dac vcmref dc 0

vtest test 0 dc {vdd*test_on} pulse(0 {vdd} 1u 1n 1n 1 2)
vlaw law 0 {vdd*law_on}
vcode0 code0 0 {vdd*(floor(code) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xdut vdd_dac 0 test law code0 code1 code2 code3 code4 code5 ga_dac gb_dac vmid_dac vcmref_dac foldi foldr vbn almos_testdac

* estimated wire loads
cwga ga 0 20f
cwgb gb 0 20f
cwmid vmid 0 20f

.nodeset v(vbn)=0.36 v(vbp)={vdd-0.56} v(vbq)=0.27 v(vcmref)=0.42 v(pg)={vdd}
.nodeset v(xbias.timer)={vdd} v(xbias.timer_n)=0 v(xbias.kick)=0

.control
set num_threads=1
set ok = 1

* vectors die with their plot, so results are kept in variables or in the const plot

* gate difference, TEST high
* In a binary DAC the step from 2^b - 1 to 2^b is the only one that depends on
* b, so the six carries and the codes that the production test uses suffice.
setplot const
let gate = vector(64)*0
foreach level 0 1 2 3 4 5 7 8 9 15 16 28 31 32 50 63
  alterparam code = $level
  reset
  op
  let gate_now = v(ga) - v(gb)
  set gate_now = "$&gate_now"
  if ($level eq 5) | ($level eq 50)
    let cm_now = ((v(ga) + v(gb))/2 - v(vmid))*1e6
    set cm$level = "$&cm_now"
  end
  if $level eq 63
    let idd_now = -i(vdac)*1e6
    set idd_on = "$&idd_now"
  end
  setplot const
  let gate[$level] = $gate_now
end

* step, smallest carry step and ratios to code 50
let lsb_mv = (gate[63] - gate[0])/63*1e3
let gate5_mv = gate[5]*1e3
let gate50_mv = gate[50]*1e3
let gate63_mv = gate[63]*1e3
let carry = vector(6)
let carry[0] = gate[1] - gate[0]
let carry[1] = gate[2] - gate[1]
let carry[2] = gate[4] - gate[3]
let carry[3] = gate[8] - gate[7]
let carry[4] = gate[16] - gate[15]
let carry[5] = gate[32] - gate[31]
let min_step_mv = vecmin(carry)*1e3
print lsb_mv gate5_mv gate50_mv gate63_mv min_step_mv

let ratio = vector(5)
let ratio[0] = 20*log10((gate[5] - gate[0])/(gate[50] - gate[0])*50/5)
let ratio[1] = 20*log10((gate[9] - gate[0])/(gate[50] - gate[0])*50/9)
let ratio[2] = 20*log10((gate[16] - gate[0])/(gate[50] - gate[0])*50/16)
let ratio[3] = 20*log10((gate[28] - gate[0])/(gate[50] - gate[0])*50/28)
let ratio[4] = 20*log10((gate[63] - gate[0])/(gate[50] - gate[0])*50/63)
let ratio5_db = ratio[0]
let ratio9_db = ratio[1]
let ratio16_db = ratio[2]
let ratio28_db = ratio[3]
let ratio63_db = ratio[4]
let ratio_db = vecmax(abs(ratio))
print ratio5_db ratio9_db ratio16_db ratio28_db ratio63_db ratio_db

let cm_err5_uv = $cm5
let cm_err50_uv = $cm50
let idd_on_ua = $idd_on
print cm_err5_uv cm_err50_uv idd_on_ua

* servo loop, broken at GB between the dac and the gate network
foreach level 5 63
  alterparam code = $level
  reset
  alter vmgb acmag = 1
  ac dec 20 1k 1g
  alter vmgb acmag = 0
  let tloop = -v(gb)/v(gb_dac)
  let tdb = db(tloop)
  let tph = cph(tloop)*180/pi
  let f = frequency
  let points = length(f)
  let pm = 1e9
  let crossover = 0
  let i = 1
  while i lt points
    let a = tdb[i - 1]
    let b = tdb[i]
    if (a ge 0) & (b lt 0)
      let frac = a/(a - b)
      let ph = tph[i - 1] + frac*(tph[i] - tph[i - 1])
      if 180 + ph lt pm
        let pm = 180 + ph
        let crossover = exp(ln(real(f[i - 1])) + frac*(ln(real(f[i])) - ln(real(f[i - 1]))))
      end
    end
    let i = i + 1
  end
  let servo_gain_db = tdb[0]
  let negative_feedback = real(tloop[0]) gt 10
  if negative_feedback = 0
    echo "error: servo loop at code $level is not a negative feedback with gain at low frequency"
    set ok = 0
  end
  if pm gt 360
    echo "error: servo loop at code $level has no unity-gain crossing"
    set ok = 0
  else
    let servo_pm_deg = pm
    let servo_crossover_khz = real(crossover)/1e3
    echo "code $level"
    print servo_gain_db servo_crossover_khz servo_pm_deg
  end
end

* square-law check current into FOLDI and FOLDR with LAW high and low, and
* with TEST low
alterparam code = 28
alterparam law_on = 1
reset
op
let now = -i(vfold)*1e6
set fold_on = "$&now"
let now = -i(vfoldr)*1e6
set foldr_on = "$&now"
alterparam law_on = 0
reset
op
let now = -i(vfold)*1e6
set fold_off = "$&now"
let now = -i(vfoldr)*1e6
set foldr_off = "$&now"
alterparam test_on = 0
alterparam law_on = 1
reset
op
let now = (abs(i(vfold)) + abs(i(vfoldr)))*1e9
set law_leak = "$&now"
let law_ua = ($fold_on - $foldr_on) - ($fold_off - $foldr_off)
let law_cm_ua = ($fold_on + $foldr_on) - ($fold_off + $foldr_off)
let law_off_na = ($fold_off - $foldr_off)*1e3
let law_leak_na = $law_leak
print law_ua law_cm_ua law_off_na law_leak_na

* gate leakage and supply current with TEST low, the code bits either way
alterparam law_on = 0
foreach level 0 63
  alterparam code = $level
  reset
  op
  let leak_now = vecmax(abs(i(vmga)) + abs(i(vmgb)))*1e9
  let mid_now = vecmax(abs(i(vmmid)))*1e9
  let ref_now = vecmax(abs(i(vmref)))*1e9
  set ref$level = "$&ref_now"
  let idd_now = -i(vdac)*1e6
  set leak$level = "$&leak_now"
  set mid$level = "$&mid_now"
  set idd$level = "$&idd_now"
end
let leak = vector(2)
let leak[0] = $leak0
let leak[1] = $leak63
let idd_off = vector(2)
let idd_off[0] = $idd0
let idd_off[1] = $idd63
let leak_na = vecmax(leak)
let mid_leak = vector(2)
let mid_leak[0] = $mid0
let mid_leak[1] = $mid63
let vmid_leak_na = vecmax(mid_leak)
let ref_leak = vector(2)
let ref_leak[0] = $ref0
let ref_leak[1] = $ref63
let vcmref_leak_na = vecmax(ref_leak)
let idd_off_ua = vecmax(idd_off)
print leak_na vmid_leak_na vcmref_leak_na idd_off_ua

* reference start-up, TEST raised at code 63
alterparam code = 63
reset
tran 10n 21u
let sref = v(xdut.sref)
let gated = v(ga) - v(gb)
meas tran sref_final avg sref from=19u to=21u
meas tran sref_peak max sref from=1u to=21u
meas tran gate_final avg gated from=19u to=21u
let ref_overshoot_pct = (sref_peak/sref_final - 1)*100
let gate_settled = 0.99*gate_final
meas tran settle_at when gated=gate_settled rise=1
let settle_us = settle_at*1e6 - 1
print ref_overshoot_pct settle_us

if $ok = 0
  quit 1
end
.endc

.end
