.subckt almos_input RFIN GA GB VMID OUTP OUTN VSS
* termination
xrterm RFIN VSS VSS rppd w=10u l=1.67u  ; 50 ohm, wide for rf current

* coupling, gb returned to vss through its own twin
xcca RFIN GA cap_cmim w=44.7u l=44.7u  ; 3 pf, gate divider near 0.95 over the corners
xccb VSS GB cap_cmim w=44.7u l=44.7u  ; same parasitics as xcca

* gate bias from the output midpoint
xrba VMID GA VSS rppd w=1u l=3.8u  ; 1 kohm, rb*cc corner near 50 mhz
xrbb VMID GB VSS rppd w=1u l=3.8u  ; matched to xrba

* output midpoint divider
xrmp OUTP VMID VSS rppd w=1u l=38.6u  ; 10 kohm, light buffer load
xrmn OUTN VMID VSS rppd w=1u l=38.6u  ; matched to xrmp

xcmid VMID VSS cap_cmim w=18.3u l=18.3u  ; 0.5 pf, holds rf ripple from xrba

* feed-forward across the divider, cancels the vmid pole near 12 mhz
xcffp OUTP VMID cap_cmim w=25.8u l=25.8u  ; 1 pf
xcffn OUTN VMID cap_cmim w=25.8u l=25.8u  ; matched to xcffp
.ends almos_input
