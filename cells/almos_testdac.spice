.subckt almos_testdac VDD VSS TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 GA GB VMID VBN VBP

* control inverters
xtestp TESTB TEST VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic, speed irrelevant
xtestn TESTB TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic, speed irrelevant
xcode0p CODEB0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode0n CODEB0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
xcode1p CODEB1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode1n CODEB1 CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
xcode2p CODEB2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode2n CODEB2 CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
xcode3p CODEB3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode3n CODEB3 CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
xcode4p CODEB4 CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode4n CODEB4 CODE4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
xcode5p CODEB5 CODE5 VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xcode5n CODEB5 CODE5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic

* push reference, 8.8 uA plus the servo trim
xpushref PUSHEN VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=2  ; about 27 uA at its vds, centres the trim at tt
xpushen PG TEST PUSHEN VSS sg13_lv_nmos w=2u l=0.13u  ; enable, small drop
xpushdio PG PG VDD VDD sg13_lv_pmos w=6u l=2u m=12  ; 12 units, code 63 reaches 200 mv peak at ss_cold
xpushoff PG TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; parks the units off

* pull reference, 12 nmos units at 10 uA
xpullref PULLEN VBP VDD VDD sg13_lv_pmos w=36u l=2u ng=4  ; 36 uA, code 63 reaches 200 mV peak at ss_cold
xpullen NG TESTB PULLEN VDD sg13_lv_pmos w=2u l=0.13u  ; enable, small drop
xpulldio NG NG VSS VSS sg13_lv_nmos w=3u l=2u m=12  ; 12 units, matched to the push side
xpulloff NG TESTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; parks the units off

* push array, binary weighted
xpush0 PD0 PG VDD VDD sg13_lv_pmos w=6u l=2u m=1  ; unit
xpush1 PD1 PG VDD VDD sg13_lv_pmos w=6u l=2u m=2  ; 2 units
xpush2 PD2 PG VDD VDD sg13_lv_pmos w=6u l=2u m=4  ; 4 units
xpush3 PD3 PG VDD VDD sg13_lv_pmos w=6u l=2u m=8  ; 8 units
xpush4 PD4 PG VDD VDD sg13_lv_pmos w=6u l=2u m=16  ; 16 units
xpush5 PD5 PG VDD VDD sg13_lv_pmos w=6u l=2u m=32  ; 32 units

* push steering, out to DA or dump to VSS
xpushout0 DA CODEB0 PD0 VDD sg13_lv_pmos w=3u l=0.13u  ; drop under 10 mV
xpushout1 DA CODEB1 PD1 VDD sg13_lv_pmos w=3u l=0.13u  ; drop under 10 mV
xpushout2 DA CODEB2 PD2 VDD sg13_lv_pmos w=3u l=0.13u  ; drop under 10 mV
xpushout3 DA CODEB3 PD3 VDD sg13_lv_pmos w=6u l=0.13u  ; scaled with weight
xpushout4 DA CODEB4 PD4 VDD sg13_lv_pmos w=12u l=0.13u  ; scaled with weight
xpushout5 DA CODEB5 PD5 VDD sg13_lv_pmos w=24u l=0.13u  ; scaled with weight
xpushdump0 VSS CODE0 PD0 VDD sg13_lv_pmos w=3u l=0.13u  ; dump, drop uncritical
xpushdump1 VSS CODE1 PD1 VDD sg13_lv_pmos w=3u l=0.13u  ; dump, drop uncritical
xpushdump2 VSS CODE2 PD2 VDD sg13_lv_pmos w=3u l=0.13u  ; dump, drop uncritical
xpushdump3 VSS CODE3 PD3 VDD sg13_lv_pmos w=6u l=0.13u  ; dump, drop uncritical
xpushdump4 VSS CODE4 PD4 VDD sg13_lv_pmos w=12u l=0.13u  ; dump, drop uncritical
xpushdump5 VSS CODE5 PD5 VDD sg13_lv_pmos w=24u l=0.13u  ; dump, drop uncritical

* pull array, binary weighted
xpull0 ND0 NG VSS VSS sg13_lv_nmos w=3u l=2u m=1  ; unit
xpull1 ND1 NG VSS VSS sg13_lv_nmos w=3u l=2u m=2  ; 2 units
xpull2 ND2 NG VSS VSS sg13_lv_nmos w=3u l=2u m=4  ; 4 units
xpull3 ND3 NG VSS VSS sg13_lv_nmos w=3u l=2u m=8  ; 8 units
xpull4 ND4 NG VSS VSS sg13_lv_nmos w=3u l=2u m=16  ; 16 units
xpull5 ND5 NG VSS VSS sg13_lv_nmos w=3u l=2u m=32  ; 32 units

