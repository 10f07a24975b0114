almos_fold: current balance of the fold devices at their operating point

* diff_ua is the difference between the two sides of the cell, each side's
* net current being what it delivers into its fold node and its integrator
* node together, with all four nodes held near their operating point at
* 200 mV peak. The squarers would have to take up that difference, so its
* spread under mismatch is the cell's share of the offset in u squared.

* The bench's own devices carry no mismatch (mm_ok=0), so that the spread is
* the cell's alone. The degeneration resistors belong to the integrator.

vdd vdd 0 {vdd}

* fixed source gate, 1:24 to each fixed source
ifix vgf 0 11u
xmfd vgf vgf vdd vdd sg13_lv_pmos w=10u l=2u mm_ok=0

* steered source gate, an eighth of the steered pair
istr vgp 0 10u
xmpd vgp vgp vdd vdd sg13_lv_pmos w=5u l=1u mm_ok=0

* cascode bias replica, as in the integrator
xrft vdd srep 0 rppd w=0.5u l=37u mm_ok=0
xrfb srep 0 0 rppd w=0.5u l=95u mm_ok=0
xmbr vbcp vbcp srep vdd sg13_lv_pmos w=2.5u l=0.5u mm_ok=0
icas vbcp 0 2.5u

* sink replica, half of one sink
isnk vdd vbs 10u
xmsd vbs vbs ssd 0 sg13_lv_nmos w=80u l=4u ng=8 mm_ok=0
xrsd ssd 0 0 rppd w=1u l=19.2u mm_ok=0

* sink degeneration, 2.5 kohm each
xrsi ssi 0 0 rppd w=1u l=9.6u mm_ok=0
xrsr ssr 0 0 rppd w=1u l=9.6u mm_ok=0

* fold and integrator nodes held
vfi foldi 0 {0.69*vdd}
vfr foldr 0 {0.69*vdd}
vin intn 0 0.33
vip intp 0 0.33

xfold vdd 0 foldi foldr intp intn vgf vgp vbcp vbs ssi ssr almos_fold

.control
set num_threads=1
op
let side_i = i(vfi) + i(vin)
let side_r = i(vfr) + i(vip)
let fold_i_ua = i(vfi)*1e6
let fold_r_ua = i(vfr)*1e6
let int_n_ua = i(vin)*1e6
let int_p_ua = i(vip)*1e6
let diff_ua = (side_i - side_r)*1e6
print fold_i_ua fold_r_ua int_n_ua int_p_ua
print diff_ua
.endc

.end
