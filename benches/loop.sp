almos detector loop: differential phase margin at the 200 mV peak operating point

.include cells/almos.spice
.param code=0 test_on=0 idrive=0 vhold=0.005

* supply, terminated input, test mode
vsupply vdd 0 {vdd}
vrf source 0 dc 0 ac 0
rsource source rfin 50
vtest test 0 {vdd*test_on}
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

* bench drive
* Both levels are set by equal currents into GA and out of GB with TEST low.
* At 20 mV peak the dac servo's residual current into VMID moves the outputs'
* common mode against the gates' by about 1 mV, an error larger than the
* signal, and at ss_cold its operating point with TEST high converged only
* through the transient fallback.
idrivea 0 ga {idrive}
idriveb gb 0 {idrive}

* positive-branch hold
* Near 20 mV peak Newton lands on the point held by the sign guard. A 1 MH
* choke from INTP to INTN through a dc source pins the integrator's
* difference, and the source is moved until the choke carries no current,
* which is the loop's own point. From 100 Hz up the choke is open.
lhold intp nhold 1e6
vhold nhold intn dc {vhold}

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

* output pins
cloadp outp 0 2p
cloadn outn 0 2p

.param unode=0.09
.nodeset v(bufp)={0.375 + unode} v(bufn)={0.375 - unode} v(outp)={0.375 + unode} v(outn)={0.375 - unode}
.nodeset v(intp)={0.315 + unode/3} v(intn)={0.315 - unode/3} v(vmid)=0.375 v(ga)={0.375 + unode} v(gb)={0.375 - unode}
.nodeset v(vbn)=0.36 v(vbp)={vdd-0.56} v(vbq)=0.27 v(vcmref)=0.40 v(vgp)={vdd-0.6} v(foldi)={0.69*vdd} v(foldr)={0.69*vdd}
.nodeset v(pg)={vdd} v(xint.pgb)=0 v(xint.gx)={vdd} v(xint.gy)=0 v(xint.gz)={vdd}
.nodeset v(xbias.timer)={vdd} v(xbias.timer_n)=0 v(xbias.kick)=0

.control
set num_threads=1
let tolerance = 0.1

* The dc gain is printed at both ends of the range, the margins at 200 mV
* peak only, where the row is judged.
foreach target_mv 200 20

  let unode_now = 0.45*$target_mv*1e-3
  alterparam unode = $&unode_now
  * bench current, scaled on the measured drive, with the hold near its point
  alterparam test_on = 0
  set best_code = 0
  let hold_a = 0.3*0.92*$target_mv*1e-3
  set hold_a = "$&hold_a"
  alterparam vhold = $hold_a
  let idrive_next = 0.92*$target_mv*1e-3/2e3
  set idrive_now = "$&idrive_next"
  foreach pass 1 2 3
    alterparam code = 0
    alterparam idrive = $idrive_now
    reset
    op
    let vd_now = v(ga) - v(gb)
    set vd = "$&vd_now"
    alter vrf acmag = 2
    ac lin 1 2g 2g
    let k_now = mag(v(ga))
    alter vrf acmag = 0
    let idrive_next = $idrive_now*k_now*$target_mv*1e-3/$vd
    echo "drive: $idrive_now A, gate drive $vd V"
    set idrive_now = "$&idrive_next"
  end
  alterparam idrive = $idrive_now

  * operating point, the hold moved by secant steps until it carries under 1 nA
  alterparam code = $best_code
  reset
  op
  let current_a = i(vhold)
  set current_a = "$&current_a"
  let hold_b = 1.1*$hold_a
  set hold_b = "$&hold_b"
  set converged = 0
  foreach step 1 2 3 4 5 6
    if $converged = 0
      alterparam vhold = $hold_b
      reset
      op
      let current_b = i(vhold)
      set current_b = "$&current_b"
      if abs($current_b) lt 1e-9
        set converged = 1
      else
        let hold_next = $hold_b - $current_b*($hold_b - $hold_a)/($current_b - $current_a)
        set hold_a = "$hold_b"
        set current_a = "$current_b"
        set hold_b = "$&hold_next"
      end
    end
  end
  if $converged = 0
    echo "the hold still carries $current_b A, so the point is not the loop's own"
  end
  let vd_now = v(ga) - v(gb)
  let u_now = (v(outp) - v(outn))/2
  set vd = $&vd_now
  set u = $&u_now
  set vmid = $&v(vmid)
  let guard_now = v(xint.gz) gt 0.9*v(vdd)
  let pg_now = v(pg) gt 0.9*v(vdd)
  set guard_off = $&guard_now
  set pg_high = $&pg_now
  alter vrf acmag = 2
  ac lin 1 2g 2g
  let k = mag(v(ga))
  alter vrf acmag = 0
  let level_mv = $vd/k*1e3
  let level_share = level_mv/$target_mv
  let vd_mv = $vd*1e3
  let u_mv = $u*1e3
  let vmid = $vmid
  echo "code = $best_code"
  print k vd_mv u_mv level_mv level_share vmid
  let branch_now = ($vd gt 0) & ($u gt 0.25*$vd)
  let level_now = abs(level_share - 1) le tolerance
  set on_branch = $&branch_now
  set in_level = $&level_now
  if $on_branch = 0
    echo "operating point is off the positive branch"
  end
  if $in_level = 0
    echo "level is more than 10 % from $target_mv mV peak, so its figures are not printed"
  end
  if $guard_off = 0
    echo "sign guard is on at the operating point, so its figures are not printed"
  end
  if $pg_high = 0
    echo "power-good is low at the operating point, so its figures are not printed"
  end
  set valid = 0
  if $on_branch & $in_level & $guard_off & $pg_high & $converged
    set valid = 1
  end

  * differential voltage injection
  alter vprobep acmag = 0.5
  alter vproben acmag = -0.5
  ac dec 25 100 10g
  let tv = -(v(bufp) - v(bufn))/(v(outp) - v(outn))
  set voltage_plot = $curplot

  * differential current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = -1
  ac dec 25 100 10g
  alter iprobep acmag = 0
  alter iproben acmag = 0
  let returned = i(vprobep) - i(vproben)
  let ti = returned/(2 - returned)
  let tv = {$voltage_plot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)

  * margins
  * Every unity-gain crossing is checked and the smallest margin is kept.
  let tdb = db(tloop)
  let tph = cph(tloop)*180/pi
  let f = frequency
  let points = length(f)
  let dc_phase = tph[0]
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
  let dc_gain_now = tdb[0]
  print dc_gain_now dc_phase crossings
  let negative_feedback = (dc_gain_now gt 0) & (abs(dc_phase) lt 30)
  if negative_feedback = 0
    echo "loop gain is not a negative feedback at low frequency"
  end
  let good = $valid & negative_feedback
  set good = $&good
  if $good
    echo "dc_gain_db_$target_mv = $&dc_gain_now"
  end
  if crossings gt 0
    let crossover_mhz = real(crossover)/1e6
    print crossover_mhz
  end
  if gm lt 1e9
    let gm_db = gm
    print gm_db
  end
  if crossings gt 0
    let pm_at_level_deg = pm
    print pm_at_level_deg
    if $good & ($target_mv = 200)
      let pm_deg = pm
      print pm_deg
    end
  end
end
.endc

.end
