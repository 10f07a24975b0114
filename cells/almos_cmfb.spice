.subckt almos_cmfb VDD VSS VMID VCMREF VGP VBQ
xmt TAIL VBQ VSS VSS sg13_lv_nmos w=80u l=2u ng=16  ; 40 ua at quarter density, sits under the pair

* wide pair in weak inversion for tail headroom
* The degeneration sets the common-mode loop gain. Without it the loop
* crossed at 10 MHz with 24 degrees of margin.
xrsa TAIL SA VSS rppd w=1u l=7.7u  ; 2 kohm
xrsb TAIL SB VSS rppd w=1u l=7.7u  ; matched to xrsa
xma DA VMID SA VSS sg13_lv_nmos w=80u l=0.5u ng=16  ; sense side
xmb VGP VCMREF SB VSS sg13_lv_nmos w=80u l=0.5u ng=16  ; reference side feeds the mirror

* loads
xmda DA DA VDD VDD sg13_lv_pmos w=5u l=0.5u  ; balances xmb's drain
xmdb VGP VGP VDD VDD sg13_lv_pmos w=5u l=0.5u  ; 1:12 to the pmos sources
.ends almos_cmfb
