.subckt almos_input RFIN GA GB VMID OUTP OUTN VSS
* termination
xrterm RFIN VSS VSS rppd w=10u l=1.67u  ; 50 ohm, wide for rf current

* coupling, gb returned to vss through its own twin
xcca RFIN GA cap_cmim w=62.5u l=62.5u  ; 5.9 pf, divider within 0.1 db over the corners
xccb VSS GB cap_cmim w=62.5u l=62.5u  ; same parasitics as xcca

* gate bias from the output midpoint
xrba VMID GA VSS rppd w=2u l=3.8u  ; 500 ohm for the 50 mhz corner, twice the 1 kohm width so the dac step tracks
xrbb VMID GB VSS rppd w=2u l=3.8u  ; matched to xrba

* output midpoint divider
xrmp OUTP VMID VSS rppd w=1u l=38.6u  ; 10 kohm, light buffer load
xrmn OUTN VMID VSS rppd w=1u l=38.6u  ; matched to xrmp

xcmid VMID VSS cap_cmim w=18.3u l=18.3u  ; 0.5 pf, holds rf ripple from xrba

* feed-forward across the divider, cancels the vmid pole near 12 mhz
xcffp OUTP VMID cap_cmim w=36.5u l=36.5u  ; 2 pf, scaled with xcca, more costs the buffers' cm margin at ff_hot
xcffn OUTN VMID cap_cmim w=36.5u l=36.5u  ; matched to xcffp
.ends almos_input
