# raimatch

raimatch is one lane of a 100 ohm differential receiver front end on SKY130
for a 2 Gb/s chip-to-chip link. Each pad feeds an artificial 50 ohm line made
of four ESD segments and five lumped line sections, which hides the
segments' capacitance up to about 30 GHz. The line ends in a res_high_po
termination, whose centre tap is filtered from VDD, and in the gates of a
source-degenerated CTLE. A three-stage CML limiter drives 30 fF per side. An
offset-cancellation loop low-passes the limiter output and feeds a small
differential current back into the CTLE sources, which centres the whole chain
and keeps VDD ripple out of the output. An RC-triggered clamp protects VDD to
VSS, and a current mirror fed by a 50 uA reference sets every tail. SPEED low
selects a 1 Gb/s low-power mode, which halves every tail and switches in more
CTLE peaking.

```
           L/2        L          L          L         L/2
  PADP ---LLL---+---LLL---+---LLL---+---LLL---+---LLL---+---- INP ---+
                |         |         |         |         |            |
  [ core       S1        S2        S3        S4     RTERM 50   CTLE pair ]
                                                        |            |
                                                  CT (filtered    CTLE --> LIM1 -> LIM2 -> LIM3 --> OUTP/OUTN
                                                   from VDD)        ^                       |    30 fF each side
                                                                    +---- offset loop <-----+
  PADN  (mirror image of PADP)
  Sk    ESD segment: nfet_01v8 to VSS and pfet_01v8 to VDD, gates off
  CLAMP RC trigger, three inverters, 5000/0.18 um nfet_01v8, rail decoupling
  BIAS  IREF mirror and SPEED decode, VBN and VBC to every tail
```

The input must be AC-coupled, or driven by a transmitter that sets its own
common mode at VDD and draws no DC current through the termination. The
centre tap is fed from VDD through about 1.2 kohm with 3.6 pF to VSS, so the
common-mode input impedance is 1224 ohm at DC and 306 ohm at 100 MHz (`s11`
bench, tt, schematic, before the core was drawn). A DC-coupled CML transmitter that
sinks 4 to 8 mA through the termination would pull the pads towards ground.

The offset loop's filter is about 410 kohm and 11 pF a side (3.9 to 5.1 us
over the corners), and the closed loop's corner is at most 348 kHz
(`loop` bench, ss_cold, 2 Gb/s, schematic). Over the longest run of PRBS7 at
1 Gb/s (seven equal bits) the loop droops the signal by at most 1.2%
(ss_cold), taken from the measured unity-gain frequency. The residual output
offset over the 30 psr seeds has a standard deviation of 16 to 19 mV at
2 Gb/s (largest 36 mV, ss_hot) and 7 to 8 mV at 1 Gb/s (largest 18 mV),
against 156 mV without the loop (`psr` at the four corners, extracted core). The input-referred offset
is reported and not trimmed. At ff, 105 C and 1.62 V the loop has too little
gain at 1 Gb/s to centre the chain (section 1.2).

## 1. Results

The figures below come from one `signoff run signoff/raimatch.toml`, the CI
run of commit b8f2093 on a clean clone (9.7 minutes on 8 cores), at the four corners of the
specification (tt, ss_hot, ss_cold, ff_cold). The drawn core (rx_core, with
the ESD segments, the termination and the CTLE input pair) is simulated from
its Magic extraction, with the strap resistances that the layout script
computes (section 1.1). The other blocks are schematics with estimated wire
loads, which is why signoff labels each row "on the schematic". Each worst
figure names its corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| prbs_tt, prbs_2g: bit errors, 2 Gb/s through the 6 dB channel | 0 | 0 | every corner | met |
| prbs_1g: bit errors, 1 Gb/s | 0 | 0 | every corner | met |
| eye_2g: vertical eye at 2 Gb/s | at least 150 mV | 831 mV | ff_cold | met |
| eye_1g: vertical eye at 1 Gb/s | at least 200 mV | 381 mV | ff_cold | met |
| s11_2g: Sdd11 to 2 GHz | at most -10 dB | -14.7 dB | ss_hot, 2 Gb/s | met |
| s11_4g: Sdd11 to 4 GHz (stretch) | at most -10 dB | -11.5 dB | ss_hot, 2 Gb/s | met |
| 2 kV HBM, CTLE gate-to-source, PS NS PD ND | at most 3.6 V | 2.77 V | ss_cold, PS | met |
| 2 kV HBM, VDD to VSS, PS NS PD ND | at most 3.6 V | 1.98 V | ss_cold, ND | met |
| 4 kV HBM, gate-to-source (stretch) | at most 3.6 V | 4.41 V | ss_cold, PD | missed (stretch) |
| 4 kV HBM, VDD to VSS (stretch) | at most 3.6 V | 2.30 V | tt, PS | met |
| psr: 100 MHz ripple at the output, worst of 30 seeds | at most -30 dB | -37.9 dB | ss_cold, 2 Gb/s, sample 29 | met |
| loop_stability: offset loop phase margin | at least 60 deg | 95.4 deg | ss_cold, 2 Gb/s | met |
| power_2g: power at 2 Gb/s | at most 22 mW | 15.3 mW | tt | met |
| power_1g: power at 1 Gb/s | at most 11 mW | 8.41 mW | tt | met |
| ring: overshoot at the largest input | at most 10% | 6.95% | ss_hot, 1 Gb/s | met |
| ramp: clamp current in a 10 us power-up ramp | at most 1 mA | 0.37 uA | ss_hot | met |
| offset: input-referred offset, sigma of 30 seeds (reported) | none | 8.6 mV | tt | reported |
| core_area: drawn core (reported) | none | 14,898 um2 | | reported |
| model_peak_2g: model against transistors, peaking at 1 GHz | at most 1 dB | 0.081 dB | ss_cold | met |
| model_peak_1g: model against transistors, peaking at 500 MHz | at most 1 dB | 0.275 dB | ss_hot | met |
| conductance: ladder against the segments lumped on the pad (reported) | none | 0.222 | ff_cold, ND | reported |

