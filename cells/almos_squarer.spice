.subckt almos_squarer D GA GB VSS rfmode=0
* tail-less pair, sources at VSS, drains joined
xma D GA VSS VSS sg13_lv_nmos w=15u l=0.9u ng=4 rfmode={rfmode}  ; 100 uA at vgt 0.2 V, offset budget
xmb D GB VSS VSS sg13_lv_nmos w=15u l=0.9u ng=4 rfmode={rfmode}  ; matched to xma
.ends almos_squarer
