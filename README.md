# raimatch

raimatch is one lane of a 100 ohm differential receiver front end on SKY130
for a 2 Gb/s chip-to-chip link. Each pad feeds an artificial 50 ohm line made
of four ESD segments and five lumped line sections, which hides the
segments' capacitance up to about 30 GHz. The line ends in a res_high_po
termination, whose centre tap is filtered from VDD, and in the gates of a
source-degenerated CTLE. A three-stage CML limiter drives 30 fF per side. An
RC-triggered clamp protects VDD to VSS, and a current mirror fed by a 50 uA
reference sets every tail. SPEED low selects a 1 Gb/s low-power mode, which
halves every tail and switches in more CTLE peaking.

```
           L/2        L          L          L         L/2
  PADP ---LLL---+---LLL---+---LLL---+---LLL---+---LLL---+---- INP ---+
                |         |         |         |         |            |
  [ core       S1        S2        S3        S4     RTERM 50   CTLE pair ]
                                                        |            |
                                                  CT (filtered    CTLE --> LIM1 -> LIM2 -> LIM3 --> OUTP/OUTN
                                                   from VDD)                                 30 fF each side
  PADN  (mirror image of PADP)
  Sk    ESD segment: nfet_01v8 to VSS and pfet_01v8 to VDD, gates off
  CLAMP RC trigger, three inverters, 5000/0.18 um nfet_01v8, rail decoupling
  BIAS  IREF mirror and SPEED decode, VBN and VBC to every tail
```

## 1. Results

RESULTS

## 2. Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff` on the path). Both
install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | Main job: the 2 Gb/s PRBS7 eye and the differential S11 at tt, with plots in `build/plots` |
| `make check` | The tests of `tests/`, then `signoff run` on every configuration in `signoff/`, then the pending list |

`.ci/run` installs what CI needs and calls `make check`.

The project needs `signoff`, the sign-off command of this machine (`signoff
help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of rows and parts not yet met or built.

## 3. Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the top level `raimatch.spice` |
| `benches/` | ngspice testbenches, one a figure group |
| `tools/` | PRBS stimulus, eye, S11 and plot scripts |
| `tests/` | pytest tests of the tools, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings and the design failure log |

The design follows two documents, cited by title: "Distributed ESD Protection
for High-Speed Integrated Circuits" (IEEE Electron Device Letters, 2000),
sections II and IV, for the segmented line, and "Electrostatic Discharge
Protection Circuit Design in Deep Sub-Micron Technology for Automotive
Application" (M.Sc. thesis, 2018), sections 2.2 and 2.3.1, for the PS, NS, PD
and ND zaps and the human body model.
