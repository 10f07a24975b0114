.subckt almos_buffer VDD VSS INP INN FB OUT VBN VBP

* tail bias
xsink pbias VBN VSS VSS sg13_lv_nmos w=1.25u l=2u              ; 2.5 uA, quarter of a bias copy
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=10u l=1u            ; eighth of xtail

* input pair
* The tail runs from its own weak-inversion diode rather than VBP, because
* a VBP copy leaves no saturation margin at 0.45 V input and 1.08 V.
xtail tail pbias VDD VDD sg13_lv_pmos w=80u l=1u ng=8          ; 20 uA with low vdsat
xinp n1 INP tail tail sg13_lv_pmos w=40u l=0.5u ng=4           ; wide, body tied, low vsg
xinn n2 INN tail tail sg13_lv_pmos w=40u l=0.5u ng=4           ; matched to xinp

* mirror load
xdiode n2 n2 VSS VSS sg13_lv_nmos w=8u l=1u ng=2               ; weak inversion keeps vdsat low
xmirror n1 n2 VSS VSS sg13_lv_nmos w=8u l=1u ng=2              ; matched to xdiode

* second stage
xdrive OUT n1 VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8           ; gm, vgs above mirror vdsat
xsource OUT VBP VDD VDD sg13_lv_pmos w=85u l=2u ng=10          ; 85 uA from the bias copy

* compensation
xcc n1 nz cap_cmim w=20u l=20u                                 ; 0.6 pf sets the crossover
xrz nz OUT VSS rppd w=1u l=30u                                 ; 7.8 kohm, zero below the output pole

* feedback divider
xr1 OUT FB VSS rppd w=0.5u l=57.7u                             ; 30 kohm, half of xr2
xr2 FB VSS VSS rppd w=0.5u l=115u                              ; 60 kohm, 5 uA at mid output
.ends almos_buffer
