almos_squarers: 2 GHz square law of the input pair against a dc drive of the reference pair

* error_db is the difference of the two pairs' mean drain currents, the input
* pair at 100 mV peak and 2 GHz on GA and the reference pair at a dc drive of
* the same mean square, as an error of the squared level. It is the error that
* the loop would read, and any unequal finger or wiring of the pairs moves it.

* source level, V peak into a matched load
.param level=0.1

* replica bias, a quarter of one squarer device
ibias vdd vb 25u
xmb vb vb 0 0 sg13_lv_nmos w=5u l=0.9u
* keeps the rf that comes through rba off gb and the reference gates
cvb vb 0 10p
vdd vdd 0 {vdd}

* source and the macro's input network
vrf src 0 dc 0 sin(0 {2*level} 2g)
rsrc src rfin 50
rterm rfin 0 50
cca rfin ga 1p
rba vb ga 3k
ccb 0 gb 1p
rbb vb gb 3k

* reference drive, set after the rf run
vup outp vb dc 0
vun vb outn dc 0

* drains held near the fold nodes' level
vfi foldi 0 0.7
vfr foldr 0 0.7

xsq foldi foldr ga gb outp outn 0 almos_squarers rfmode=1

* gate drives squared
bsqa sqa 0 v=(v(ga)-v(vb))*(v(ga)-v(vb))
bsqb sqb 0 v=(v(gb)-v(vb))*(v(gb)-v(vb))

.control
set num_threads=1
save v(sqa) v(sqb) i(vfi) i(vfr)
tran 25p 70n 0 25p

* window of 100 whole cycles after the coupling network has settled
meas tran msa avg v(sqa) from=20n to=70n
meas tran msb avg v(sqb) from=20n to=70n
meas tran ifi avg i(vfi) from=20n to=70n
let u = sqrt((msa + msb)/2)
let iin = -ifi

* each op opens a plot of its own
op
let iref0 = -i(vfr)
let u = tran1.u
alter vup dc = $&u
alter vun dc = $&u
op
let iref = -i(vfr)
let iref0 = op1.iref0
let iin = tran1.iin
let u = tran1.u

let signal = iref - iref0
let ratio = 1 + (iin - iref)/signal
let u_mv = u*1e3
let iin_ua = iin*1e6
let iref_ua = iref*1e6
let signal_ua = signal*1e6
print u_mv iin_ua iref_ua signal_ua ratio
if ratio > 0
  let error_db = 10*log10(ratio)
  print error_db
else
  echo "error: the input pair's mean current is below the reference pair's at no drive"
end
.endc

.end