The own rows of the configuration hold the bench channel and the HBM rest
state. The channel's loss is 1.249, 6.003 and 10.236 dB at 0.1, 1 and 2 GHz
against a stated 3 sqrt(f/1 GHz) + 3 (f/1 GHz) dB, and its impedance stays
within 1.2% of 100 ohm differential from 100 MHz to 4 GHz. Before each zap,
VDD to VSS and IREF sit below 1e-17 V.

The HBM zap is made on the unpowered IP, and its rows say so in their
reason. The source peaks at 1.30 A at 2 kV and 2.60 A at 4 kV into the
bench's own short, with a 2 ns rise. The run lasts 4 us, past the clamp's
release at about 1 us. Against the schematic without straps (1.53 V and
1.99 V at 2 kV, 1.95 V at 4 kV), the straps raise the gate-to-source peaks,
because each segment's diodes have about 3.8 ohm in series, most of it the
kit's contact resistance. The 4 kV stretch gate-to-source row is missed by
every zap at every corner (3.88 to 4.41 V). More contacts on the ESD drains
and body ties are the way to recover it, at some cost in line capacitance.
The main job (`make`) writes its plots of the eye and S11 at tt, and a
picture of the drawn core, to `doc/plots/`.

### 1.1 Drawn core

`make layout` runs `layout/rx_core.py`, which draws the core with klayout.db
into `build/layout/rx_core.gds` and writes the strap resistances to
`build/layout/rx_core_straps.spice`, which `ip/raimatch.spice` includes.
`signoff/rx_core.toml` signs it off: DRC (KLayout and Magic's full rules, 0
errors each), LVS (491 devices and 16 ports match) and the s11 rows on the
extraction. The picture is `doc/plots/rx_core_layout.png`.

- 132 x 112.86 um (14,898 um2), symmetric about the vertical axis. Each side
  has a column of four ESD segments, segment 1 at the top; the pfet block, in
  an n-well with an n+ ring to VDD, sits by the line lands at the outer edge,
  and the nfet block, in a p+ ring to VSS, 8 um further in. On the axis, from
  the bottom: the pair's buses, the pair (D ABBAABBA D, units of two 5/0.15 um
  fingers, dummies tied to VSS), the inp and inn buses (twisted at the axis so
  that the nets mirror each other), the six legs P N P | N P N, the two
  30 x 30 um MIM capacitors and the centre-tap resistor.
- Magic extracts each 5 um finger as a device of its own, so a segment is 24
  nfets and 36 pfets of 5/0.18 um, each with its own body network, as many as
  the schematic's 5 um instances. Each line node carries 61 fF of wiring (32 fF
  to VDD, 29 fF to VSS) besides the devices.
- Line straps and rails are sized for the 2.6 A of a 4 kV zap, at 2e7 A/cm2
  (72 mA/um of met1 and met2, 169 of met3 and met4, 252 of met5); the script's
  notes give the reasoning.

The s11 rows of `signoff/rx_core.toml` in the same CI run give the
following return loss on the extracted core.

| s11 on the extraction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| s11_2g, 2 Gb/s mode | -19.1 dB | -14.7 dB | -16.6 dB | -21.0 dB |
| s11_2g, 1 Gb/s mode | -19.1 dB | -14.8 dB | -16.6 dB | -20.8 dB |
| s11_4g, 2 Gb/s mode (stretch) | -15.4 dB | -11.5 dB | -13.2 dB | -20.3 dB |
| s11_4g, 1 Gb/s mode (stretch) | -15.6 dB | -11.6 dB | -13.4 dB | -20.3 dB |

