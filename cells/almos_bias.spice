.subckt almos_bias VDD VSS VBN VBP VBQ VCMREF PG

* beta multiplier
xn1 VBN VBN VSS VSS sg13_lv_nmos w=5u l=2u  ; unit nmos, 10 ua
xn2 VBP VBN degen VSS sg13_lv_nmos w=5u l=2u m=4  ; four units set the delta vgs
xr1 degen VSS VSS rppd w=1u l=35u  ; sets 10 ua at tt
xp1 VBP VBP VDD VDD sg13_lv_pmos w=10u l=2u  ; unit pmos, 10 ua
xp2 VBN VBP VDD VDD sg13_lv_pmos w=10u l=2u  ; 1:1 with xp1

* start-up
* kick is held high by a weak pull-up until the core conducts, then the unit
* sink pulls it low and the injector turns off for good.
xp3 kick VSS VDD VDD sg13_lv_pmos w=0.5u l=30u  ; weak pull-up, sub-ua static
xn3 kick VBN VSS VSS sg13_lv_nmos w=5u l=2u  ; unit sink overpowers the pull-up
xn4 VBP kick VSS VSS sg13_lv_nmos w=0.5u l=1u  ; injector, off once running

* quarter-density line
* Sinks and tails biased from VBQ run at a quarter of the unit's current
* density, so their vdsat fits under the low integrator and CMFB nodes.
xp8 VBQ VBP VDD VDD sg13_lv_pmos w=10u l=2u  ; 10 ua copy
xn8 VBQ VBQ VSS VSS sg13_lv_nmos w=20u l=2u ng=4  ; four units at 2.5 ua

* common-mode reference
xp4 VCMREF VBP VDD VDD sg13_lv_pmos w=32u l=2u ng=4  ; 3.2 units, 33 ua at the higher vsd
xn5 VCMREF VCMREF VSS VSS sg13_lv_nmos w=5u l=0.9u  ; one squarer finger
xc1 VCMREF VSS cap_cmim w=37u l=37u  ; about 2 pf decoupling

* power-good timer
xp5 timer VBP VDD VDD sg13_lv_pmos w=1.5u l=4u  ; about 0.7 ua, slow charge
xc2 timer VSS cap_cmim w=41u l=41u  ; 2.5 pf, about 1 us to threshold
xp6 timer_n timer VDD VDD sg13_lv_pmos w=2u l=1u  ; long for crowbar, strong over xn6
xn6 timer_n timer VSS VSS sg13_lv_nmos w=0.5u l=1u  ; long to limit crowbar current
xp7 PG timer_n VDD VDD sg13_lv_pmos w=1u l=0.13u  ; output driver
xn7 PG timer_n VSS VSS sg13_lv_nmos w=4u l=0.13u  ; wide, holds pg low at low supply

.ends almos_bias
