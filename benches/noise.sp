almos input-referred noise at 20 mV peak, level set by a dc drive at the gates

.include cells/almos.spice
* klu breaks .noise, so the sparse solver is named
.options method=gear reltol=1e-4 sparse

.param rfm=1 test_on=0 code=0 unode=0.05 idrive=0 vhold=0.005

* supply and rf port, 1 V peak into a matched load for the ac run
vdd vdd 0 {vdd}
vrf source 0 dc 0 ac 2
rsource source rfin 50

* test mode and code bits
vtest test 0 {vdd*test_on}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xdut rfin outp outn test 0 code0 code1 code2 code3 code4 code5 vdd 0 almos rfmode={rfm}
cloadp outp 0 2p
cloadn outn 0 2p

* level drive
* The test DAC's servo adds about 3 mV rms at the output while TEST is high,
* noise that is absent in operation, so the level comes from a noiseless
* current into GA and out of GB with TEST low.
idrivea 0 xdut.ga {idrive}
idriveb xdut.gb 0 {idrive}

* positive-branch hold
* At 20 mV peak Newton lands on the point held by the sign guard. A 1 MH
* choke from INTP to INTN through a dc source pins the integrator's
* difference, and the source is moved until the choke carries no current,
* which is the loop's own point. Above a few hertz the choke is open.
lhold xdut.intp nhold 1e6
vhold nhold xdut.intn dc {vhold}

* lone rppd, its thermal noise must show in .noise
xrcheck check 0 0 rppd w=1u l=11.4u
icheck 0 check dc 0 ac 1

* positive branch
.nodeset v(outp)={0.42 + unode/2} v(outn)={0.42 - unode/2} v(xdut.intp)={0.35 + unode/6} v(xdut.intn)={0.35 - unode/6}
.nodeset v(xdut.vmid)=0.42 v(xdut.ga)={0.42 + unode/2} v(xdut.gb)={0.42 - unode/2}
.nodeset v(xdut.vbn)=0.36 v(xdut.vbp)={vdd-0.56} v(xdut.vbq)=0.27 v(xdut.vcmref)=0.42 v(xdut.vgp)={vdd-0.6}
.nodeset v(xdut.foldi)={0.69*vdd} v(xdut.foldr)={0.69*vdd}
.nodeset v(xdut.pg)={vdd} v(xdut.xint.pgb)=0 v(xdut.xint.gx)={vdd} v(xdut.xint.gy)=0 v(xdut.xint.gz)={vdd}
.nodeset v(xdut.xbias.timer)={vdd} v(xdut.xbias.timer_n)=0 v(xdut.xbias.kick)=0

.control
set num_threads=1
set ok = 1

* vectors die with their plot, so state that outlives an analysis is kept in variables

* rppd noise check at 100 kHz, against 4kTR at 300 K
ac lin 1 100k 100k
let rcheck = real(v(check))
set rcheck = "$&rcheck"
noise v(check) icheck lin 1 100k 100k
setplot noise1
let ratio = onoise_spectrum/sqrt(4*1.380649e-23*300*$rcheck)
echo "rppd_noise_ratio = $&ratio"
if ratio lt 0.8
  echo "error: rppd gives $&ratio of its thermal noise, .noise would read low"
  set ok = 0
end
if ratio gt 1.25
  echo "error: rppd gives $&ratio of its thermal noise"
  set ok = 0
end

* gate drive per volt of source level at 2 GHz, rfmode=1
* no separate op here, the ac run solves its own
ac lin 1 2g 2g
let k = mag(v(xdut.ga) - v(xdut.gb))
echo "k = $&k"
set gain = "$&k"
let target = $gain*20e-3
set target = "$&target"

* dc and noise with the quasi-static card, as in the op bench
alterparam rfm=0
alterparam unode=$target

* drive search, three steps on the gate voltage
let i_next = $target/2e3
set i_now = "$&i_next"
foreach pass 1 2 3
  alterparam idrive=$i_now
  reset
  op
  let vd_run = v(xdut.ga) - v(xdut.gb)
  let i_next = $i_now*$target/vd_run
  set i_now = "$&i_next"
end

* operating points at the drive and 4 mV either side, each with the hold
* moved by secant steps until its current is under 1 nA
let i_below = $i_now*($target - 4e-3)/$target
let i_above = $i_now*($target + 4e-3)/$target
set drive_below = "$&i_below"
set drive_above = "$&i_above"
set drive_op = "$i_now"
* points 1, 2 and 3 are below, above and at the drive
foreach point 1 2 3
  if $point = 1
    set drive = $drive_below
  end
  if $point = 2
    set drive = $drive_above
  end
  if $point = 3
    set drive = $drive_op
  end
  alterparam idrive=$drive
  let hold_a = 0.3*$target
  set hold_a = "$&hold_a"
  alterparam vhold=$hold_a
  reset
  op
  let current_a = i(vhold)
  set current_a = "$&current_a"
  let hold_b = 0.33*$target
  set hold_b = "$&hold_b"
  set converged = 0
  foreach step 1 2 3 4 5 6
    if $converged = 0
      alterparam vhold=$hold_b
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
    echo "error: the hold at drive $point still carries $current_b A"
    set ok = 0
  end
  let vd = v(xdut.ga) - v(xdut.gb)
  let vout = v(outp) - v(outn)
  set vd_$point = "$&vd"
  set vout_$point = "$&vout"
end

let slope = ($vout_2 - $vout_1)/(($vd_2 - $vd_1)/($gain*sqrt(2)))
echo "slope = $&slope"
set slope = "$&slope"
if slope le 0
  echo "error: output slope is not positive"
  set ok = 0
end

* operating point of the noise run, the last one held
let vd = $vd_3
let vout = $vout_3
set vout_op = "$vout_3"
let level_mv = vd/$gain*1e3
let level_u_mv = vout/$gain*1e3
let vd_mv = vd*1e3
let u_mv = vout/2*1e3
echo "vd_mv = $&vd_mv"
echo "u_mv = $&u_mv"
echo "level_mv = $&level_mv"
echo "level_u_mv = $&level_u_mv"
if abs(level_mv/20 - 1) gt 0.1
  echo "error: level reached is $&level_mv mV peak, more than 10% from 20 mV peak"
  set ok = 0
end
if vout le 0
  echo "error: the loop sits on the negative branch"
  set ok = 0
end

* output noise over 1 kHz to 1 MHz
noise v(outp,outn) vrf dec 50 1k 1meg
let onoise_uv = onoise_total*1e6
echo "onoise_uv = $&onoise_uv"
set onoise = "$&onoise_total"

* the noise run solves its own operating point, it must be the one measured
op
let vout = v(outp) - v(outn)
if abs(vout - $vout_op) gt 1e-6
  echo "error: operating point moved between the measurement and the noise run, vout $vout_op V before and $&vout V after"
  set ok = 0
end

* figure
let vin_rms_mv = $onoise/$slope*1e3
if $ok eq 1
  echo "vin_rms_mv = $&vin_rms_mv"
else
  echo "error: vin_rms_mv not printed, a check failed"
end
.endc

.end
