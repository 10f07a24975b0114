.subckt almos_fold VDD VSS FOLDI FOLDR INTP INTN VGF VGP VBCP VBS SSI SSR
* Every pair below is one matched group: a current difference between the two
* sides is an offset in u squared, and the fold node's signal is only about
* 45 uA at 200 mV peak.

* fixed pmos sources, mirrored from the bias unit
xmfi FOLDI VGF VDD VDD sg13_lv_pmos w=240u l=2u ng=24  ; 264 uA, 480 um2 for matching
xmfr FOLDR VGF VDD VDD sg13_lv_pmos w=240u l=2u ng=24  ; matched to xmfi

* steered pmos sources
xmpi FOLDI VGP VDD VDD sg13_lv_pmos w=40u l=1u ng=4  ; 80 uA nominal, 160 uA at full cmfb steer
xmpr FOLDR VGP VDD VDD sg13_lv_pmos w=40u l=1u ng=4  ; matched to xmpi

* pmos cascodes, foldi drives intn so a rising input raises u
xmci INTN VBCP FOLDI VDD sg13_lv_pmos w=20u l=0.5u ng=4  ; 20 uA at a low vsg
xmcr INTP VBCP FOLDR VDD sg13_lv_pmos w=20u l=0.5u ng=4  ; matched to xmci

* nmos sinks at a fixed 20 uA
xmsi INTN VBS SSI VSS sg13_lv_nmos w=160u l=4u ng=16  ; eighth density, long for output resistance
xmsr INTP VBS SSR VSS sg13_lv_nmos w=160u l=4u ng=16  ; matched to xmsi
.ends almos_fold
