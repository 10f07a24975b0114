almos_testdac: step, monotonicity, gate common mode, leakage and supply current

.param tstart=40u tcode=20u
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* supplies, the dut on its own source
vdut vdd_dut 0 {vdd}
vfix vdd_fix 0 {vdd}

* bias block stand-in
ibn vdd_fix vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=5u l=2u
ibp vbp 0 10u
xbp vbp vbp vdd_fix vdd_fix sg13_lv_pmos w=10u l=2u

* gate network as in the input block, ammeters in series with GA and GB
vmga ga_dut ga 0
vmgb gb_dut gb 0
xrga ga vmid 0 rppd w=1u l=3.8u
xrgb gb vmid 0 rppd w=1u l=3.8u
voutp outp 0 0.55
voutn outn 0 0.35
rmidp outp vmid 10k
rmidn outn vmid 10k

* test mode from 20 us to half way through code 63
* The code counts up from tstart, one code per tcode, so code n holds from
* tstart + n*tcode to tstart + (n+1)*tcode.
vtest test 0 pulse(0 {vdd} 20u 100p 100p {tstart+63.5*tcode-20u} 10)
vcode0 code0 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p {1*tcode-100p} {2*tcode})
vcode1 code1 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p {2*tcode-100p} {4*tcode})
vcode2 code2 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p {4*tcode-100p} {8*tcode})
vcode3 code3 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p {8*tcode-100p} {16*tcode})
vcode4 code4 0 pulse(0 {vdd} {tstart+16*tcode} 100p 100p {16*tcode-100p} {32*tcode})
vcode5 code5 0 pulse(0 {vdd} {tstart+32*tcode} 100p 100p {32*tcode-100p} {64*tcode})

xdut vdd_dut 0 test code0 code1 code2 code3 code4 code5 ga_dut gb_dut vmid vbn vbp almos_testdac

.control
set num_threads=1
save v(ga) v(gb) v(vmid) i(vmga) i(vmgb) i(vdut)
tran 10n 1319u 0 500n

let tstart = 40u
let tcode = 20u
let gate = v(ga) - v(gb)
let cmerr = (v(ga) + v(gb))/2 - v(vmid)
let idd = -i(vdut)

* gate difference at the end of every code
let gd = vector(64)
let n = 0
while n < 64
  let tm = tstart + (n + 1)*tcode - 100n
  if n = 63
    let tm = tstart + 63.5*tcode - 100n
  end
  meas tran gdnow find gate at=$&tm
  let gd[n] = gdnow
  unlet gdnow
  let n = n + 1
end

let step = gd[1] - gd[0]
let n = 1
while n < 63
  let d = gd[n + 1] - gd[n]
  if d < step
    let step = d
  end
  let n = n + 1
end

meas tran cm5 avg cmerr from=157u to=159.9u
meas tran cm50 avg cmerr from=1057u to=1059.9u
meas tran ia_start avg i(vmga) from=10u to=19.9u
meas tran ib_start avg i(vmgb) from=10u to=19.9u
meas tran ia_end avg i(vmga) from=1314u to=1319u
meas tran ib_end avg i(vmgb) from=1314u to=1319u
meas tran idd_start avg idd from=10u to=19.9u
meas tran idd_end avg idd from=1314u to=1319u
meas tran idd63 avg idd from=1300u to=1309.9u
meas tran idd0 avg idd from=70u to=79.9u

let lsb_mv = (gd[63] - gd[0])/63*1e3
let gate0_mv = gd[0]*1e3
let gate5_mv = gd[5]*1e3
let gate50_mv = gd[50]*1e3
let gate63_mv = gd[63]*1e3
let min_step_mv = step*1e3
let cm_err5_uv = cm5*1e6
let cm_err50_uv = cm50*1e6
* larger of two values as (a + b + |a - b|)/2
let leak_start = (abs(ia_start) + abs(ib_start) + abs(abs(ia_start) - abs(ib_start)))/2
let leak_end = (abs(ia_end) + abs(ib_end) + abs(abs(ia_end) - abs(ib_end)))/2
let leak_na = (leak_start + leak_end + abs(leak_start - leak_end))/2*1e9
let idd_off_ua = (idd_start + idd_end + abs(idd_start - idd_end))/2*1e6
let idd_on_ua = (idd0 + idd63 + abs(idd0 - idd63))/2*1e6
print lsb_mv gate0_mv gate5_mv gate50_mv gate63_mv min_step_mv
print cm_err5_uv cm_err50_uv leak_na idd_off_ua idd_on_ua
.endc

.end
