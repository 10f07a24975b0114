almos test mode: the sequencer steps the test DAC through its codes and the law check, no rf

.include cells/almos.spice
.options method=gear reltol=1e-4

* supply and terminated input
vsupply vdd 0 {vdd}
rsource rfin 0 50

* tester inputs, 2 ns edges
* RST_N rises at 0.5 us and TEST_EN at 1 us. Strobe k rises at S_k = 4, 14,
* 21, 26, 34, 42 and 50 us, so codes 5 and 9 get 10 and 7 us for the servo
* and the loop to settle. LAW_EN is high for the second half of codes 28, 50
* and 63 (30 to 34, 38 to 42 and 46 to 50 us).
vrst rst_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtesten test_en 0 pwl(0 0 1u 0 1.002u {vdd})
vlawen law_en 0 pwl(0 0 30u 0 30.002u {vdd} 34u {vdd} 34.002u 0 38u 0 38.002u {vdd} 42u {vdd} 42.002u 0
+ 46u 0 46.002u {vdd} 50u {vdd} 50.002u 0)
vstrobe strobe 0 pwl(0 0 4u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0 14u 0 14.002u {vdd} 14.5u {vdd} 14.502u 0
+ 21u 0 21.002u {vdd} 21.5u {vdd} 21.502u 0 26u 0 26.002u {vdd} 26.5u {vdd} 26.502u 0
+ 34u 0 34.002u {vdd} 34.5u {vdd} 34.502u 0 42u 0 42.002u {vdd} 42.5u {vdd} 42.502u 0
+ 50u 0 50.002u {vdd} 50.5u {vdd} 50.502u 0)

* sequencer in Icarus, compiled by the control section into the run folder
* The input bridge has one threshold at VDD/2. With a band between two
* thresholds each edge passes through the unknown state, and the sequencer
* counts 0 to x and x to 1 as two rising edges.
ain [strobe rst_n test_en law_en] [dstrobe drst dtesten dlawen] bridgein
.model bridgein adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
* d_cosim maps the ports in the module's order, CODE most significant bit first
aseq [dstrobe drst dtesten dlawen] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtest dlaw ddone] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["almos_sequencer.vvp"]
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtest dlaw ddone] [code5 code4 code3 code2 code1 code0 test law done] bridgeout
.model bridgeout dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
cdone done 0 10f

xdut rfin outp outn test law code0 code1 code2 code3 code4 code5 vdd 0 almos rfmode=0
cloadp outp 0 2p
cloadn outn 0 2p

* no input, positive branch
.nodeset v(outp)=0.42 v(outn)=0.40 v(xdut.intp)=0.345 v(xdut.intn)=0.335
.nodeset v(xdut.vbn)=0.36 v(xdut.vbp)={vdd-0.56} v(xdut.vbq)=0.27 v(xdut.vcmref)=0.42 v(xdut.vgp)={vdd-0.6}
.nodeset v(xdut.foldi)={0.69*vdd} v(xdut.foldr)={0.69*vdd} v(xdut.vmid)=0.41 v(xdut.ga)=0.41 v(xdut.gb)=0.41
.nodeset v(xdut.pg)={vdd} v(xdut.xint.pgb)=0 v(xdut.xint.gx)={vdd} v(xdut.xint.gy)=0 v(xdut.xint.gz)={vdd}
.nodeset v(xdut.xbias.timer)={vdd} v(xdut.xbias.timer_n)=0 v(xdut.xbias.kick)=0

.control
set num_threads=1
shell iverilog -g2012 -o almos_sequencer.vvp $ROOT/rtl/almos_sequencer.sv

save vdd outp outn xdut.ga xdut.gb xdut.vmid code0 code1 code2 code3 code4 code5 test law done
tran 5n 51u 0 20n

let supply = mean(v(vdd))
let vout = (v(outp) - v(outn))*1e3
let vd = (v(xdut.ga) - v(xdut.gb))*1e3
let cm = ((v(xdut.ga) + v(xdut.gb))/2 - v(xdut.vmid))*1e6
let cmout = ((v(xdut.ga) + v(xdut.gb))/2 - (v(outp) + v(outn))/2)*1e6
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/supply
let lawpin = v(law)/supply
let testpin = v(test)/supply

