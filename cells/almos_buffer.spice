.subckt almos_buffer VDD VSS INTP INTN INNP INNN FBP FBN OUTP OUTN VBN VBP

* tail bias
xsink pbias VBN VSS VSS sg13_lv_nmos w=1.25u l=2u              ; 2.5 uA, quarter of a bias copy
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=10u l=1u            ; eighth of a tail

* positive follower, input pair
* The tails run from their own weak-inversion diode rather than VBP, because
* a VBP copy leaves no saturation margin at 0.45 V input and 1.08 V.
xtailp tailp pbias VDD VDD sg13_lv_pmos w=80u l=1u ng=8        ; 20 uA with low vdsat
xinpp n1p INTP tailp tailp sg13_lv_pmos w=40u l=0.5u ng=4      ; wide, body tied, low vsg
xinnp n2p INNP tailp tailp sg13_lv_pmos w=40u l=0.5u ng=4      ; matched to xinpp
xdiodep n2p n2p VSS VSS sg13_lv_nmos w=8u l=1u ng=2            ; weak inversion keeps vdsat low
xmirrorp n1p n2p VSS VSS sg13_lv_nmos w=8u l=1u ng=2           ; matched to xdiodep

* positive follower, second stage
xdrivep OUTP n1p VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8        ; gm, vgs above mirror vdsat
xsourcep OUTP VBP VDD VDD sg13_lv_pmos w=85u l=2u ng=10        ; 85 uA from the bias copy
xccp n1p nzp cap_cmim w=20u l=20u                              ; 0.6 pf sets the crossover
xrzp nzp OUTP VSS rppd w=1u l=30u                              ; 7.8 kohm, zero below the output pole

* negative follower, input pair
xtailn tailn pbias VDD VDD sg13_lv_pmos w=80u l=1u ng=8        ; matched to xtailp
xinpn n1n INTN tailn tailn sg13_lv_pmos w=40u l=0.5u ng=4      ; matched to xinpp
xinnn n2n INNN tailn tailn sg13_lv_pmos w=40u l=0.5u ng=4      ; matched to xinpp
xdioden n2n n2n VSS VSS sg13_lv_nmos w=8u l=1u ng=2            ; matched to xdiodep
xmirrorn n1n n2n VSS VSS sg13_lv_nmos w=8u l=1u ng=2           ; matched to xdiodep

* negative follower, second stage
xdriven OUTN n1n VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8        ; matched to xdrivep
xsourcen OUTN VBP VDD VDD sg13_lv_pmos w=85u l=2u ng=10        ; matched to xsourcep
xccn n1n nzn cap_cmim w=20u l=20u                              ; matched to xccp
xrzn nzn OUTN VSS rppd w=1u l=30u                              ; matched to xrzp

* shared feedback network, its taps FBP and FBN joined to INNP and INNN above
* Gain 1 + 2 rf/rd = 3 for the difference and 1 + rf/(rd/2 + 2 rc) = 1.2 for
* the common mode, so the integrator outputs sit near vmid/1.2 and swing only
* a third of vout.
xrfp OUTP FBP VSS rppd w=0.5u l=38.5u                          ; rf, 20 kohm
xrfn OUTN FBN VSS rppd w=0.5u l=38.5u                          ; matched to xrfp
xrdp FBP FBC VSS rppd w=0.5u l=19.25u                          ; half of rd, 10 kohm
xrdn FBN FBC VSS rppd w=0.5u l=19.25u                          ; matched to xrdp
xrc FBC VSS VSS rppd w=0.5u l=86.6u                            ; rc, 45 kohm

* lead across rf
* In common mode each tap sees about 17 kohm against 0.1 pF of input gate, a
* pole near 100 MHz that the crossover approaches when the bias runs fast
* (64 MHz at ff_hot). The capacitors put a zero under it, each with its
* bottom plate on the output.
xcfp FBP OUTP cap_cmim w=8.2u l=8.2u                           ; 0.1 pf, zero near 80 mhz
xcfn FBN OUTN cap_cmim w=8.2u l=8.2u                           ; matched to xcfp
.ends almos_buffer
