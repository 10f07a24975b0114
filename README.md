# ALMOS

ALMOS is a true-RMS RF power detector macro for IHP SG13G2 (sg13_lv devices, 1.2 V). It takes a 50 ohm input at 1 to 3 GHz, from 20 to 200 mV peak, and gives a differential DC output proportional to the input's RMS voltage, whatever the signal's crest factor. It is meant for the power-control loop of a transmitter.

The input drives one gate of a tail-less NMOS pair. A matched pair, driven symmetrically by the output, feeds back. Both pairs sink their drain currents into the fold nodes of a fully differential folded-cascode integrator, which charges the averaging capacitors until the two mean currents are equal. The loop then holds the reference pair's gate voltage difference at the input's RMS value times √2, so VOUT = OUTP − OUTN = G0 · V_peak for a CW tone. Two two-stage Miller buffers with a gain of 1.5 copy the integrator outputs to OUTP and OUTN. The pairs' common current is taken up by a common-mode feedback that steers the PMOS sources.

```
             C_C                     FOLDI  +----------------------+  INTN   +--------+
 RFIN --+---||---+-- GA --+         +------>|                      |-------->| buffer |--+---- OUTN
        |        |        |  input  |       |   folded-cascode     |         +--------+  |
      50 ohm    R_B       +--pair---+       |   integrator         |                     |
        |        |        |  (GA,GB)        |   60 pF per side,    |  INTP   +--------+  |
       VSS     VMID  GB --+                 |   hold switch,       |-------->| buffer |--|--+- OUTP
                 ^                  +------>|   sign guard         |         +--------+  |  |
                 |         FOLDR    |       +----------------------+                     |  |
                 |                  |              ^ VGP                                 |  |
                 |       reference pair            |                                     |  |
                 |       (OUTP, OUTN) <------------|-------------------------------------+--+
                 |                              +------+
                 +--- midpoint of OUTP, OUTN -->| CMFB |<-- VCMREF (bias)
                                                +------+
 TEST, CODE[5:0] --> test DAC --> GA, GB (isolated while TEST is low)
```

## Results

The first cut is simulated on its schematic with estimated wire loads. Only the squarers and the fold devices are drawn so far, each cell with its own sign-off configuration (see Squarer layout and Fold layout), so no figure below comes from an extracted layout. G0, the nominal conversion gain, is 0.83 V per volt of CW peak from the 50 ohm source (the typical schematic at 100 mV peak and 2 GHz, rounded).

All figures come from one `signoff run` of commit 659cb2f (the CI run in a clean clone, schematic view with estimated wire loads). Worst is over the corners that the row names.

| row | limit | worst | corner | state |
|---|---|---|---|---|
| linearity, five levels 20 to 200 mV peak, 2 GHz | at most 1 dB | 0.68 dB | ff_hot | met (tt 0.04 dB) |
| flatness, 1 to 3 GHz at 100 mV peak | at most 1 dB | 0.14 dB | ss_cold | met |
| transfer against G0, tt | within 0.5 dB | 0.00 dB | tt | met |
| transfer against G0, every corner | within 1 dB | −1.46 dB | ff_hot | missed (ss_cold +0.60 dB) |
| two tones 10 MHz apart against CW, 100 mV peak | at most 0.5 dB | 0.04 dB | tt | met |
| noise 1 kHz to 1 MHz at 20 mV peak, input-referred | at most 1 mV rms | 0.62 mV rms | tt | met |
| mismatch at 200 mV peak, 20 samples at each corner | at most 1 dB | 3.49 dB | ff_hot, sample 16 | missed (ss_cold 1.04 dB, tt 0.93 dB) |
| supply current | at most 1.2 mA | 0.84 mA | tt | met |
| loop phase margin at 200 mV peak | at least 50° | 82° | ss_cold | met |
| buffer phase margin | at least 60° | 66° | ff_hot | met |
| common-mode phase margin, no input and 200 mV peak | at least 50° | 54° | ss_cold | met |
| start-up settling, worst of four cases | at most 20 us | 6.99 us | ss_cold | met (tt 6.88 us, ff_hot 6.63 us) |
| model agreement, sequencer, flow | | not built | | open |

The start-up row runs power-up, recovery from either rail and recovery from 0 dBm, each at 20 mV peak. From both rails the loop returns to the positive branch at every corner, and at tt it settles at 11.47 and 11.48 mV against 11.61 mV after power-up (20 mV peak at a 100 MHz carrier). The planted fault that removes the start-up hold switch is not caught by that row and is listed as a miss.

Rows that are not met, and the parts not built yet, are listed in `signoff/pending`.

## Use

Simulate the detector at the typical corner and print its transfer (VOUT at the five levels, 2 GHz):

    make transfer

Run the tests (the measurement code's unit tests, then the whole sign-off):

    make test

`.ci/run` installs what is missing and runs the same command.

## Requirements

- `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with pytest.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; almos.spice is the top level |
| benches/ | ngspice decks for the benches without RF |
| tools/ | RF benches, with secant presets and the start-up cases (rfbench.py), and the measurement code (rfmeas.py) |
| tests/ | unit tests of the measurement code, test cases, planted faults |
| layout/ | KLayout script that draws the squarers and the fold devices, and the step that gives the squarers' extracted netlist its rfmode |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, operating point, design notes and run records |