* each reading is the mean of its interval's last microsecond, with the change
* between the halves of that microsecond as its drift
* readings: code 0, 5, 9, 16, 28, 28 with law, 50, 50 with law, 63, 63 with law
let codes = vector(10)
let laws = vector(10)*0
let ends = vector(10)
let codes[0] = 0
let codes[1] = 5
let codes[2] = 9
let codes[3] = 16
let codes[4] = 28
let codes[5] = 28
let codes[6] = 50
let codes[7] = 50
let codes[8] = 63
let codes[9] = 63
let laws[5] = 1
let laws[7] = 1
let laws[9] = 1
let ends[0] = 4e-6
let ends[1] = 14e-6
let ends[2] = 21e-6
let ends[3] = 26e-6
let ends[4] = 30e-6
let ends[5] = 34e-6
let ends[6] = 38e-6
let ends[7] = 42e-6
let ends[8] = 46e-6
let ends[9] = 50e-6
let readings = vector(10)
let levels = vector(10)
let commons = vector(10)
let commons_out = vector(10)
let drifts = vector(10)
let code_errors = 0
let index = 0
while index lt 10
  let stop = ends[index]
  let start = stop - 1e-6
  let middle = stop - 0.5e-6
  meas tran first avg vout from=$&start to=$&middle
  meas tran second avg vout from=$&middle to=$&stop
  meas tran level avg vd from=$&start to=$&stop
  meas tran common avg cm from=$&start to=$&stop
  meas tran common_out avg cmout from=$&start to=$&stop
  meas tran code_now find code at=$&middle
  meas tran law_now find lawpin at=$&middle
  meas tran test_now find testpin at=$&middle
  let readings[index] = (first + second)/2
  let levels[index] = level
  let commons[index] = common
  let commons_out[index] = common_out
  let drifts[index] = abs(20*log10(abs(second/first)))
  let pins_wrong = (abs(code_now - codes[index]) gt 0.5) | (abs(law_now - laws[index]) gt 0.5) | (test_now lt 0.5)
  if pins_wrong
    echo "pins at reading $&index read code $&code_now, law $&law_now, test $&test_now"
    let code_errors = code_errors + 1
  end
  let index = index + 1
end

* DONE low at code 63 and high after the seventh strobe
meas tran done_before find v(done) at=49.5e-6
meas tran done_after find v(done) at=51e-6
let done = (done_before lt 0.5*supply) & (done_after gt 0.5*supply)

* readings, ratios to code 50 and levels reached
let vout0_mv = readings[0]
let vd5_mv = levels[1]
let vd9_mv = levels[2]
let vd16_mv = levels[3]
let vd28_mv = levels[4]
let vd50_mv = levels[6]
let vd63_mv = levels[8]
let u5_mv = readings[1]/2
let u9_mv = readings[2]/2
let u16_mv = readings[3]/2
let u28_mv = readings[4]/2
let u50_mv = readings[6]/2
let u63_mv = readings[8]/2
print vout0_mv
print vd5_mv vd9_mv vd16_mv vd28_mv vd50_mv vd63_mv
print u5_mv u9_mv u16_mv u28_mv u50_mv u63_mv

* A reading at or below zero is off the positive branch. It is floored at
* 1 nV so that its ratio prints as a failing figure instead of stopping the run.
let positive = readings gt 0
let branch_errors = floor(9 - 9*mean(positive[1,9]) + 0.5)
if branch_errors gt 0
  echo "$&branch_errors readings are off the positive branch"
end
let floored = positive*readings + (1 - positive)*1e-6
let err5_db = 20*log10(floored[1]/floored[6]*50/5)
let err9_db = 20*log10(floored[2]/floored[6]*50/9)
let err16_db = 20*log10(floored[3]/floored[6]*50/16)
let err28_db = 20*log10(floored[4]/floored[6]*50/28)
let err63_db = 20*log10(floored[8]/floored[6]*50/63)
let errors = vector(5)
let errors[0] = err5_db
let errors[1] = err9_db
let errors[2] = err16_db
let errors[3] = err28_db
let errors[4] = err63_db
let err_db = vecmax(abs(errors))
print err5_db err9_db err16_db err28_db err63_db err_db

* gate common-mode error, against VMID and against the reference pair's gates
let cm5_uv = commons[1]
let cm50_uv = commons[6]
let cm_out5_uv = commons_out[1]
let cm_out50_uv = commons_out[6]
print cm5_uv cm50_uv cm_out5_uv cm_out50_uv

* square-law check, rise of VOUT squared with the law current at three codes
let rises = vector(3)
let rises[0] = readings[5]^2 - readings[4]^2
let rises[1] = readings[7]^2 - readings[6]^2
let rises[2] = readings[9]^2 - readings[8]^2
let rise28_mv2 = rises[0]
let rise50_mv2 = rises[1]
let rise63_mv2 = rises[2]
let law_spread_pct = (vecmax(rises) - vecmin(rises))/mean(rises)*100
print rise28_mv2 rise50_mv2 rise63_mv2 law_spread_pct
if vecmin(rises) le 0
  echo "the law current did not raise the reading at every code"
end

* settling and the sequencer
let drift_db = vecmax(drifts[1,9])
print drift_db done code_errors branch_errors
.endc

.end
