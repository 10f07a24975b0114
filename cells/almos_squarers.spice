.subckt almos_squarers FOLDI FOLDR GA GB OUTP OUTN VSS rfmode=0
* the two matched tail-less pairs, sources at VSS, each pair's drains joined
* The four devices are one matched group: a threshold difference between any
* two of them is an offset in u squared, and their share of the spread falls
* as 1/W at fixed gate drive, so they are wider than the first cut's 15 um
* and carry more current, while L stays near 1 um for the transit time at 3 GHz.
* input pair, RF on GA, GB at the bias only
xmia FOLDI GA VSS VSS sg13_lv_nmos w=20u l=0.9u ng=4 rfmode={rfmode}  ; 133 uA at vgt 0.2 V, 5 um fingers
xmib FOLDI GB VSS VSS sg13_lv_nmos w=20u l=0.9u ng=4 rfmode={rfmode}  ; matched to xmia
* reference pair, driven by the outputs
xmra FOLDR OUTP VSS VSS sg13_lv_nmos w=20u l=0.9u ng=4 rfmode={rfmode}  ; matched to xmia
xmrb FOLDR OUTN VSS VSS sg13_lv_nmos w=20u l=0.9u ng=4 rfmode={rfmode}  ; matched to xmia
.ends almos_squarers
