.subckt almos_cmfb VDD VSS VMID VCMREF VGP VBN
xmt TAIL VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=4  ; 40 uA, four bias units

* wide pair keeps its vgs low for tail headroom, degeneration keeps the steer gentle
xrsa TAIL SA VSS rppd w=1u l=7.7u  ; 2 kohm
xrsb TAIL SB VSS rppd w=1u l=7.7u  ; matched to xrsa
xma DA VMID SA VSS sg13_lv_nmos w=20u l=0.5u ng=4  ; sense side
xmb VGP VCMREF SB VSS sg13_lv_nmos w=20u l=0.5u ng=4  ; reference side feeds the mirror

* loads
xmda DA DA VDD VDD sg13_lv_pmos w=5u l=0.5u  ; balances xmb's drain
xmdb VGP VGP VDD VDD sg13_lv_pmos w=5u l=0.5u  ; 1:12 to the pmos sources
.ends almos_cmfb
