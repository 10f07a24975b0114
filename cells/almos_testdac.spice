.subckt almos_testdac VDD VSS TEST LAW CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 GA GB VMID VCMREF FOLDI FOLDR VBN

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

* reference voltage, half of VDD
xdiv1 VDD VREF VSS rppd w=0.5u l=190u  ; 100 kohm, two equal segments set the ratio
xdiv2 VREF DIVEN VSS rppd w=0.5u l=190u  ; matched to xdiv1
xdiven DIVEN TEST VSS VSS sg13_lv_nmos w=4u l=0.13u  ; about 0.2 % of a segment when on

* reference current, VREF over 50 R_B
* The push units copy a current that a voltage sets across an rppd matched to
* R_B, so the step I_LSB*R_B follows VDD and not the bias or the resistor corner.
xrref SREF VSS VSS rppd w=1u l=190u  ; 50 kohm, R_B's width, 12 uA at tt
xref SREF PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; eight units
xrefpark PREF TEST VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; parks the units off
xotasrc OTASRC VBN VSS VSS sg13_lv_nmos w=2.5u l=2u  ; 5 uA from the bias unit
xotaen OTATAIL TEST OTASRC VSS sg13_lv_nmos w=2u l=0.13u  ; enable
xotaref OTAX SREF OTATAIL VSS sg13_lv_nmos w=8u l=2u  ; input near VDD/2
xotaset PREF VREF OTATAIL VSS sg13_lv_nmos w=8u l=2u  ; matched to xotaref
xotamirx OTAX OTAX VDD VDD sg13_lv_pmos w=4u l=4u  ; mirror load
xotamiro PREF OTAX VDD VDD sg13_lv_pmos w=4u l=4u  ; matched to xotamirx

* push units, each an instance of its own so that each draws its own mismatch
* Bits 3 to 5 are built from a unit of eight, whose area gives it the spread of
* eight single units, so every bit has the statistics of its count of units
* Sixty-three single units would lengthen every rf run by about a sixth.
xpush0 PD0 PREF VDD VDD sg13_lv_pmos w=4u l=4u  ; unit
xpush1_1 PD1 PREF VDD VDD sg13_lv_pmos w=4u l=4u  ; unit
xpush1_2 PD1 PREF VDD VDD sg13_lv_pmos w=4u l=4u
xpush2_1 PD2 PREF VDD VDD sg13_lv_pmos w=4u l=4u  ; unit
xpush2_2 PD2 PREF VDD VDD sg13_lv_pmos w=4u l=4u
xpush2_3 PD2 PREF VDD VDD sg13_lv_pmos w=4u l=4u
xpush2_4 PD2 PREF VDD VDD sg13_lv_pmos w=4u l=4u
xpush3_1 PD3 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; unit of eight, 4 um fingers
xpush4_1 PD4 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8
xpush4_2 PD4 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8
xpush5_1 PD5 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8
xpush5_2 PD5 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8
xpush5_3 PD5 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8
xpush5_4 PD5 PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8

* push steering, out to DA or dump to VSS
xpushout0 DA CODEB0 PD0 VDD sg13_lv_pmos w=1u l=0.13u  ; drop under 10 mV
xpushout1 DA CODEB1 PD1 VDD sg13_lv_pmos w=2u l=0.13u  ; drop under 10 mV
xpushout2 DA CODEB2 PD2 VDD sg13_lv_pmos w=4u l=0.13u  ; drop under 10 mV
xpushout3 DA CODEB3 PD3 VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; scaled with weight
xpushout4 DA CODEB4 PD4 VDD sg13_lv_pmos w=16u l=0.13u ng=4  ; scaled with weight
xpushout5 DA CODEB5 PD5 VDD sg13_lv_pmos w=32u l=0.13u ng=8  ; scaled with weight
xpushdump0 VSS CODE0 PD0 VDD sg13_lv_pmos w=2u l=0.13u  ; dump, drop uncritical
xpushdump1 VSS CODE1 PD1 VDD sg13_lv_pmos w=2u l=0.13u  ; dump, drop uncritical
xpushdump2 VSS CODE2 PD2 VDD sg13_lv_pmos w=2u l=0.13u  ; dump, drop uncritical
xpushdump3 VSS CODE3 PD3 VDD sg13_lv_pmos w=4u l=0.13u  ; dump, drop uncritical
xpushdump4 VSS CODE4 PD4 VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; dump, drop uncritical
xpushdump5 VSS CODE5 PD5 VDD sg13_lv_pmos w=16u l=0.13u ng=4  ; dump, drop uncritical

* pull reference
xpullcopy NPULL PREF VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; eight units
xpulldio NPULL NPULL VSS VSS sg13_lv_nmos w=16u l=4u ng=8  ; eight nmos units
xpullpark NPULL TESTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; parks the units off

