almos operating point, branch currents and saturation margins at 200 mV peak and 0 dBm

.include cells/almos.spice
.options method=gear reltol=1e-4

.param rfm=1 test_on=0 code=0 idrive=0 unode=0.05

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

* dc drive beyond the reach of the test dac
idrivea 0 xdut.ga {idrive}
idriveb xdut.gb 0 {idrive}

* positive branch
.nodeset v(outp)={0.45 + unode} v(outn)={0.45 - unode} v(xdut.intp)={0.375 + unode/3} v(xdut.intn)={0.375 - unode/3}
.nodeset v(xdut.vbn)=0.37 v(xdut.vbp)={vdd - 0.565} v(xdut.vcmref)=0.44 v(xdut.pg)={vdd}
.nodeset v(xdut.foldi)={0.6*vdd} v(xdut.foldr)={0.6*vdd} v(xdut.vgp)={vdd - 0.57} v(xdut.xint.vbcp)={0.6*vdd - 0.59}

.control
set num_threads=1
set ok = 1

* devices held in saturation in normal operation, and the test dac's own
* Diode-connected devices are left out, since they cannot leave saturation.
set nmos = ( xbias.xn2 xsq.xmia xsq.xmib xsq.xmra xsq.xmrb xint.xmfn xint.xfold.xmsi xint.xfold.xmsr xint.xmbn xint.xmgt xcmfb.xmq xcmfb.xmt xcmfb.xma xcmfb.xmb xbuf.xsink xbuf.xmirrorp xbuf.xdrivep xbuf.xmirrorn xbuf.xdriven )
set pmos = ( xbias.xp2 xbias.xp4 xbias.xp8 xint.xfold.xmfi xint.xfold.xmfr xint.xfold.xmpi xint.xfold.xmpr xint.xfold.xmci xint.xfold.xmcr xint.xmbr xint.xmsp xcmfb.xmqs xbuf.xtailp xbuf.xinpp xbuf.xinnp xbuf.xsourcep xbuf.xtailn xbuf.xinpn xbuf.xinnn xbuf.xsourcen )
set dac_nmos = ( xdac.xotasrc xdac.xotaref xdac.xotaset xdac.xpull0 xdac.xpull1 xdac.xpull2 xdac.xpull3 xdac.xpull4 xdac.xpull5 xdac.xservotail xdac.xservoinc xdac.xservoinm xdac.xservoampn xdac.xtrimtail xdac.xtrimon xdac.xtrimoff )
set dac_pmos = ( xdac.xref xdac.xotamiro xdac.xpush0 xdac.xpush1_1 xdac.xpush2_1 xdac.xpush3_1 xdac.xpush4_1 xdac.xpush5_1 xdac.xpullcopy xdac.xlawcopy xdac.xservomiro xdac.xservorefp xdac.xservoampp xdac.xtrimcopy )
set nsuffix = .nsg13_lv_nmos
set psuffix = .nsg13_lv_pmos
set vds = [vds]
set vdss = [vdss]
set ids = [ids]
set mv = _mv
set ua = _ua
set na = _na

* vectors die with their plot, so state that outlives an analysis is kept in variables

* gate drive per volt of source level at 2 GHz, rfmode=1
* no separate op here, the ac run solves its own
ac lin 1 2g 2g
let k = mag(v(xdut.ga) - v(xdut.gb))
let k_rfin = k/mag(v(rfin))
echo "k = $&k"
echo "k_rfin = $&k_rfin"
set gain = "$&k"

* dc from here on, the nqs card stalls the test-mode op at ss_cold
alterparam rfm=0