* pull steering, out from DB or dump from VDD
xpullout0 DB CODE0 ND0 VSS sg13_lv_nmos w=1.5u l=0.13u  ; drop under 10 mV
xpullout1 DB CODE1 ND1 VSS sg13_lv_nmos w=1.5u l=0.13u  ; drop under 10 mV
xpullout2 DB CODE2 ND2 VSS sg13_lv_nmos w=1.5u l=0.13u  ; drop under 10 mV
xpullout3 DB CODE3 ND3 VSS sg13_lv_nmos w=3u l=0.13u  ; scaled with weight
xpullout4 DB CODE4 ND4 VSS sg13_lv_nmos w=6u l=0.13u  ; scaled with weight
xpullout5 DB CODE5 ND5 VSS sg13_lv_nmos w=12u l=0.13u  ; scaled with weight
xpulldump0 VDD CODEB0 ND0 VSS sg13_lv_nmos w=1.5u l=0.13u  ; dump, drop uncritical
xpulldump1 VDD CODEB1 ND1 VSS sg13_lv_nmos w=1.5u l=0.13u  ; dump, drop uncritical
xpulldump2 VDD CODEB2 ND2 VSS sg13_lv_nmos w=1.5u l=0.13u  ; dump, drop uncritical
xpulldump3 VDD CODEB3 ND3 VSS sg13_lv_nmos w=3u l=0.13u  ; dump, drop uncritical
xpulldump4 VDD CODEB4 ND4 VSS sg13_lv_nmos w=6u l=0.13u  ; dump, drop uncritical
xpulldump5 VDD CODEB5 ND5 VSS sg13_lv_nmos w=12u l=0.13u  ; dump, drop uncritical

* t-switch to GA
* The middle node sits at VMID while TEST is low, so the gate-side switch sees no
* drain-source voltage and cannot leak into the gate.
xgainn DA TEST MA VSS sg13_lv_nmos w=4u l=0.13u  ; off the gate, wide for headroom
xgainp DA TESTB MA VDD sg13_lv_pmos w=4u l=0.13u  ; conducts near 0.6 V
xgaoutn MA TEST GA VSS sg13_lv_nmos w=2u l=0.13u  ; small, on the rf gate
xgaoutp MA TESTB GA VDD sg13_lv_pmos w=2u l=0.13u  ; small, on the rf gate
xgatie MA TESTB VMID VSS sg13_lv_nmos w=0.5u l=0.5u  ; long, low leakage when off

* t-switch to GB, a copy of the GA side so both gates see the same load
xgbinn DB TEST MB VSS sg13_lv_nmos w=4u l=0.13u  ; same as xgainn
xgbinp DB TESTB MB VDD sg13_lv_pmos w=4u l=0.13u  ; same as xgainp
xgboutn MB TEST GB VSS sg13_lv_nmos w=2u l=0.13u  ; same as xgaoutn
xgboutp MB TESTB GB VDD sg13_lv_pmos w=2u l=0.13u  ; same as xgaoutp
xgbtie MB TESTB VMID VSS sg13_lv_nmos w=0.5u l=0.5u  ; same as xgatie

* gate common-mode sense
* The switches sit at the midpoint end, where both carry the same voltage, so
* their on-resistance cannot differ between the GA and GB sides.
xsensea GA SA VSS rppd w=0.5u l=190u  ; about 100 kohm, 3% of the step
xsenseb GB SB VSS rppd w=0.5u l=190u  ; matched to xsensea
xsenseaon SA TEST CM VSS sg13_lv_nmos w=4u l=0.13u  ; error goes as the square of ron
xsensebon SB TEST CM VSS sg13_lv_nmos w=4u l=0.13u  ; matched to xsenseaon
xsensetie CM TESTB VMID VSS sg13_lv_nmos w=0.5u l=0.5u  ; keeps the sense switches at zero bias

* servo first stage
xservotail TAIL PG VDD VDD sg13_lv_pmos w=6u l=2u  ; 2 uA, three units
xservoinp X1 CM TAIL TAIL sg13_lv_pmos w=16u l=4u ng=2  ; weak inversion, low vsg at ss_cold
xservoinn O1 VMID TAIL TAIL sg13_lv_pmos w=16u l=4u ng=2  ; matched to xservoinp
xservomir1 X1 X1 VSS VSS sg13_lv_nmos w=2u l=8u  ; long for gain
xservomir2 O1 X1 VSS VSS sg13_lv_nmos w=2u l=8u  ; matched to xservomir1
xservox1off X1 TESTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; second stage off in normal mode
xservoo1off O1 TESTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; second stage off in normal mode

* servo second stage
* A replica branch driven from X1 gives the reference for the trim pair, so the
* first stage works at zero systematic offset whatever trim the loop needs.
xservoref REF X1 VSS VSS sg13_lv_nmos w=4u l=8u  ; 2 uA, mirror density
xservoamp SERVO O1 VSS VSS sg13_lv_nmos w=4u l=8u  ; matched to xservoref
xservorefload REF REF VDD VDD sg13_lv_pmos w=4u l=4u  ; mirror load
xservoload SERVO REF VDD VDD sg13_lv_pmos w=4u l=4u  ; matched to xservorefload
xservocomp O1 SERVO cap_cmim w=18u l=18u  ; 0.5 pf miller, loop under 1 MHz

* trim pair, adds 0 to 14.4 uA to the push reference
xtrimtail TRIMEN VBN VSS VSS sg13_lv_nmos w=7.2u l=2u  ; 14.4 uA, wide trim range for gm
xtrimen TRIMTAIL TEST TRIMEN VSS sg13_lv_nmos w=1u l=0.13u  ; enable, small drop
xtrimpush PG SERVO TRIMTAIL VSS sg13_lv_nmos w=8u l=1u  ; weak inversion for gm
xtrimdump TRIMDUMP REF TRIMTAIL VSS sg13_lv_nmos w=8u l=1u  ; matched to xtrimpush
* Without this switch the pair would pass current from VDD into the parked push
* reference while TEST is low.
xtrimdumpen TRIMDUMP TESTB VDD VDD sg13_lv_pmos w=1u l=0.13u  ; open in normal mode

.ends almos_testdac
