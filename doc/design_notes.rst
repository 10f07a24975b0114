Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that went into the cells. Figures are from ``signoff sim`` on the
schematic at the corner named.

Wide single fingers
-------------------

The sign guard's injector (``xmgs``, w = 60 um in one finger) carried 6.3 uA
instead of 60 uA at tt, so the guard could not pull the loop off the
negative rail and the operating point settled there. A single finger wider
than about 10 um is outside the range of the sg13_lv model: a 60 um finger
gave 6.5 uA where six 10 um fingers gave 61 uA, and a 20 um NMOS finger gave
192 uA where four 5 um fingers gave 152 uA. Every device now keeps its finger
width at or under 10 um (most at 5 um) through ``ng``.

Cascode too weak for the sink
-----------------------------

With 8 um PMOS cascodes the fold branches could carry about 37 uA, less than
the 40 uA NMOS sinks, so the common mode of INTP and INTN fell to VSS and
latched there. The cascodes are now 20 um wide, and their gate VBCP comes
from a replica driven from a 0.6 VDD divider (SREP), which holds the fold
nodes near 0.7 V at every supply.

Guard switch body effect
------------------------

With the injection switch between the injector and INTP, the PMOS switch
sat with its source well below VDD and its body effect left it too weak at
ss_cold. The switch now sits on the supply side of the injector, where its
source is at VDD.

Common-mode ringing
-------------------

With 30 pF on each integrator output, a 10 mV common-mode step at INTP and
INTN rang at about 12 MHz with a damping near 0.25, and the ringing reached
the differential output through the lag of the input pair's gate bias
(R_B times C_C). A 200 mV peak run still moved by about 0.5 mV (0.03 dB)
150 ns after its preset. The pairs' common-mode transconductance and the CMFB act in
parallel on the same capacitors, so the common-mode crossover sat close to
the fold, buffer and VMID poles. Doubling each averaging capacitor to 60 pF
brought the damping of the same step near 0.4. Degenerating the CMFB pair further
(6 kohm) was tried and made it worse, since VMID then moved 28 mV from
VCMREF.

Sink output conductance
-----------------------

At low levels the differential output reads less than the square law
predicts, as if about 3 to 5 mV were subtracted from VOUT (tt, DC drive of
the input gates: 2.8 mV for 6 mV of drive, 192 mV for 198 mV). The NMOS sinks
run at 0.19 to 0.33 V, and their currents differ by about 16 uS times the
voltage between INTP and INTN, which equals VOUT over 1.5. The error
current grows with u, so it acts as an offset of VOUT and the straight-line
fit of the linearity row absorbs most of it (0.16 dB at tt). Sinks four
times longer (w = 40 um, l = 4 um) did not change it. This is open: a
higher buffer gain (a smaller INTP to INTN voltage for the same VOUT) or a
cascoded sink are the candidates.

Bias start-up and power-good
----------------------------

The beta-multiplier reference started slowly while its start-up injector
drew from VDD; the injector now sinks from VBP to VSS. A large injector
overshot the reference at start-up, so it was shrunk to w = 0.5 um,
l = 1 um. The power-good delay varied too much over corners until the timer
was charged from a 1.5 um by 4 um mirror into 2.5 pF. At low supply PG
floated during the ramp, and a strong output NMOS now holds it low. The
VCMREF mirror was set one step too high (25 um) and is now 24 um.
