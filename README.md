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

The figures below come from one `signoff run signoff/raimatch.toml` of the
committed design, at the four corners of the specification (tt, ss_hot,
ss_cold, ff_cold), on the schematic with estimated wire loads. No layout is
drawn yet. Each worst figure names its corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| prbs_tt, prbs_2g: bit errors, 2 Gb/s through the 6 dB channel | 0 | 0 | every corner | met |
| prbs_1g: bit errors, 1 Gb/s | 0 | 0 | every corner | met |
| eye_2g: vertical eye at 2 Gb/s | at least 150 mV | 837 mV | ff_cold | met |
| eye_1g: vertical eye at 1 Gb/s | at least 200 mV | 379 mV | ff_cold | met |
| s11_2g: Sdd11 to 2 GHz | at most -10 dB | -18.7 dB | ss_hot, 2 Gb/s | met |
| s11_4g: Sdd11 to 4 GHz (stretch) | at most -10 dB | -15.9 dB | ss_hot, 2 Gb/s | met |
| 2 kV HBM, CTLE gate-to-source, PS NS PD ND | at most 3.6 V | 1.53 V | ss_cold, PS | met (own rows, see below) |
| 2 kV HBM, VDD to VSS, PS NS PD ND | at most 3.6 V | 1.99 V | ss_cold, ND | met (own rows, see below) |
| 4 kV HBM, gate-to-source and VDD to VSS (stretch) | at most 3.6 V | 1.95 V and 2.24 V | ss_cold | met (own rows) |
| psr: 100 MHz ripple at the output, worst of 30 seeds | at most -30 dB | -28.6 dB | ss_cold, 2 Gb/s, seed 13 | missed, pending |
| power_2g: power at 2 Gb/s | at most 22 mW | 14.7 mW | tt | met |
| power_1g: power at 1 Gb/s | at most 11 mW | 7.29 mW | tt | met |
| ring: overshoot at the largest input | at most 10% | 8.0% | ss_hot, 1 Gb/s | met |
| ramp: clamp current in a 10 us power-up ramp | at most 1 mA | 0.37 uA | ss_hot | met |
| offset: input-referred offset, sigma of 30 seeds (reported) | none | 7.6 mV | tt | reported |
| model_peak_2g, model_peak_1g | at most 1 dB | | | not built, pending |

The locked HBM rows cannot be judged as written, because signoff refuses a
deck that never uses the corner's supply and the locked rows give no reason
for it. The zap is made on the unpowered IP, so the configuration carries own
rows (`unpowered_hbm_*`) with the same figures, limits and conditions and that
reason, and the locked rows stand in `signoff/pending` with a `tool:` reason.
The main job (`make`) writes its plots of the eye and S11 at tt to
`doc/plots/`.

## 2. Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff` on the path). Both
install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | Main job: the drawn core, then the 2 Gb/s PRBS7 eye and the differential S11 at tt, with plots written to `doc/plots` |
| `make layout` | The drawn core, `build/layout/rx_core.gds`, and its strap resistances, `build/layout/rx_core_straps.spice` |
| `make check` | The drawn core, the tests of `tests/`, then `signoff run` on every configuration in `signoff/`, then the pending list |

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
| `layout/` | `rx_core.py`, the klayout.db script that draws the core and writes its strap resistances |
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
