almos common-mode loop: phase margin at no input and at the 200 mV peak operating point

.include cells/almos.spice
.param code=0 test=0 rhold=1 idrive=0 level=0

* supply, terminated input, test mode
vsupply vdd 0 {vdd}
vrf source 0 dc 0 ac 0
rsource source rfin 50
vtest test 0 {vdd*test}
vcode0 code0 0 {vdd*(floor(code) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* macro blocks, followers on their own nodes
* The squarers stay quasi-static (rfmode=0), because the loops close at a few
* MHz and the rfmode=1 operating point fails to converge at ss_cold.
xbias vdd 0 vbn vbp vbq vcmref pg almos_bias
xinput rfin ga gb vmid outp outn 0 almos_input
xsq foldi foldr ga gb outp outn 0 almos_squarers
xint vdd 0 foldi foldr intp intn vgp vbn vbq vbp pg outp outn almos_integrator
xcmfb vdd 0 vmid vcmref vgp vbq almos_cmfb
xbuf vdd 0 intp intn fbp fbn fbp fbn bufp bufn vbn vbp almos_buffer
xdac vdd 0 test 0 code0 code1 code2 code3 code4 code5 ga gb vmid vcmref foldi foldr vbn almos_testdac

* estimated wire loads
cwga ga 0 20f
cwgb gb 0 20f
cwfi foldi 0 30f
cwfr foldr 0 30f
cwip intp 0 30f
cwin intn 0 30f
cwop outp 0 40f
cwon outn 0 40f
cwmid vmid 0 20f
cwgp vgp 0 30f

* loop probes
* Each output is broken once, between its follower and everything it drives
* (pins, reference squarer, midpoint divider, sign guard).
vprobep outp bufp dc 0 ac 0
vproben outn bufn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* bench drive for 200 mV peak
idrivea 0 ga {idrive}
idriveb gb 0 {idrive}

* no-input hold
* With no input the differential loop has no gain at u = 0, and Newton lands
* on a point held by the half-on sign guard that a transient leaves within
* 0.4 us. A 1 MH choke pins INTP 0.17 mV above INTN at dc only (u near
* 0.25 mV) and is opened for the 200 mV peak point.
lhold intp hold1 1e6
rholdsw hold1 hold2 {rhold}
vhold hold2 intn dc 0.17m

* output pins
cloadp outp 0 2p
cloadn outn 0 2p

.param unode={0.004 + 0.086*level}
.nodeset v(bufp)={0.375 + unode} v(bufn)={0.375 - unode} v(outp)={0.375 + unode} v(outn)={0.375 - unode}
.nodeset v(intp)={0.315 + unode/3} v(intn)={0.315 - unode/3} v(vmid)=0.375 v(ga)={0.375 + unode} v(gb)={0.375 - unode}
.nodeset v(vbn)=0.36 v(vbp)={vdd-0.56} v(vbq)=0.27 v(vcmref)=0.40 v(vgp)={vdd-0.6} v(foldi)={0.69*vdd} v(foldr)={0.69*vdd}
.nodeset v(pg)={vdd} v(xint.pgb)=0 v(xint.gx)={vdd} v(xint.gy)=0 v(xint.gz)={vdd}
.nodeset v(xbias.timer)={vdd} v(xbias.timer_n)=0 v(xbias.kick)=0

.control
set num_threads=1
let target_mv = 200
let tolerance = 0.1
set valid = 1

* Both points are measured first and pm_deg is printed for both or for
* neither, so that a missing point can never leave the other to pass alone.
foreach point 0 1

  * no input: test mode off
  if $point = 0
    set tag = idle
    alterparam test = 0
    alterparam level = 0
    alterparam idrive = 0
    alterparam rhold = 1
    alterparam code = 0
    set best_code = 0
  end

  * 200 mV peak: equal bench currents into GA and out of GB, TEST low
  * At ss_cold the operating point with TEST high converged only through
  * the transient fallback.
  if $point = 1
    set tag = level
    alterparam test = 0
    alterparam level = 1
    alterparam rhold = 1e15
    set best_code = 0
    let idrive_next = 0.92*target_mv*1e-3/2e3
    set idrive_now = "$&idrive_next"
    foreach pass 1 2 3
      alterparam idrive = $idrive_now
      reset
      op
      let vd_now = v(ga) - v(gb)
      set vd = "$&vd_now"
      alter vrf acmag = 2
      ac lin 1 2g 2g
      let k_now = mag(v(ga))
      alter vrf acmag = 0
      let idrive_next = $idrive_now*k_now*target_mv*1e-3/$vd
      echo "drive: $idrive_now A, gate drive $vd V"
      set idrive_used = "$idrive_now"
      set idrive_now = "$&idrive_next"
    end
    * The last pass's drive, whose operating point has converged: at
    * ss_cold_bcs a drive 1e-6 apart from it failed every fallback.
    alterparam idrive = $idrive_used
  end

  * operating point
  * With no input the dc equations also hold an unstable point, the sign guard
  * half on at u = -4 mV, so every loop node starts on the positive branch.
  reset
  op
  let guard_now = v(xint.gz) gt 0.9*v(vdd)
  let pg_now = v(pg) gt 0.9*v(vdd)
  set guard_off = $&guard_now
  set pg_high = $&pg_now
  let vd_now = v(ga) - v(gb)
  let u_now = (v(outp) - v(outn))/2
  let cm_now = (v(outp) + v(outn))/2
  set vd = $&vd_now
  set u = $&u_now
  set cm = $&cm_now
  set vmid = $&v(vmid)
  alter vrf acmag = 2
  ac lin 1 2g 2g
  let k = mag(v(ga))
  alter vrf acmag = 0
  let level_mv = $vd/k*1e3
  let level_share = level_mv/target_mv
  let u_mv = $u*1e3
  echo "code_$tag = $best_code"
  echo "u_mv_$tag = $&u_mv"
  echo "cm_$tag = $cm"
  echo "vmid_$tag = $vmid"
  if $point = 0
    * no input: u near zero, above the sign guard's threshold
    let point_ok = ($u gt -0.002) & ($u lt 0.01)
    if point_ok = 0
      echo "no-input operating point has left u = 0"
    end
  else
    let vd_mv = $vd*1e3
    echo "k = $&k"
    echo "vd_mv = $&vd_mv"
    echo "level_mv = $&level_mv"
    echo "level_share = $&level_share"
    let point_ok = ($vd gt 0) & ($u gt 0.25*$vd) & (abs(level_share - 1) le tolerance)
    if point_ok = 0
      echo "operating point is off the positive branch or more than 10 % from 200 mV peak"
    end
  end
  if $guard_off = 0
    echo "sign guard is on at the operating point"
    let point_ok = 0
  end
  if $pg_high = 0
    echo "power-good is low at the operating point"
    let point_ok = 0
  end
  if point_ok = 0
    set valid = 0
  end

  * common-mode voltage injection
  alter vprobep acmag = 0.5
  alter vproben acmag = 0.5
  ac dec 25 100 10g
  let tv = -(v(bufp) + v(bufn))/(v(outp) + v(outn))
  set voltage_plot = $curplot

  * common-mode current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  ac dec 25 100 10g
  alter iprobep acmag = 0
  alter iproben acmag = 0
  let returned = i(vprobep) + i(vproben)
  let ti = returned/(2 - returned)
  let tv = {$voltage_plot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)

  * margins
  * Every unity-gain crossing is checked and the smallest margin is kept.
  let tdb = db(tloop)
  let tph = cph(tloop)*180/pi
  let f = frequency
  let points = length(f)
  let pm = 1e9
  let gm = 1e9
  let crossover = 0
  let crossings = 0
  let i = 1
  while i lt points
    let a = tdb[i - 1]
    let b = tdb[i]
    if ((a ge 0) & (b lt 0)) | ((a lt 0) & (b ge 0))
      let frac = a/(a - b)
      let ph = tph[i - 1] + frac*(tph[i] - tph[i - 1])
      let crossings = crossings + 1
      if 180 + ph lt pm
        let pm = 180 + ph
        let crossover = exp(ln(real(f[i - 1])) + frac*(ln(real(f[i])) - ln(real(f[i - 1]))))
      end
    end
    let a = tph[i - 1] + 180
    let b = tph[i] + 180
    if ((a gt 0) & (b le 0)) | ((a le 0) & (b gt 0))
      let frac = a/(a - b)
      let g = -(tdb[i - 1] + frac*(tdb[i] - tdb[i - 1]))
      if g lt gm
        let gm = g
      end
    end
    let i = i + 1
  end
  let dc_gain_db = tdb[0]
  let dc_phase = tph[0]
  echo "dc_gain_db_$tag = $&dc_gain_db"
  let negative_feedback = (dc_gain_db gt 0) & (abs(dc_phase) lt 30)
  if negative_feedback = 0
    echo "loop gain is not a negative feedback at low frequency"
    set valid = 0
  end
  if gm lt 1e9
    echo "gm_db_$tag = $&gm"
  end
  if crossings gt 0
    let crossover_mhz = real(crossover)/1e6
    echo "crossover_mhz_$tag = $&crossover_mhz"
    echo "pm_deg_$tag = $&pm"
    if $point = 0
      set pm_idle = $&pm
    else
      set pm_level = $&pm
    end
  else
    set valid = 0
  end
end

if $valid = 1
  echo "pm_deg = $pm_idle"
  echo "pm_deg = $pm_level"
end
.endc

.end