* pull bits, one device each
* The servo trims the pull side to the push side at every code, so the pull
* bits' own mismatch is taken out and each bit can be one device.
xpull0 ND0 NPULL VSS VSS sg13_lv_nmos w=2u l=4u  ; unit, small since trimmed
xpull1 ND1 NPULL VSS VSS sg13_lv_nmos w=4u l=4u ng=2  ; 2 units
xpull2 ND2 NPULL VSS VSS sg13_lv_nmos w=8u l=4u ng=4  ; 4 units
xpull3 ND3 NPULL VSS VSS sg13_lv_nmos w=16u l=4u ng=8  ; 8 units
xpull4 ND4 NPULL VSS VSS sg13_lv_nmos w=32u l=4u ng=16  ; 16 units
xpull5 ND5 NPULL VSS VSS sg13_lv_nmos w=64u l=4u ng=32  ; 32 units

* pull steering, out from DB or dump from VDD
xpullout0 DB CODE0 ND0 VSS sg13_lv_nmos w=0.5u l=0.13u  ; drop under 10 mV
xpullout1 DB CODE1 ND1 VSS sg13_lv_nmos w=1u l=0.13u  ; drop under 10 mV
xpullout2 DB CODE2 ND2 VSS sg13_lv_nmos w=2u l=0.13u  ; drop under 10 mV
xpullout3 DB CODE3 ND3 VSS sg13_lv_nmos w=4u l=0.13u  ; scaled with weight
xpullout4 DB CODE4 ND4 VSS sg13_lv_nmos w=8u l=0.13u ng=2  ; scaled with weight
xpullout5 DB CODE5 ND5 VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; scaled with weight
xpulldump0 VDD CODEB0 ND0 VSS sg13_lv_nmos w=1u l=0.13u  ; dump, drop uncritical
xpulldump1 VDD CODEB1 ND1 VSS sg13_lv_nmos w=1u l=0.13u  ; dump, drop uncritical
xpulldump2 VDD CODEB2 ND2 VSS sg13_lv_nmos w=1u l=0.13u  ; dump, drop uncritical
xpulldump3 VDD CODEB3 ND3 VSS sg13_lv_nmos w=2u l=0.13u  ; dump, drop uncritical
xpulldump4 VDD CODEB4 ND4 VSS sg13_lv_nmos w=4u l=0.13u  ; dump, drop uncritical
xpulldump5 VDD CODEB5 ND5 VSS sg13_lv_nmos w=8u l=0.13u ng=2  ; dump, drop uncritical

* output switches
* While TEST is low DA and DB are tied to VCMREF, which the cmfb holds VMID
* at, so the off switches see no drain-source voltage and cannot leak into the
* gates. The off arrays leak up to 0.5 uA at ff_hot, so the ties go to the
* replica's node and not to VMID, where 1 nA moves the 20 mV peak reading by
* 0.1 dB through the 5 kohm midpoint divider. Each gate carries one switch of
* the same diffusion width as before the law check was added, so the gate
* divider is unchanged; a PMOS passes the push current near 0.6 V and an NMOS
* the pull current near 0.35 V.
xgap DA TESTB GA VDD sg13_lv_pmos w=4u l=0.13u  ; code 63 at DA under 0.85 V at ss_cold
xgatie DA TESTB VCMREF VSS sg13_lv_nmos w=0.5u l=0.5u  ; long, low leakage when off
xgbn DB TEST GB VSS sg13_lv_nmos w=4u l=0.13u  ; same width as xgap
xgbtie DB TESTB VCMREF VSS sg13_lv_nmos w=0.5u l=0.5u  ; same as xgatie

* gate common-mode sense
xsensea GA CM VSS rppd w=0.5u l=190u  ; about 100 kohm, loads R_B by 1 %
xsenseb GB CM VSS rppd w=0.5u l=190u  ; matched to xsensea
* The servo's other input sees the same source resistance, so the input
* devices' gate leakage, about 1 nA at ff_hot, cancels.
xmida VMID MIDREF VSS rppd w=0.5u l=190u  ; matched to xsensea
xmidb VMID MIDREF VSS rppd w=0.5u l=190u  ; matched to xsenseb

* law reference, an untrimmed copy for the law current and the trim tail
xlawcopy NLAW PREF VDD VDD sg13_lv_pmos w=16u l=4u ng=4  ; four units
xlawdio NLAW NLAW VSS VSS sg13_lv_nmos w=8u l=4u ng=4  ; four nmos units
xlawpark NLAW TESTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; parks the copies off

* servo first stage
xservotail STAIL NLAW VSS VSS sg13_lv_nmos w=4u l=4u ng=2  ; 3 uA, two units
xservoinc X1 CM STAIL VSS sg13_lv_nmos w=32u l=4u ng=8  ; deep weak inversion, keeps the tail 50 mV above vdsat
xservoinm O1 MIDREF STAIL VSS sg13_lv_nmos w=32u l=4u ng=8  ; matched to xservoinc
xservomirx X1 X1 VDD VDD sg13_lv_pmos w=2u l=2u  ; small gate for low leakage
xservomiro O1 X1 VDD VDD sg13_lv_pmos w=2u l=2u  ; matched to xservomirx
* PMOS gate leakage reaches 15 pA per um2 at ff_hot. Three gates hang on X1 and
* one on O1, so a gate-only device evens out the leakage of the two nodes.
xservodummy VDD O1 VDD VDD sg13_lv_pmos w=4u l=2u  ; gate area of two loads

