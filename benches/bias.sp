almos_bias start-up and bias currents

* supplies: main 1 us ramp, fast 10 ns ramp, slow 10 us ramp
vsupply vdd 0 pwl(0 0 1u {vdd})
vsupply_fast vdd_fast 0 pwl(0 0 10n {vdd})
vsupply_slow vdd_slow 0 pwl(0 0 10u {vdd})
vhalf half 0 {vdd/2}
vdrain drain 0 0.6

* block supply currents
vblock vdd vdd_block 0
vblock_fast vdd_fast vdd_block_fast 0
vblock_slow vdd_slow vdd_block_slow 0

xbias vdd_block 0 vbn vbp vbq vcmref pg almos_bias
xbias_fast vdd_block_fast 0 vbn_fast vbp_fast vbq_fast vcmref_fast pg_fast almos_bias
xbias_slow vdd_block_slow 0 vbn_slow vbp_slow vbq_slow vcmref_slow pg_slow almos_bias

* unit mirrors
vn1 drain dn1 0
vn2 drain dn2 0
vn3 drain dn3 0
vn4 drain dn4 0
xmn1 dn1 vbn 0 0 sg13_lv_nmos w=5u l=2u
xmn2 dn2 vbn 0 0 sg13_lv_nmos w=5u l=2u
xmn3 dn3 vbn 0 0 sg13_lv_nmos w=5u l=2u
xmn4 dn4 vbn 0 0 sg13_lv_nmos w=5u l=2u
vp1 dp1 drain 0
vp2 dp2 drain 0
vp3 dp3 drain 0
vp4 dp4 drain 0
xmp1 dp1 vbp vdd vdd sg13_lv_pmos w=10u l=2u
xmp2 dp2 vbp vdd vdd sg13_lv_pmos w=10u l=2u
xmp3 dp3 vbp vdd vdd sg13_lv_pmos w=10u l=2u
xmp4 dp4 vbp vdd vdd sg13_lv_pmos w=10u l=2u
vn_fast drain dn_fast 0
vn_slow drain dn_slow 0
xmn_fast dn_fast vbn_fast 0 0 sg13_lv_nmos w=5u l=2u
xmn_slow dn_slow vbn_slow 0 0 sg13_lv_nmos w=5u l=2u

* gates of the remaining 26 units on each bias line
cgate_n vbn 0 4p
cgate_p vbp vdd 8p
cgate_n_fast vbn_fast 0 4p
cgate_p_fast vbp_fast vdd_fast 8p
cgate_n_slow vbn_slow 0 4p
cgate_p_slow vbp_slow vdd_slow 8p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 14u 0 20n

let last = length(time) - 1
let iref_ua = i(vn1)[last]*1e6
let ipref_ua = i(vp1)[last]*1e6
let vcmref = v(vcmref)[last]
let idd_ua = i(vblock)[last]*1e6
let vbn = v(vbn)[last]
let vbp = v(vbp)[last]
let iref_fast_ua = i(vn_fast)[last]*1e6
let iref_slow_ua = i(vn_slow)[last]*1e6
let idd_fast_ua = i(vblock_fast)[last]*1e6
let idd_slow_ua = i(vblock_slow)[last]*1e6

* start of the reference is taken at 90 % of its final current
let settled = 0.9*i(vn1)[last]
meas tran ref_s when i(vn1)=$&settled rise=1
let settled_fast = 0.9*i(vn_fast)[last]
meas tran ref_fast_s when i(vn_fast)=$&settled_fast rise=1
let settled_slow = 0.9*i(vn_slow)[last]
meas tran ref_slow_s when i(vn_slow)=$&settled_slow rise=1
meas tran pg_s when v(pg)=v(half) rise=1
meas tran pg_fast_s when v(pg_fast)=v(half) rise=1
meas tran pg_slow_s when v(pg_slow)=v(half) rise=1
meas tran pg_early_v max v(pg) from=0 to=$&ref_s
let hold_from = pg_s + 200n
meas tran pg_hold_v min v(pg) from=$&hold_from to=14u
let pg_us = pg_s*1e6
let pg_delay_us = (pg_s - ref_s)*1e6
let pg_fast_us = pg_fast_s*1e6
let pg_delay_fast_us = (pg_fast_s - ref_fast_s)*1e6
let pg_slow_us = pg_slow_s*1e6
let pg_delay_slow_us = (pg_slow_s - ref_slow_s)*1e6

print iref_ua ipref_ua vcmref pg_us idd_ua vbn vbp
print pg_delay_us pg_early_v pg_hold_v
print iref_fast_ua idd_fast_ua pg_fast_us pg_delay_fast_us
print iref_slow_ua idd_slow_ua pg_slow_us pg_delay_slow_us
.endc

.end
