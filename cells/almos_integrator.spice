.subckt almos_integrator VDD VSS FOLDI FOLDR INTP INTN VGP VBN VBQ VBP PG OUTP OUTN
* fixed pmos sources
* Each carries most of its fold node's current near mid range, mirrored
* from the bias unit that also feeds the replica, so it tracks the squarers
* and loads no loop. A threshold difference between the two is an offset in
* u squared, hence the area and the long channel.
xmfd VGF VGF VDD VDD sg13_lv_pmos w=10u l=2u  ; mirror diode, 1:24 to each fixed source
xmfn VGF VBN VSS VSS sg13_lv_nmos w=5.5u l=2u  ; 1.1 bias units, 264 uA per fixed source

* matched fold devices, drawn as one cell
xfold VDD VSS FOLDI FOLDR INTP INTN VGF VGP VBCP VBS SSI SSR almos_fold

* fold nodes
xcfi FOLDI VSS cap_cmim w=25.8u l=25.8u  ; 1 pf, rf ripple of the input pair
xcfr FOLDR VSS cap_cmim w=25.8u l=25.8u  ; equal load on the reference side

* nmos sinks at a fixed 20 uA
* The sinks' output conductance turns the INTP to INTN voltage into a
* differential error current that sets the loop's static gain, so each sink
* runs at low current and is degenerated.
xrsi SSI VSS VSS rppd w=1u l=9.6u  ; 2.5 kohm, 50 mV drop
xrsr SSR VSS VSS rppd w=1u l=9.6u  ; matched to xrsi
xmsp VBS VBP VDD VDD sg13_lv_pmos w=10u l=2u  ; 10 ua copy
xmsd VBS VBS SSD VSS sg13_lv_nmos w=80u l=4u ng=8  ; sink replica, half of one sink
xrsd SSD VSS VSS rppd w=1u l=19.2u  ; 5 kohm, same drop as xrsi

* averaging capacitors
xcai INTN VSS cap_cmim w=231u l=231u  ; 80 pf, sets the common-mode crossover near 8 mhz
xcar INTP VSS cap_cmim w=231u l=231u  ; matched to xcai

* cascode bias
* the fold nodes follow a fixed share of vdd, because the headroom window
* moves with the supply more than with the thresholds
xrft VDD SREP VSS rppd w=0.5u l=37u  ; 19 kohm, with xrfb puts srep near 0.72 vdd
xrfb SREP VSS VSS rppd w=0.5u l=95u  ; 50 kohm
xmbr VBCP VBCP SREP VDD sg13_lv_pmos w=2.5u l=0.5u  ; cascode replica at the cascodes' density
xmbn VBCP VBQ VSS VSS sg13_lv_nmos w=5u l=2u  ; 2.5 ua sink, one unit

* start-up hold: shorts intp to intn until power-good
xmhi PGB PG VSS VSS sg13_lv_nmos w=1u l=0.13u  ; pg inverter
xmhp PGB PG VDD VDD sg13_lv_pmos w=2u l=0.13u  ; pg inverter
xmhn INTP PGB INTN VSS sg13_lv_nmos w=4u l=0.13u  ; about 1 kohm, 80 ns on 80 pf
xmhq INTP PG INTN VDD sg13_lv_pmos w=8u l=0.13u  ; helps once the supply is up

* sign guard: comparator trips when outp < outn - 11 mV
* The trip point sits well below zero, so that at no input, where u rests
* near zero, the comparator is fully off and leaves no high-gain path.
xmgt GTAIL VBQ VSS VSS sg13_lv_nmos w=10u l=2u ng=2  ; 5 ua tail
xmga GDA OUTP GTAIL VSS sg13_lv_nmos w=14u l=1u ng=7  ; wider side holds gx high near u = 0
xmgb GX OUTN GTAIL VSS sg13_lv_nmos w=10u l=1u ng=5  ; 1.4 times narrower, about 11 mV offset
xmgd GDA GDA VDD VDD sg13_lv_pmos w=4u l=1u  ; mirror diode
xmgm GX GDA VDD VDD sg13_lv_pmos w=4u l=1u  ; mirror out, gx low when u < -5.5 mV
xmgi1 GY GX VSS VSS sg13_lv_nmos w=0.5u l=0.5u  ; squares gx up
xmgi2 GY GX VDD VDD sg13_lv_pmos w=1u l=0.5u  ; squares gx up
xmgi3 GZ GY VSS VSS sg13_lv_nmos w=0.5u l=0.5u  ; rail-to-rail switch drive
xmgi4 GZ GY VDD VDD sg13_lv_pmos w=1u l=0.5u  ; rail-to-rail switch drive
xmgw GINJ GZ VDD VDD sg13_lv_pmos w=20u l=0.3u ng=2  ; injection switch on the supply side, no body effect
xmgs INTP VBP GINJ VDD sg13_lv_pmos w=60u l=2u ng=6  ; 60 uA, beats the 20 uA sink
.ends almos_integrator
