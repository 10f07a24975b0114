almos_buffer loop gains, bandwidth, supply current, step and headroom

* The configuration's 1 Tohm shunt also lands on the reference squarers'
* non-quasi-static internal nodes, where it gave a false resonance near 13 Hz
* at tt that crossed the loop gain's unity line. The bench has no test DAC,
* so a thousand times more is enough.
.options method=gear reltol=1e-4 rshunt=1e15
.param vin_cm=0.36 vin_dm=0.03

vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* bias as in the macro
* The buffer takes VBN and VBP from the bias block itself, because its
* reference follows the corner and ideal sources hid the fast corner's
* higher tail current.
xbias vdd 0 vbn vbp vbq vcmref pg almos_bias
.nodeset v(vbn)=0.36 v(vbp)={vdd-0.56} v(vbq)=0.27 v(vcmref)=0.40
.nodeset v(xbias.timer)={vdd} v(xbias.timer_n)=0 v(xbias.kick)=0 v(pg)={vdd}

* integrator outputs, a 20 mV differential step at 50 ns
vcm cm 0 dc {vin_cm}
vinp inp cm dc {vin_dm/2} ac 0 pulse({vin_dm/2} {vin_dm/2 + 0.01} 50n 1n 1n 100n 400n)
vinn cm inn dc {vin_dm/2} ac 0 pulse({vin_dm/2} {vin_dm/2 + 0.01} 50n 1n 1n 100n 400n)

xdut vddbuf 0 inp inn innp innn fbp fbn out outn vbn vbp almos_buffer

* loop breaks at both feedback taps
vbreakp innp fbp dc 0 ac 0
vbreakn innn fbn dc 0 ac 0
ibreakp 0 fbp dc 0 ac 0
ibreakn 0 fbn dc 0 ac 0

* next stage as in the macro: pins, wires, reference squarers, midpoint divider
cpinp out 0 2p
cpinn outn 0 2p
cwirep out 0 40f
cwiren outn 0 40f
xsquarers foldi foldr 0 0 out outn 0 almos_squarers rfmode=1
vfoldi foldi 0 {0.7*vdd}
vfoldr foldr 0 {0.7*vdd}
xinput rfin ga gb vmid out outn 0 almos_input
vrf source 0 0
rsource source rfin 50
cwirega ga 0 20f
cwiregb gb 0 20f
cwiremid vmid 0 20f

.control
set num_threads=1

op
let idd_ua = -i(vbuffer)*1e6
let gain_dm = (v(out) - v(outn))/(v(inp) - v(inn))
let gain_cm = (v(out) + v(outn))/(v(inp) + v(inn))
print idd_ua gain_dm gain_cm

* loop gain of each mode, voltage then current injection
* The loop is broken at both taps, with the injections in antiphase for the
* difference and in phase for the common mode. Each mode is a symmetric half
* circuit, so the one-port formula holds for half the sums.
foreach sign -1 1
  set mode = cm
  if $sign < 0
    set mode = dm
  end
  alter vbreakp acmag = 1
  alter vbreakn acmag = $sign
  ac dec 50 10 10g
  let va = (v(fbp) + $sign*v(fbn))/2
  let ia = -(i(vbreakp) + $sign*i(vbreakn))/2
  set voltage_plot = $curplot
  alter vbreakp acmag = 0
  alter vbreakn acmag = 0
  alter ibreakp acmag = 1
  alter ibreakn acmag = $sign
  ac dec 50 10 10g
  alter ibreakp acmag = 0
  alter ibreakn acmag = 0
  let vb = (v(fbp) + $sign*v(fbn))/2
  let ib = (i(vbreakp) + $sign*i(vbreakn))/2
  let va = {$voltage_plot}.va
  let ia = {$voltage_plot}.ia
  let tloop = -1 + 1/(1 + va + vb*ia + ib*va)
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  let dc_gain_db = db(tloop[0])
  meas ac ugf when tmag=1
  meas ac phase_at_ugf find tph at=ugf
  let ugf_mhz = ugf/1e6
  let pm = 180 + phase_at_ugf
  echo "dc_gain_db_$mode = $&dc_gain_db"
  echo "ugf_mhz_$mode = $&ugf_mhz"
  echo "pm_deg_$mode = $&pm"
  echo "pm_deg = $&pm"
end

* closed loop from the inputs, difference
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 50 10 10g
let gain = db(v(out) - v(outn))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
meas ac f3db when gain=gain_dc-3
let bw_mhz = f3db/1e6
let peaking_db = gain_max - gain_dc
print bw_mhz peaking_db

* 20 mV differential steps up and down, settled to 1 % of the 60 mV output step
tran 0.1n 300n
let vo = v(out) - v(outn)
let band = 0.6e-3
meas tran high find vo at=149n
meas tran low find vo at=299n
let errup = abs(vo - high)
let errdown = abs(vo - low)
meas tran tup when errup=band cross=last from=50n to=149n
meas tran tdown when errdown=band cross=last from=151n to=299n
let rise_ns = (tup - 50n)*1e9
let fall_ns = (tdown - 151n)*1e9
print rise_ns fall_ns

* saturation margin over the integrator's common-mode range
save @n.xdut.xtailp.nsg13_lv_pmos[vds] @n.xdut.xtailp.nsg13_lv_pmos[vdss]
save @n.xdut.xinpp.nsg13_lv_pmos[vds] @n.xdut.xinpp.nsg13_lv_pmos[vdss]
save @n.xdut.xinnp.nsg13_lv_pmos[vds] @n.xdut.xinnp.nsg13_lv_pmos[vdss]
save @n.xdut.xmirrorp.nsg13_lv_nmos[vds] @n.xdut.xmirrorp.nsg13_lv_nmos[vdss]
save @n.xdut.xdrivep.nsg13_lv_nmos[vds] @n.xdut.xdrivep.nsg13_lv_nmos[vdss]
save @n.xdut.xsourcep.nsg13_lv_pmos[vds] @n.xdut.xsourcep.nsg13_lv_pmos[vdss]
save @n.xdut.xdriven.nsg13_lv_nmos[vds] @n.xdut.xdriven.nsg13_lv_nmos[vdss]
save @n.xdut.xsourcen.nsg13_lv_pmos[vds] @n.xdut.xsourcen.nsg13_lv_pmos[vdss]
dc vcm 0.28 0.44 0.01
let mtail = vecmin(abs(@n.xdut.xtailp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtailp.nsg13_lv_pmos[vdss]))
let minp = vecmin(abs(@n.xdut.xinpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinpp.nsg13_lv_pmos[vdss]))
let minn = vecmin(abs(@n.xdut.xinnp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinnp.nsg13_lv_pmos[vdss]))
let mmirror = vecmin(abs(@n.xdut.xmirrorp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmirrorp.nsg13_lv_nmos[vdss]))
let mdrive = vecmin(abs(@n.xdut.xdrivep.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdrivep.nsg13_lv_nmos[vdss]))
let msource = vecmin(abs(@n.xdut.xsourcep.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsourcep.nsg13_lv_pmos[vdss]))
let mdriven = vecmin(abs(@n.xdut.xdriven.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdriven.nsg13_lv_nmos[vdss]))
let msourcen = vecmin(abs(@n.xdut.xsourcen.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsourcen.nsg13_lv_pmos[vdss]))
print mtail minp minn mmirror mdrive msource mdriven msourcen
.endc

.end