* servo second stage
* A replica branch driven from X1 gives the reference for the trim pair, so the
* first stage works at zero systematic offset whatever trim the loop needs.
xservorefp REF X1 VDD VDD sg13_lv_pmos w=2u l=2u  ; mirror density
xservorefn REF REF VSS VSS sg13_lv_nmos w=0.5u l=16u  ; high vgs keeps the trim tail saturated
xservoampp SERVO O1 VDD VDD sg13_lv_pmos w=2u l=2u  ; matched to xservorefp
xservoampn SERVO REF VSS VSS sg13_lv_nmos w=0.5u l=16u  ; matched to xservorefn
xservocomp O1 SERVO cap_cmim w=25.8u l=25.8u  ; 1 pf miller
* Both stages are held balanced while TEST is low, and REF carries a copy of
* the miller capacitor, so both stages start alike and the trim starts at its
* centre. Left free, SERVO started near VSS and the gates' common mode sat
* 6 mV low for 5 us after TEST rose.
xservohold1 O1 TEST X1 VDD sg13_lv_pmos w=0.5u l=0.13u  ; shorts the first stage
xservohold2 SERVO TESTB REF VSS sg13_lv_nmos w=0.5u l=0.13u  ; shorts the second stage
xservocopy X1 REF cap_cmim w=25.8u l=25.8u  ; matched to xservocomp

* trim, a current of -12 to +12 uA into DB
* The trim enters at DB and not through the pull reference, so the servo's loop
* gain is the same at every code. Through the reference it grew with the code,
* and a crossover safe at code 63 left the servo too slow to settle code 5.
* Each side of the pair is mirrored into DB, one as a source and one as a
* sink, so the trim comes up at its centre when TEST rises.
xtrimtail TRIMTAIL NLAW VSS VSS sg13_lv_nmos w=16u l=4u ng=8  ; 12 uA, eight units
xtrimon TRIMD SERVO TRIMTAIL VSS sg13_lv_nmos w=16u l=1u ng=4  ; weak inversion for gm
xtrimoff DUMP REF TRIMTAIL VSS sg13_lv_nmos w=16u l=1u ng=4  ; matched to xtrimon
xtrimdio TRIMD TRIMD VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; eight units
xtrimcopy DB TRIMD VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; 1:1 into DB
xtrimdump DUMP DUMP VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; matched to xtrimdio
xtrimturn TRIMN DUMP VDD VDD sg13_lv_pmos w=32u l=4u ng=8  ; 1:1 to the sink's diode
xtrimndio TRIMN TRIMN VSS VSS sg13_lv_nmos w=16u l=4u ng=8  ; eight nmos units
xtrimsink DB TRIMN VSS VSS sg13_lv_nmos w=16u l=4u ng=8  ; 1:1 out of DB

* square-law check current
* Half of the law current is sunk from FOLDI whenever TEST is high, and the
* other half from FOLDR with LAW low and from FOLDI with LAW high. Both states
* load the fold nodes alike in common mode, so LAW only moves a differential
* current that the integrator takes smoothly. Switched alone, the whole
* current kicked the common-mode loop off its point at codes 50 and 63.
xlawnandp1 LAWONB TEST VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xlawnandp2 LAWONB LAW VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xlawnandn1 LAWONB TEST LAWX VSS sg13_lv_nmos w=1u l=0.13u  ; logic, off with TEST whatever LAW does
xlawnandn2 LAWX LAW VSS VSS sg13_lv_nmos w=1u l=0.13u  ; logic
xrestnandp1 RESTB TEST VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xrestnandp2 RESTB LAWONB VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic
xrestnandn1 RESTB TEST RESTX VSS sg13_lv_nmos w=1u l=0.13u  ; logic
xrestnandn2 RESTX LAWONB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; logic
* The switches are PMOS whose gates go to VDD when off, so they sit at a
* gate-source voltage of +0.6 V and do not leak into the fold nodes. An NMOS
* with its gate at VSS leaked 20 nA at ff_hot (w = 2 um, l = 0.5 um), more
* than the 13 nA that moves the 20 mV peak reading by 0.1 dB.
xlawfix FOLDI TESTB LAWF VDD sg13_lv_pmos w=2u l=0.13u  ; passes the sink current near 0.65 V at ss_cold
xlawfixsink LAWF NLAW VSS VSS sg13_lv_nmos w=8u l=4u ng=4  ; four units, 6 uA
xlawon FOLDI LAWONB LAWS VDD sg13_lv_pmos w=2u l=0.13u  ; same as xlawfix
xlawrest FOLDR RESTB LAWS VDD sg13_lv_pmos w=2u l=0.13u  ; same as xlawfix
xlawsink LAWS NLAW VSS VSS sg13_lv_nmos w=8u l=4u ng=4  ; matched to xlawfixsink

.ends almos_testdac
