.subckt almos RFIN OUTP OUTN AVG TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS rfmode=0
xbias VDD VSS VBN VBP VBQ VCMREF PG almos_bias
xinput RFIN GA GB VMID OUTP OUTN VSS almos_input
xsq FOLDI FOLDR GA GB OUTP OUTN VSS almos_squarers rfmode={rfmode}
xint VDD VSS FOLDI FOLDR INTP INTN VGP VBN VBQ VBP PG OUTP OUTN almos_integrator
xcmfb VDD VSS VMID VCMREF VGP VBQ almos_cmfb
xbuf VDD VSS INTP INTN FBP FBN FBP FBN OUTP OUTN VBN VBP almos_buffer
xdac VDD VSS TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 GA GB VMID VBN VBP almos_testdac

* estimated wiring between the blocks
* The drawn squarers and fold devices bring their own wiring from extraction.
cwga GA VSS 20f
cwgb GB VSS 20f
cwfi FOLDI VSS 30f
cwfr FOLDR VSS 30f
cwip INTP VSS 30f
cwin INTN VSS 30f
cwop OUTP VSS 40f
cwon OUTN VSS 40f
cwmid VMID VSS 20f
cwgp VGP VSS 30f
.ends almos
