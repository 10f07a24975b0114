.subckt almos_cmfb VDD VSS VMID VCMREF VGP VBQ
xmt TAIL VBQ VSS VSS sg13_lv_nmos w=40u l=2u ng=8  ; 20 ua at quarter density, sits under the pair

* wide pair in weak inversion for tail headroom
xma DA VMID TAIL VSS sg13_lv_nmos w=160u l=0.5u ng=32  ; sense side, wide for a low vgs
xmb VGP VCMREF TAIL VSS sg13_lv_nmos w=160u l=0.5u ng=32  ; reference side feeds the mirror

* loads
xmda DA DA VDD VDD sg13_lv_pmos w=5u l=1u  ; balances xmb's drain
xmdb VGP VGP VDD VDD sg13_lv_pmos w=5u l=1u  ; 1:8 to the steered sources
.ends almos_cmfb