Strap resistances (design-review case S4), nominal, from the drawn sizes: a
segment's line strap 0.05 ohm of metal to the pfet drains and 0.11 ohm to the
nfet drains, plus 2.38 and 1.19 ohm of via and contact cuts down to the
diffusion; body ties and ring bars 0.67 ohm (VDD) and 2.32 ohm (VSS); the met5
rails 0.08 to 0.21 ohm (VDD) and 0.08 to 0.23 ohm (VSS) down to the core's
pins. The bench puts the larger of each segment's two paths, 3.70 to 3.85 ohm,
between the line node and the core, and 0.09 ohm on each rail from the core to
the clamp, which is taken to sit 100 um below the core.

### 1.2 Crossings

`make crossings` runs each block's shortest bench once, outside CI, at three
crossings that the specification's ranges allow: ff at 105 C and 1.62 V with
passives low (ff_hot_low), ss at -40 C and 1.62 V with passives low
(ss_rc_low), and ff at -40 C and 1.98 V with passives high (ff_rc_high). The
corners are defined in `benches/crossings.toml`, which includes the sign-off
configuration and stays outside `signoff/`. Every block runs from its
schematic there, the core included. The figures are in
`doc/records/crossings.txt`, and the worst of each are given below.

| Block and bench | Worst figure | Where |
|---|---|---|
| rx_core, `s11` | Sdd11 to 2 GHz -21.8 dB, common-mode impedance 1017 to 1368 ohm at DC | ss_rc_low |
| ctle, `ctle_ac` | 4.84 dB of peaking at 1 GHz, pair 0.41 V above VDSAT | ss_rc_low, ff_hot_low |
| limiter and bias, `limiter_headroom` | tail 50.3 mV above VDSAT | ss_rc_low, 1 Gb/s |
| clamp, `ramp` | 28.9 uA in the 10 us ramp | ff_hot_low |
| offset_loop, `loop` | no unity-gain crossing (DC gain -2.5 dB) | ff_hot_low, 1 Gb/s |

The loop case is listed in `signoff/pending`. At that crossing psr is
-42.1 dB, and the eyes are 563 mV at 2 Gb/s and 225 mV at 1 Gb/s with no
errors (`signoff sim benches/crossings.toml eye2g` and `eye1g --corner
ff_hot_low`, extracted core). The 1 Gb/s eye has the least margin of any run
so far.

### 1.3 Logic and planted faults

The specification asks for no logic. SPEED is decoded by one
transistor-level inverter in the bias cell, so the IP has no RTL, no
OpenROAD flow and no logic fault.

The planted faults are patches under `tests/faults/` that signoff applies to
a copy of the project, each listed in a configuration.

| Fault | Slip | Caught by |
|---|---|---|
| `core_nfet_drains_off_line` | the line strap drawn from the pfet drains alone, leaving the nfet drains off the line | LVS of `signoff/rx_core.toml` |
| `loop_gates_swapped` | the offset loop's filtered outputs wired to the wrong sides of its pair | `loop_stability` (-84.6 deg at ss_cold) |
| `ctle_switch_on_speed` | the CTLE's peaking switch driven by SPEED instead of SPEEDB | own row `model_switch_rise` (-1.00 dB at tt) |
| `segment_pfet_one_instance` | a segment's pfet instances merged into one device | not caught since the core is drawn, listed miss |
| `segment_pfet_no_junction` | the ESD pfets' drain junction areas left out | not caught, listed miss |

The datasheet is `doc/datasheet.rst`.

## 2. Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff` on the path). Both
install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | Main job: the drawn core, then the 2 Gb/s PRBS7 eye and the differential S11 at tt, with plots written to `doc/plots` |
| `make model` | The Verilog-A model `model/raimatch_rx.va`, compiled by OpenVAF into `build/model/raimatch_rx.osdi` |
| `make layout` | The drawn core, `build/layout/rx_core.gds`, and its strap resistances, `build/layout/rx_core_straps.spice` |
| `make check` | The drawn core, the tests of `tests/`, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make crossings` | Outside CI: each block's shortest bench at the crossing corners, recorded in `doc/records/crossings.txt` |
| `make records` | Outside CI: the design-support benches at the four corners, recorded in `doc/records/` |
| `make margins` | Outside CI: the margin records, `doc/records/margin_*.txt` |
| `make datasheet` | Outside CI: the datasheet's bench runs and plots, written to `doc/plots/` |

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
| `model/` | `raimatch_rx.va`, the Verilog-A model of the CTLE, the limiter and the offset loop |
| `tools/` | PRBS stimulus, channel fit, eye, S11, model fit, ladder conductance and plot scripts |
| `tests/` | pytest tests of the tools, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failure log, records and plots |

The design follows two documents, cited by title: "Distributed ESD Protection
for High-Speed Integrated Circuits" (IEEE Electron Device Letters, 2000),
sections II and IV, for the segmented line, and "Electrostatic Discharge
Protection Circuit Design in Deep Sub-Micron Technology for Automotive
Application" (M.Sc. thesis, 2018), sections 2.2 and 2.3.1, for the PS, NS, PD
and ND zaps and the human body model.