foreach level 200 316
  let target = $gain*$level*1e-3
  set target = "$&target"
  set code_used = -1
  set idrive_used = 0

  alterparam unode=$target
  alterparam idrive=0
  alterparam test_on=1
  alterparam code=63
  reset
  op
  let reach = v(xdut.ga) - v(xdut.gb)
  if reach ge $target
    * secant on the code, the step shrinks towards full scale
    let code_next = floor(63*$target/reach + 0.5)
    set code_now = "$&code_next"
    set code_run = -1
    set done = 0
    foreach pass 1 2 3 4
      if $done eq 0
        alterparam code=$code_now
        reset
        op
        set code_run = $code_now
        let vd_run = v(xdut.ga) - v(xdut.gb)
        let code_next = $code_now + floor(($target - vd_run)/(vd_run/$code_now) + 0.5)
        if code_next gt 63
          let code_next = 63
        end
        if code_next lt 1
          let code_next = 1
        end
        if code_next eq $code_now
          set done = 1
        end
        set code_now = "$&code_next"
      end
    end
    if $code_run ne $code_now
      alterparam code=$code_now
      reset
      op
    end
    set code_used = $code_now
  else
    * bench current into GA and out of GB, scaled on the measured drive
    alterparam test_on=0
    alterparam code=0
    let idrive_next = $target/6e3
    set idrive_now = "$&idrive_next"
    foreach pass 1 2 3
      alterparam idrive=$idrive_now
      reset
      op
      set idrive_used = $idrive_now
      let vd_run = v(xdut.ga) - v(xdut.gb)
      let idrive_next = $idrive_now*$target/vd_run
      set idrive_now = "$&idrive_next"
    end
  end

  * level reached and loop state
  let vd = v(xdut.ga) - v(xdut.gb)
  let vout = v(outp) - v(outn)
  let reached = vd/$gain
  if vout lt 0.5*vd
    echo "error: level $level mV peak is off the positive branch, vout $&vout V for vd $&vd V"
    set ok = 0
  end
  if abs(reached/($level*1e-3) - 1) gt 0.05
    echo "error: level $level mV peak reached only $&reached V peak"
    set ok = 0
  end
  let reached_mv = floor(reached*1e4 + 0.5)/10
  let vd_mv = floor(vd*1e4 + 0.5)/10
  let vout_mv = floor(vout*1e4 + 0.5)/10
  let idrive_ua = floor($idrive_used*1e8 + 0.5)/100
  let idd_ua = floor(-i(vdd)*1e7 + 0.5)/10
  echo
  echo "level $level mV peak"
  echo "level$level$mv = $&reached_mv"
  echo "vd$level$mv = $&vd_mv"
  echo "vout$level$mv = $&vout_mv"
  echo "code$level = $code_used"
  echo "idrive$level$ua = $&idrive_ua"
  echo "idd$level$ua = $&idd_ua"
  foreach node outp outn xdut.vmid xdut.vcmref xdut.ga xdut.gb xdut.intp xdut.intn xdut.foldi xdut.foldr xdut.vgp xdut.xint.vbcp xdut.vbn xdut.vbp
    let node_mv = floor(v($node)*1e4 + 0.5)/10
    echo "node $node $&node_mv mV"
  end

  * sign check, psp reports a pmos in its own polarity
  let vsd = v(vdd) - v(xdut.foldi)
  let vsd_psp = @n.xdut.xint.xfold.xmpi$psuffix$vds
  if abs(vsd - vsd_psp) gt 1e-4
    echo "error: pmos vds from psp $&vsd_psp V against $&vsd V from the nodes"
    set ok = 0
  end

  * branch currents and margins
  let margin_min = 10
  set margin_device = none
  foreach device $nmos
    let current_ua = floor(@n.xdut.$device$nsuffix$ids*1e7 + 0.5)/10
    let vds_mv = floor(@n.xdut.$device$nsuffix$vds*1e4 + 0.5)/10
    let vdss_mv = floor(@n.xdut.$device$nsuffix$vdss*1e4 + 0.5)/10
    let margin = @n.xdut.$device$nsuffix$vds - @n.xdut.$device$nsuffix$vdss
    let margin_mv = floor(margin*1e4 + 0.5)/10
    echo "device $device nmos $&current_ua uA vds $&vds_mv mV vdsat $&vdss_mv mV margin $&margin_mv mV"
    if margin lt margin_min
      let margin_min = margin
      set margin_device = $device
    end
  end
  foreach device $pmos
    let current_ua = floor(@n.xdut.$device$psuffix$ids*1e7 + 0.5)/10
    let vds_mv = floor(@n.xdut.$device$psuffix$vds*1e4 + 0.5)/10
    let vdss_mv = floor(@n.xdut.$device$psuffix$vdss*1e4 + 0.5)/10
    let margin = @n.xdut.$device$psuffix$vds - @n.xdut.$device$psuffix$vdss
    let margin_mv = floor(margin*1e4 + 0.5)/10
    echo "device $device pmos $&current_ua uA vds $&vds_mv mV vdsat $&vdss_mv mV margin $&margin_mv mV"
    if margin lt margin_min
      let margin_min = margin
      set margin_device = $device
    end
  end
  let margin_min_mv = floor(margin_min*1e4 + 0.5)/10
  echo "margin$level$mv = $&margin_min_mv"
  echo "smallest margin at level $level mV peak: $margin_device"
  if $level eq 200
    set min_margin_mv = "$&margin_min_mv"
    set min_margin_device = $margin_device
  end

  if $code_used ge 0
    let dac_min = 10
    set dac_device = none
    foreach device $dac_nmos
      let current_ua = floor(@n.xdut.$device$nsuffix$ids*1e7 + 0.5)/10
      let vds_mv = floor(@n.xdut.$device$nsuffix$vds*1e4 + 0.5)/10
      let vdss_mv = floor(@n.xdut.$device$nsuffix$vdss*1e4 + 0.5)/10
      let margin = @n.xdut.$device$nsuffix$vds - @n.xdut.$device$nsuffix$vdss
      let margin_mv = floor(margin*1e4 + 0.5)/10
      echo "device $device nmos $&current_ua uA vds $&vds_mv mV vdsat $&vdss_mv mV margin $&margin_mv mV test mode"
      if margin lt dac_min
        let dac_min = margin
        set dac_device = $device
      end
    end
    foreach device $dac_pmos
      let current_ua = floor(@n.xdut.$device$psuffix$ids*1e7 + 0.5)/10
      let vds_mv = floor(@n.xdut.$device$psuffix$vds*1e4 + 0.5)/10
      let vdss_mv = floor(@n.xdut.$device$psuffix$vdss*1e4 + 0.5)/10
      let margin = @n.xdut.$device$psuffix$vds - @n.xdut.$device$psuffix$vdss
      let margin_mv = floor(margin*1e4 + 0.5)/10
      echo "device $device pmos $&current_ua uA vds $&vds_mv mV vdsat $&vdss_mv mV margin $&margin_mv mV test mode"
      if margin lt dac_min
        let dac_min = margin
        set dac_device = $device
      end
    end
    let dac_min_mv = floor(dac_min*1e4 + 0.5)/10
    echo "dac_margin$level$mv = $&dac_min_mv"
    echo "smallest test dac margin at level $level mV peak: $dac_device"

    * supply current of the same drive with test mode off
    alterparam test_on=0
    alterparam code=0
    let idrive_next = $target/6e3
    set idrive_now = "$&idrive_next"
    foreach pass 1 2 3
      alterparam idrive=$idrive_now
      reset
      op
      let vd_run = v(xdut.ga) - v(xdut.gb)
      let idrive_next = $idrive_now*$target/vd_run
      set idrive_now = "$&idrive_next"
    end
  end
  let idd_ua = floor(-i(vdd)*1e7 + 0.5)/10
  echo "idd_normal$level$ua = $&idd_ua"

  * sign guard, off on the positive branch
  let guard_na = abs(@n.xdut.xint.xmgs$psuffix$ids)*1e9
  echo "guard_leak$level$na = $&guard_na"
end

* figure
echo
if $ok eq 1
  echo "min_margin_mv = $min_margin_mv"
  echo "smallest margin at 200 mV peak: $min_margin_device"
else
  echo "error: min_margin_mv not printed, a level failed its checks"
end
.endc

.end
