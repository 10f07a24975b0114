# ALMOS

ALMOS is a true-RMS RF power detector macro for IHP SG13G2 (sg13_lv devices, 1.2 V). It takes a 50 ohm input at 1 to 3 GHz, from 20 to 200 mV peak, and gives a differential DC output proportional to the input's RMS voltage, whatever the signal's crest factor. It is meant for the power-control loop of a transmitter.

The input drives one gate of a tail-less NMOS pair. A matched pair, driven symmetrically by the output, feeds back. Both pairs sink their drain currents into the fold nodes of a fully differential folded-cascode integrator, which charges the averaging capacitors until the two mean currents are equal. The loop then holds the reference pair's gate voltage difference at the input's RMS value times √2, so VOUT = OUTP − OUTN = G0 · V_peak for a CW tone. Two two-stage Miller buffers share one feedback network, with a differential gain of 3 and a common-mode gain of 1.2, and drive OUTP and OUTN. Each fold node is fed by a large fixed PMOS source mirrored from the bias and a small one that the common-mode feedback steers, which takes up the pairs' common current.

```
             C_C                     FOLDI  +----------------------+  INTN   +--------+
 RFIN --+---||---+-- GA --+         +------>|                      |-------->| buffer |--+---- OUTN
        |        |        |  input  |       |   folded-cascode     |         +--------+  |
      50 ohm    R_B       +--pair---+       |   integrator         |                     |
        |        |        |  (GA,GB)        |   80 pF per side,    |  INTP   +--------+  |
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
 LAW ----------------> law-check current --> FOLDI, FOLDR (test mode only)
```

## Results

The squarers and the integrator's fold devices are drawn, and every bench simulates their extracted netlists (each cell also has its own sign-off configuration, see the layout page). The other blocks are simulated from their schematics with estimated wiring between the blocks, so each figure below is of that mixed view: extracted core, schematic rest. G0, the nominal conversion gain, is 0.905 V per volt of CW peak from the 50 ohm source (the typical schematic at 100 mV peak and 2 GHz, rounded).

Every row below comes from the CI run of commit 92f07ed (`signoff run signoff/almos.toml` in a clean clone), except the three phase-margin rows, which come from the CI run of 08a3839. The view is the extracted squarers and fold devices with the rest from the schematic ("mixed"), or the real-number model fitted to that view ("model"). Worst is over the corners that the row names. The datasheet (doc/datasheet.rst) gives each figure's least, typical and greatest value.

| row | limit | worst | corner | view | run | state |
|---|---|---|---|---|---|---|
| linearity, five levels 20 to 200 mV peak, 2 GHz | at most 1 dB | 0.20 dB as read | not named | mixed | CI 92f07ed | met as read (tt 0.05 dB, ss_cold 0.19 dB, ff_hot 0.20 dB); 20 mV peak read on the common-mode ring-down, 0.19 to 0.26 dB high (signoff/pending, lin-20mv-reading); intercept −0.13, +0.28 and −0.38 mV at tt, ss_cold and ff_hot |
| flatness, 1 to 3 GHz at 100 mV peak | at most 1 dB | 0.12 dB | tt | mixed | CI 92f07ed | met |
| transfer against G0, tt | within 0.5 dB | +0.01 dB | tt | mixed | CI 92f07ed | met |
| transfer against G0, every corner | within 1 dB | −0.49 dB | ff_hot | mixed | CI 92f07ed | met (ss_cold +0.47 dB) |
| two tones 10 MHz apart against CW, 100 mV peak | at most 0.5 dB | 0.12 dB | tt | mixed | CI 92f07ed | met |
| noise 1 kHz to 1 MHz at 20 mV peak, input-referred | at most 1 mV rms | 0.42 mV rms | tt | mixed | CI 92f07ed | met |
| mismatch at 200 mV peak, 20 samples at each corner | at most 1 dB | 1.14 dB | ff_hot, sample 16 | mixed | CI 92f07ed | missed, 1 of 60 samples (tt 0.43 dB, ss_cold 0.59 dB); four attempts in the design notes |
| supply current | at most 1.2 mA | 1.09 mA | tt | mixed | CI 92f07ed | met |
| loop phase margin at 200 mV peak | at least 50° | 62.6° | ss_cold | mixed | CI 08a3839 | met |
| buffer phase margin, difference and common mode, biased by the bias block | at least 60° | 70.5° | ff_hot | mixed | CI 08a3839 | met; common mode is the worse at each corner (tt 78.9°, ss_cold 85.7°) |
| common-mode phase margin, no input and 200 mV peak | at least 50° | 51.1° | ss_cold | mixed | CI 08a3839 | met |
| start-up settling, worst of four cases | at most 20 us | 4.82 us | ss_cold | mixed | CI 92f07ed | met (tt 4.24 us, ff_hot 4.40 us) |
| model against transistors, five levels | at most 0.3 dB | 0.38 dB | ff_hot, 20 mV peak | model and mixed | CI 92f07ed | missed at ff_hot (tt 0.21 dB, ss_cold 0.13 dB); the transistors' 20 mV reading is taken on the common-mode ring-down (pending) |
| model conformance, 10 to 200 mV peak (stretch) | at most 1 dB | 0.63 dB | ss_cold | model | CI 92f07ed | met |
| model, 16 tones against CW at 70 mV peak (stretch) | at most 0.5 dB | 0.59 dB | ss_cold | model | CI 92f07ed | missed at tt and ss_cold, tones 200 kHz apart, which the loop follows |
| model's systematic offset between the pairs | within ±25 uV | −2.18 uV | tt | model parameters | CI 92f07ed | met |
| test mode, codes 16, 28 and 63 against code 50 | within ±0.25 dB | −0.13 dB | ff_hot, code 16 | mixed | CI 92f07ed | met; codes 5 and 9 read −0.69 and −0.28 dB at tt, not judged |
| test mode, square-law check spread | at most 10 % | 7.7 % | ss_cold | mixed | CI 92f07ed | met |
| test mode, gates' common mode at codes 5 and 50 | within ±10 uV | +2.04 uV | ss_cold | mixed | CI 92f07ed | met |
| test mode, sequence read back, DONE, branch | 0 errors, DONE | 0 | every corner | mixed with the sequencer in Icarus | CI 92f07ed | met |
| sequencer bench around the model, failures | 0 | 0 | | logic and model | CI 92f07ed | met |
| sequencer reset test, unknown outputs | 0 | 0 | | logic | CI 92f07ed | met |
| sequencer through the stock flow: route violations, slack slow / fast | 0, at least 0 ns | 0; 0.42 / 0.18 ns (hold) | | routed | CI 92f07ed | met |

