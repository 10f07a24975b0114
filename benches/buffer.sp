almos_buffer loop gain, bandwidth, supply current, step and headroom

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* bias fixture
ibn vdd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=5u l=2u
ibp vbp 0 10u
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u l=2u

* integrator output
vinp inp 0 dc 0.30 ac 0 pulse(0.25 0.35 50n 1n 1n 100n 400n)

xdut vddbuf 0 inp inn fb out vbn vbp almos_buffer

* loop break at the divider tap
vbreak inn fb dc 0 ac 1
ibreak 0 fb dc 0 ac 0

* next stage as in the macro: pins, wires, reference squarer, midpoint divider
cpinp out 0 2p
cpinn outn 0 2p
cwirep out 0 40f
cwiren outn 0 40f
xsquarer foldi fold 0 0 out outn 0 almos_squarers rfmode=1
vfoldi foldi 0 {0.7*vdd}
vfold fold 0 {0.7*vdd}
xinput rfin ga gb vmid out outn 0 almos_input
vrf source 0 0
rsource source rfin 50
cwirega ga 0 20f
cwiregb gb 0 20f
cwiremid vmid 0 20f

* the other follower holds the far end of the divider
vinn intn 0 0.27
xother vdd 0 intn fbn fbn outn vbn vbp almos_buffer

.control
set num_threads=1

op
let idd_ua = -i(vbuffer)*1e6
let offset_mv = (v(out) - 1.5*v(inp))*1e3
print idd_ua offset_mv

* voltage then current injection
ac dec 50 10 10g
let va = v(fb)
let ia = -i(vbreak)
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 50 10 10g
let tloop = -1 + 1/(1 + ac1.va + v(fb)*ac1.ia + i(vbreak)*ac1.va)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
let dc_gain_db = db(tloop[0])
print dc_gain_db
meas ac ugf when tmag=1
meas ac phase_at_ugf find tph at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz pm_deg

* closed loop from inp
alter @ibreak[acmag] = 0
alter @vinp[acmag] = 1
ac dec 50 10 10g
let gain = db(v(out)/v(inp))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
meas ac f3db when gain=gain_dc-3
let bw_mhz = f3db/1e6
let peaking_db = gain_max - gain_dc
print bw_mhz peaking_db

* 100 mV input steps up and down
tran 0.1n 300n
let band = 1.5e-3
meas tran high find v(out) at=149n
meas tran low find v(out) at=299n
let errup = abs(v(out) - high)
let errdown = abs(v(out) - low)
meas tran tup when errup=band cross=last from=50n to=149n
meas tran tdown when errdown=band cross=last from=151n to=299n
let rise_ns = (tup - 50n)*1e9
let fall_ns = (tdown - 151n)*1e9
print rise_ns fall_ns

* saturation margin over the input range
save @n.xdut.xtail.nsg13_lv_pmos[vds] @n.xdut.xtail.nsg13_lv_pmos[vdss]
save @n.xdut.xinp.nsg13_lv_pmos[vds] @n.xdut.xinp.nsg13_lv_pmos[vdss]
save @n.xdut.xinn.nsg13_lv_pmos[vds] @n.xdut.xinn.nsg13_lv_pmos[vdss]
save @n.xdut.xmirror.nsg13_lv_nmos[vds] @n.xdut.xmirror.nsg13_lv_nmos[vdss]
save @n.xdut.xdrive.nsg13_lv_nmos[vds] @n.xdut.xdrive.nsg13_lv_nmos[vdss]
save @n.xdut.xsource.nsg13_lv_pmos[vds] @n.xdut.xsource.nsg13_lv_pmos[vdss]
dc vinp 0.2 0.45 0.01
let mtail = vecmin(abs(@n.xdut.xtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtail.nsg13_lv_pmos[vdss]))
let minp = vecmin(abs(@n.xdut.xinp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinp.nsg13_lv_pmos[vdss]))
let minn = vecmin(abs(@n.xdut.xinn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinn.nsg13_lv_pmos[vdss]))
let mmirror = vecmin(abs(@n.xdut.xmirror.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmirror.nsg13_lv_nmos[vdss]))
let mdrive = vecmin(abs(@n.xdut.xdrive.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdrive.nsg13_lv_nmos[vdss]))
let msource = vecmin(abs(@n.xdut.xsource.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource.nsg13_lv_pmos[vdss]))
print mtail minp minn mmirror mdrive msource
.endc
.end
