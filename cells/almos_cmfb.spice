.subckt almos_cmfb VDD VSS VMID VCMREF VGP VBQ

* tail bias
* The tail runs at a sixteenth of the unit's density from its own diode, so
* its vdsat fits under the pair at ss_cold. A VBQ copy would put it at a
* quarter, with 97 mV of vdsat on 140 mV.
xmq FEED VBQ VSS VSS sg13_lv_nmos w=5u l=2u  ; one quarter-density unit, 3 ua at tt
xmqd FEED FEED VDD VDD sg13_lv_pmos w=5u l=2u  ; turns the feed around
xmqs VTB FEED VDD VDD sg13_lv_pmos w=5u l=2u  ; 1:1 into the tail diode
xmtd VTB VTB VSS VSS sg13_lv_nmos w=25u l=2u ng=5  ; five tail fingers, 32:5 sets 20 ua at tt
xmt TAIL VTB VSS VSS sg13_lv_nmos w=160u l=2u ng=32  ; 20 ua at a sixteenth density, sits under the pair

* wide pair in weak inversion for tail headroom
xma DA VMID TAIL VSS sg13_lv_nmos w=160u l=0.5u ng=32  ; sense side, wide for a low vgs
xmb VGP VCMREF TAIL VSS sg13_lv_nmos w=160u l=0.5u ng=32  ; reference side feeds the mirror

* loads
xmda DA DA VDD VDD sg13_lv_pmos w=5u l=1u  ; balances xmb's drain
xmdb VGP VGP VDD VDD sg13_lv_pmos w=5u l=1u  ; 1:8 to the steered sources
.ends almos_cmfb