Figures that no row judges come from make targets on the schematic: the saturation margins and the gate divider from `make op` on 974b70c (operating-point page), the crossing corners from `make crossings` on 974b70c.

The drawn cells' substrate ties meet the kit's latch-up rule LU.b at every part of their N+ Activ, which the kit's deck judges only per shape: the farthest point is 11.00 um from a tie in the fold cell and 5.50 um in the squarers, against 20 um (`make ties` on 5860c9f, layout page). The drawn cells' own rows, each on its extracted cell alone: the squarers' square-law error at 2 GHz is −0.058 dB at worst, at tt, against ±0.25 dB (signoff/almos_squarers.toml, SIGNOFF PASS), and the fold devices' match is 0.541 uA of one sigma at ss_cold against 0.5 uA (0.444 uA at ff_hot) (signoff/almos_fold.toml, SIGNOFF OPEN), both in the same CI run.

The start-up row runs power-up, recovery from either rail and recovery from 0 dBm, each at 20 mV peak; every case must settle where the power-up case does. Four planted faults are listed in signoff/almos.toml: the sign guard's inputs swapped (caught by the startup row), a 0.1 um slip in one sink's degeneration resistor (caught by the model's offset row), the sequencer's clear left out of its sensitivity list (caught by the reset test), and the start-up hold switch left out, which the startup row no longer catches since the test DAC stopped leaking into VMID; it stands in signoff/pending as a listed miss. The drawn cells carry a layout fault each in their configurations (an LVS fault in the squarers, a DRC fault in the fold cell). The fold cell has a second, the strip of substrate ties between its sink rows left out, which the unit tests apply and the tie check catches.

Rows that are not met, and the parts not built yet, are listed in `signoff/pending`.

## Use

Simulate the detector at the typical corner and print its transfer (VOUT at the five levels, 2 GHz):

    make transfer

Run the tests (the measurement code's unit tests, the drawn cells' GDS and extracted netlist, the tie check of the drawn cells, then the sign-off of every configuration):

    make test

`.ci/run` installs what is missing and runs the same command.

Other targets: `make model` (the model bench at tt), `make sequencer` (the sequencer's testbench and reset test), `make flow` and `make flow-picture` (the sequencer through the stock OpenROAD flow and its picture), `make testdac-mismatch` (the test DAC's code ratios over 30 mismatch samples), and `make datasheet` (the datasheet's plots, from the last sign-off run of signoff/almos.toml). The datasheet is doc/datasheet.rst.

## Requirements

- `signoff`, the project's sign-off tool. Each configuration in signoff/ ends in a verdict line, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- KLayout's Python module (`$PYTHON_EXE`) for the layout script, and Magic and Netgen, which signoff runs for extraction and LVS.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Icarus Verilog 13 (the sequencer's benches, the model, and the sequencer inside ngspice through d_cosim), Yosys with read_slang, and OpenROAD-flow-scripts in `$FLOW_HOME` with the ihp-sg13g2 platform.
- Python 3 with pytest and matplotlib.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; almos.spice is the top level |
| benches/ | ngspice decks for the benches without RF, the test-mode deck with the sequencer, and the sequencer's SystemVerilog testbench and reset test |
| rtl/ | the test-mode sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model of the macro and its testbench |
| flow/ | the sequencer's run through the stock OpenROAD flow |
| tools/ | RF benches, with secant presets and the start-up cases (rfbench.py), the measurement code (rfmeas.py), the model bench and its fit (model_bench.py, modelfit.py), the sequencer and flow benches, and the datasheet's plots (datasheet.py) |
| tests/ | unit tests of the measurement code and the tie check, test cases, planted faults |
| layout/ | KLayout script that draws the squarers and the fold devices, the tie check of their substrate ties, and the step that gives the squarers' extracted netlist its rfmode |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, operating point, design notes and run records |
