# raimatch

raimatch is one lane of a 100 ohm differential receiver front end on SKY130
for a 2 Gb/s chip-to-chip link. Each pad feeds an artificial 50 ohm line made
of four ESD segments and five lumped line sections, which hides the
segments' capacitance up to about 30 GHz. The line ends in a res_high_po
termination, whose centre tap is filtered from VDD, and in the gates of a
source-degenerated CTLE. A three-stage CML limiter drives 30 fF per side. An
offset-cancellation loop low-passes the limiter output and feeds a small
differential current back into the CTLE sources, which centres the whole chain
and keeps VDD ripple out of the output. A seven-bit trim DAC at the CTLE
sources takes out the chain's offset ahead of the loop. Its code is found by
the lane's calibration logic, a successive-approximation search through a
chopped comparator on the limiter outputs, each time the lane wakes or
changes speed. An RC-triggered clamp protects VDD to
VSS, a pair of anti-parallel diodes between the pads takes pin-to-pin zaps,
and a current mirror fed by a 50 uA reference sets every tail. SPEED low
selects a 1 Gb/s low-power mode, which halves every tail and switches in more
CTLE peaking. PD high powers the lane down.

```
           L/2        L          L          L         L/2
  PADP ---LLL---+---LLL---+---LLL---+---LLL---+---LLL---+---- INP ---+
                |         |         |         |         |            |
  [ core       S1        S2        S3        S4     RTERM 50   CTLE pair ]
                                                        |            |
                                                  CT (filtered    CTLE --> LIM1 -> LIM2 -> LIM3 --> OUTP/OUTN
                                                   from VDD)        ^                       |    30 fF each side
                                                                    +---- offset loop <-----+
                                                                    |     (HOLD)            |
                                                                    +---- trim DAC          +--> [swap] comparator
                                                                              ^ CODE[6:0]              | CMP   ^ STROBE, SWAP
                                                                              +---- raimatch_cal <-----+-------+
                                                                                    CLK, PD, SPEED --> READY
  PADN  (mirror image of PADP)
  Sk    ESD segment: nfet_01v8 to VSS and pfet_01v8 to VDD, gates off
  CROSS anti-parallel p+/n-well diodes between PADP and PADN
  CLAMP RC trigger, three inverters, 5000/0.18 um nfet_01v8, rail decoupling
  BIAS  IREF mirror, SPEED and PD decode, VBN and VBC to every tail
  raimatch_cal  synthesised logic (sky130_fd_sc_hd), clock gated by PD
```

The input must be AC-coupled, or driven by a transmitter that sets its own
common mode at VDD and draws no DC current through the termination. The
centre tap is fed from VDD through about 1.2 kohm with 3.6 pF to VSS, so the
common-mode input impedance is 1225 ohm at DC and 242 ohm at 100 MHz (`s11`
bench, tt, extracted core, run by `make`). A DC-coupled CML transmitter that
sinks 4 to 8 mA through the termination would pull the pads towards ground.

The offset loop low-passes the limiter output through 500 kohm a side into
a Miller integrator, whose 9 pF feedback capacitors take the loop's DC gain
to 24.3 dB or more at every corner while its closed-loop corner stays at
most 351 kHz (`loop` bench, CI run of commit 106d8bf, extracted loop).
Before the trim, the residual output offset over the 30 psr seeds had a
standard deviation of 2.2 to 3.5 mV at 2 Gb/s (largest 8.5 mV, ss_hot) and
1.5 to 2.1 mV at 1 Gb/s (largest 6.3 mV), against 18 to 22 mV at 2 Gb/s with
the earlier loop (`psr`, CI runs of commits 106d8bf and 3461abf).

The trim takes the chain's offset out before the loop starts. The untrimmed
input-referred offset has a sigma of 7.39 mV at 2 Gb/s and 6.71 mV at
1 Gb/s over 30 seeds at tt (`offset`, CI run of section 1.11), and after
the trim and the loop the largest residual over the psr seeds at every
corner and speed is 0.064 mV (section 1.12).

The IP has the following ports.

| Port | Direction | Description |
|---|---|---|
| PADP, PADN | input | Differential line input, 100 ohm, common mode at VDD |
| OUTP, OUTN | output | Limiter output, CML, 30 fF load a side, parked at VDD in power-down |
| SPEED | input | CMOS level, high for 2 Gb/s, low for 1 Gb/s |
| PD | input | CMOS level, high for power-down |
| IREF | input | 50 uA reference current sunk from VDD. The host must stop it while PD is high, and the IP then holds the pin at VSS |
| CLK | input | CMOS level, 10 to 50 MHz. It must run from PD falling or a SPEED change until READY, and may stop once READY is high |
| READY | output | CMOS level, high while the trim holds a code found in the present mode. It falls at once on a SPEED change, with or without CLK |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 105 C |

## 1. Results

The figures below come from one `signoff run signoff/raimatch.toml`, the CI
run of commit 411a146 on a clean clone (section 1.11), at the four corners
of the specification (tt, ss_hot, ss_cold, ff_cold). Every drawn leaf block is simulated from its Magic extraction,
with the resistance that its layout script computes for its high-current
paths: the core (rx_core, with the ESD segments, the termination and the
CTLE input pair), the CTLE, the limiter, the bias, the offset loop and the
rail clamp (sections 1.1, 1.2 and 1.6). The pin-to-pin diodes (esd_cross),
the trim DAC and the calibration comparator, which are not drawn, and the
wiring between the cells are schematic estimates, which is why signoff
labels most rows "on the schematic". Each worst figure names
its corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| prbs_tt, prbs_2g: bit errors, 2 Gb/s through the 6 dB channel | 0 | 0 | every corner | met |
| prbs_1g: bit errors, 1 Gb/s | 0 | 0 | every corner | met |
| eye_2g: vertical eye at 2 Gb/s | at least 150 mV | 835.3 mV | ff_cold | met |
| eye_1g: vertical eye at 1 Gb/s | at least 200 mV | 385.2 mV | ff_cold | met |
| s11_2g: Sdd11 to 2 GHz | at most -10 dB | -16.1 dB | ss_hot, 2 Gb/s | met |
| s11_4g: Sdd11 to 4 GHz (stretch) | at most -10 dB | -15.6 dB | ss_hot, 2 Gb/s | met |
| 2 kV HBM, CTLE gate-to-source, PS NS PD ND | at most 3.6 V | 1.76 V | ss_cold, PS | met |
| 2 kV HBM, VDD to VSS, PS NS PD ND | at most 3.6 V | 2.16 V | ss_cold, ND | met |
| 4 kV HBM, gate-to-source, PS NS PD ND (stretch) | at most 3.6 V | 2.42 V | ss_cold, PS | met |
| 4 kV HBM, VDD to VSS (stretch) | at most 3.6 V | 2.47 V | ss_cold, ND | met |
| psr: 100 MHz ripple at the output, worst of 30 trimmed seeds | at most -30 dB | -34.9 dB | ss_cold, 2 Gb/s, seed 5 | met |
| loop_stability: offset loop phase margin | at least 60 deg | 91.5 deg | ss_cold, 2 Gb/s | met |
| power_2g: power at 2 Gb/s | at most 22 mW | 16.08 mW | tt | met |
| power_1g: power at 1 Gb/s | at most 11 mW | 9.11 mW | tt | met |
| ring: overshoot at the largest input | at most 10% | 6.38% | ss_hot, 1 Gb/s | met |
| ramp: current in the clamp's VDD strap in a 10 us power-up ramp | at most 1 mA | 21.7 uA | ff_cold | met |
| offset: untrimmed input-referred offset at 2 Gb/s, sigma of 30 seeds (reported) | none | 7.39 mV | tt | reported |
| core_area: drawn core (reported) | none | 17,454 um2 | | reported |
| model_peak_2g: model against transistors, peaking at 1 GHz | at most 1 dB | 0.124 dB | ss_hot | met |
| model_peak_1g: model against transistors, peaking at 500 MHz | at most 1 dB | 0.259 dB | ss_hot | met |
| conductance: ladder against the segments lumped on the pad, straps as wiring (reported) | none | 0.263 | ff_cold, ND | reported |

The own rows of the configuration hold the bench channel, the HBM rest
state, the pair's gate oxide in every zap, the pin-to-pin zaps, the noise
and sensitivity, the model's corner sets, the power-down mode (section 1.9)
and the offset loop's gain and corner (section 1.10). They are met in the same run,
except the stretch rows named below, which stand in `signoff/pending` as
goals not met.

| Own row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| hbm_vgd: 2 kV, gate-to-drain, PS NS PD ND | at most 3.6 V | 3.21 V | ss_cold, ND | met |
| hbm_p2p_vgs: 2 kV, PADP to a grounded PADN, both polarities, gate-to-source | at most 3.6 V | 2.83 V | ss_cold, PADP negative | met |
| hbm_p2p_vgd: 2 kV pin-to-pin, gate-to-drain | at most 3.6 V | 2.98 V | ss_cold, PADP negative | met |
| hbm4k_vgd: 4 kV, gate-to-drain (stretch) | at most 3.6 V | 4.30 V | ss_hot, ND | missed (stretch) |
| hbm4k_p2p_vgs: 4 kV pin-to-pin, gate-to-source (stretch) | at most 3.6 V | 3.98 V | ss_hot, PADP negative | missed (stretch) |
| hbm4k_p2p_vgd: 4 kV pin-to-pin, gate-to-drain (stretch) | at most 3.6 V | 3.99 V | ss_hot, PADP positive | missed (stretch) |
| hbm_supply_t0, hbm_iref_t0: VDD and IREF before each of the six zaps | at most 10 mV | 4.1e-16 V | every corner | met |
| cross_leakage: pin-to-pin diodes, lines at VDD and 100 mV apart (reported) | none | 1.39 nA | ss_hot | reported |
| cross_c_diff: their differential capacitance a side (reported) | none | 47.4 fF | ss_hot | reported |
| res_noise: one res_high_po's noise over sqrt(4kTR) | 0.9 to 1.1 | 1.000 | every corner | met |
| source_noise: the 50 ohm sources' output noise over 4kT 100 ohm through their gain | 0.98 to 1.02 | 0.9996 to 1.0001 | every corner | met |
| sensitivity_2g: 2 Gb/s, worst of 30 trimmed seeds (stretch) | at most 5 mV | 6.68 mV | ss_hot, seed 3 | missed (stretch) |
| sensitivity_1g: 1 Gb/s, worst of 30 trimmed seeds (stretch) | at most 5 mV | 5.01 mV | ss_hot, seed 9 | missed (stretch) |
| sensitivity_noise: its noise term, no mismatch (reported) | none | 6.57 mV | ss_hot, 2 Gb/s | reported |
| sensitivity_noise_eye: the same referred through the pulse response's eye opening (reported) | none | 6.10 mV | ss_hot, 2 Gb/s | reported |
| sensitivity_offset: its offset term, worst trimmed seed (reported) | none | 0.13 mV | tt, 1 Gb/s, seed 2 | reported |
| model_switch_rise: fitted 500 MHz peaking, 1 Gb/s less 2 Gb/s | at least -0.4 dB | -0.180 dB | ss_hot | met |
| model_set_match: committed model set against the fit | at most 0.05% | 0% | every corner | met |
| pd_current, s11_pd, wake_up, wake_errors, wake_settled | section 1.9 | 2.09 uA, -16.31 dB, 4.13 us, 0, 5.87 us | tt, ss_hot, ff_cold, every corner, ff_cold | met |
| trim, logic and calibration rows | section 1.12 | | | met (cal_code at its limit, 1 at ff_cold) |
| loop_gain, loop_unity | at least 6 dB, at most 500 kHz | 24.27 dB, 351.0 kHz | ss_hot 1 Gb/s, ss_cold 2 Gb/s | met |
| channel_loss_1g, _0g1, _2g, channel_impedance | section 2 of the datasheet | 6.003, 1.249, 10.236 dB, 1.17% | tt | met |

The HBM zaps are made on the unpowered IP, and their rows say so in their
reason. The source peaks at 1.30 A at 2 kV and 2.60 A at 4 kV into the
bench's own short, with a 2 ns rise, and the run lasts 4 us, past the
clamp's release at about 1 us. Zaps 1 to 4 are PS, NS, PD and ND on PADP.
Zaps 5 and 6 drive PADP positive and negative against a grounded PADN with
both rails floating, as JS-001 zaps pairs of non-supply pins. Every zap
prints the CTLE pair's gate-to-source, gate-to-drain and gate-to-VSS peaks
for both devices.

Contacting the segments for the pulse (section 1.1) brought each segment's
strap from 3.70 to 3.85 ohm down to 1.08 to 1.16 ohm, and the pin-to-pin
diodes (section 1.3) give the pad-to-pad zap a path of its own. At 2 kV
these took the gate-to-source peak from 2.77 to 1.76 V, the ND gate-to-drain
from 3.95 to 3.22 V and the pin-to-pin peak from 3.82 to 2.98 V (ss_cold,
the earlier figures from the hbm bench on the previous drawing, the later
ones from the CI run). At 4 kV the rail zaps' gate-to-source fell from 4.41 to
2.42 V, so both 4 kV stretch rows of the specification are now met. The
4 kV stretch rows on gate-to-drain in ND (4.30 V) and on the pin-to-pin zaps
(3.98 V) stay missed. In ND the pair's drain is held near VDD by its load
while its gate follows the pad, so gate-to-drain is the clamp's voltage plus
the nfet bank's drop. Meeting 3.6 V at 4 kV would take a lower clamp
voltage and a lower drop across the nfet bank, and neither was changed
beyond the bank's straps.
The pin-to-pin diodes are sized for that budget, not for the 4 kV current
(section 1.3). The gate-to-VSS peak, which no row holds, is 3.35 V at 2 kV
and 4.62 V at 4 kV in PS.

The main job (`make`) writes its plots of the eye and S11 at tt, and
pictures of the six drawn blocks, to `doc/plots/`.

### 1.1 Drawn core

`make layout` runs `layout/rx_core.py`, which draws the core with klayout.db
into `build/layout/rx_core.gds` and writes the strap resistances to
`build/layout/rx_core_straps.spice`, which `ip/raimatch.spice` includes.
`signoff/rx_core.toml` signs it off: DRC (KLayout and Magic's full rules, 0
errors each), LVS and the s11 rows on the extraction. The picture is
`doc/plots/rx_core_layout.png`.

- 144.68 x 120.64 um (17,454 um2), symmetric about the vertical axis. Each
  side has a column of four ESD segments, segment 1 at the top. The pfet
  block, in an n-well with an n+ ring to VDD, sits by the line lands at the
  outer edge, and the nfet block, in a p+ ring to VSS with an 8 um p+ tap pad
  on its inner side, 8 um further in. On the axis, from the bottom: the
  pair's buses, the pair (D ABBABAAB D, units of two 5/0.15 um fingers,
  dummies tied to VSS), the inp and inn buses, the six termination legs
  P N P | N P N, the two 30 x 30 um MIM capacitors and the centre-tap
  resistor. The input, source and drain buses all twist at the axis, so that
  each P net mirrors its N net.
- The pfet drains carry three licon columns (0.98 um stripes) and the nfet
  drains two (0.64 um), and the ring bars are 4 um tall and contacted all
  over. Magic extracts each 5 um finger as a device of its own, so a segment
  is 24 nfets and 36 pfets of 5/0.18 um, as many as the schematic's 5 um
  instances, whose junction areas equal the drawing's.
- Line straps and rails are sized for the 2.6 A of a 4 kV zap, at 2e7 A/cm2
  (`layout/primitives.py` gives the figures per um of each metal).

Each segment's strap resistance is computed from the drawn sizes at the
kit's nominal figures. The table below gives segment 1's paths, in ohm.

| Path | Before | Now |
|---|---|---|
| line strap to the pfet drains, with its cuts | 2.431 | 0.823 |
| line strap to the nfet drains, with its cuts | 1.299 | 0.697 |
| pfet body ties onto VDD | 0.675 | 0.211 |
| nfet body ties onto VSS | 2.320 | 0.327 |
| met5 rail to the core's pins, VDD and VSS | 0.212 and 0.227 | 0.129 and 0.135 |
| r_strap, the larger path (segments 1 to 4) | 3.846 to 3.699 | 1.163 to 1.078 |
| of which the segment's own cuts (r_contact) | | 0.994 |

The bench puts each segment's r_strap between its line node and the core,
and 0.09 ohm on each rail from the core to the clamp, whose top edge is taken
to sit 100 um below the core.

The extra contacts cost capacitance on the line. The table below gives the
load of one line node with the line at VDD (AC at 100 MHz, schematic devices
alone and the extraction with its wiring).

| Load of one line node | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| segment's devices, before | 136.3 fF | 160.7 fF | 139.3 fF | 123.6 fF |
| segment's devices, now | 200.0 fF | 235.0 fF | 204.4 fF | 177.0 fF |
| node on the extraction, before | 195.7 fF | 210.3 fF | 200.5 fF | 184.8 fF |
| node on the extraction, now | 262.3 fF | 288.9 fF | 268.5 fF | 241.3 fF |

The devices grew by 47% and the whole node by 34%. The line sections take
their inductance from one node capacitance (`cnode_line` in
`ip/raimatch.spice`, 291 fF with the sections' own tenth), so a full
section is now 0.728 nH. Because Q is held at 10, the line's series loss
rose from 2.0 to 3.7 ohm. The s11 rows of `signoff/rx_core.toml` in the same
CI run give the following return loss on the extracted core, with the
pin-to-pin diodes at the pads.

| s11 on the extraction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| s11_2g, 2 Gb/s mode | -24.6 dB | -16.1 dB | -19.1 dB | -24.3 dB |
| s11_2g, 1 Gb/s mode | -24.8 dB | -16.2 dB | -19.2 dB | -24.3 dB |
| s11_4g, 2 Gb/s mode (stretch) | -24.3 dB | -15.6 dB | -18.8 dB | -19.5 dB |
| s11_4g, 1 Gb/s mode (stretch) | -24.6 dB | -15.8 dB | -19.0 dB | -19.3 dB |

Before the segments were contacted the worst was -14.7 dB to 2 GHz and
-11.5 dB to 4 GHz (ss_hot). The re-tuned line improved both, and the
pin-to-pin diodes took back about 0.8 dB at ss_hot.

`tools/pairs.py` prints the total capacitance of each P/N pair of nets in
the extraction (`signoff extract signoff/rx_core.toml rx_core`). Every pair
matches within 1.02%.

| Pair | P | N | Difference |
|---|---|---|---|
| p1 to p4, n1 to n4 | 64.0 fF | 64.0 fF | 0.00% |
| inp, inn | 41.54 fF | 41.56 fF | 0.06% |
| drp, drn | 17.62 fF | 17.65 fF | 0.16% |
| sp, sn | 21.48 fF | 21.70 fF | 1.02% |

Before the redraw sp and sn differed by 7.7% (19.61 against 21.18 fF).

### 1.2 Drawn clamp

`layout/clamp.py` draws the rail clamp into `build/layout/clamp.gds` and
writes its own strap resistance to `build/layout/clamp_straps.spice`.
`signoff/clamp.toml` signs it off alone: DRC (0 errors in both decks), LVS
(25 devices after merging, 178 as Magic extracts them) and its own row. The
picture is `doc/plots/clamp_layout.png`.

- 174.60 x 187.68 um (32,838 um2). A VSS strip (met4 and met5) runs down one
  side and a VDD strip down the other, each over eight 100/8 um decoupling
  gates. Both ports sit on met5 at the edge that faces the core.
- The clamp nfet is 100 fingers of 50/0.18 um in five groups of twenty, with
  p+ tap columns between the groups, in a p+ ring. Each 0.66 um stripe
  carries two licon columns, under met2 and met3 straps and eight met4 and
  met5 buses.
- The trigger (an 11-leg res_high_po serpentine of 550 um and a 21 x 21 um
  MIM) sits below the clamp, and the three inverters at the bottom, with the
  pfets in an n-well ring 8 um from every p+ ring.
- The clamp's bars, buses, straps and contacts come to 34.8 mohm from VDD
  and 33.5 mohm from VSS down to its diffusion, which `ip/raimatch.spice`
  places in series with the extracted clamp.

The own row `clamp_zap` drives a 2.6 A HBM pulse with a 2 ns rise into VDD of
the clamp alone. The table below gives VDD to VSS across the clamp and its
straps, against the 2.5 V that the plan allows at 4 kV (`signoff/clamp.toml`
in the same CI run).

| clamp_zap | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| extracted clamp with its straps | 2.26 V | 2.35 V | 2.38 V | 2.17 V |

The extraction delays the clamp's gate by about 20 ps, which adds about
0.1 V to the peak near 1 ns. The layout fault `clamp_gate_off_driver`
leaves out the via from the last inverter to the clamp's gate, and LVS
catches it. In the whole receiver the 4 kV VDD to VSS peak rose from 2.30 V
with the schematic clamp to 2.47 V with the drawn one.

### 1.3 Pin-to-pin diodes

`ip/esd_cross.spice` holds two anti-parallel sky130 p+/n-well diodes between
the pads, so that a pin-to-pin zap no longer has to cross VDD, the clamp and
VSS. Each diode is two 1 x 4 um p+ fingers in an n-well of its own, tied to
the other pad. The cell is not drawn, so its contacts (66 licon on p+ and 66
on n+ a direction) and the n-well between the anodes and the taps (about
30 ohm) are placed in `ip/raimatch.spice` as a stated estimate of 42 ohm a
direction. The pin-to-pin anchor of the plan, a cross-coupled SCR between
the pads of a differential LNA (Lin, Ker and Hsiao), protects by snapback,
which neither the kit's models nor ngspice hold, so junction diodes stand in.

In operation the diodes see at most the largest input, 100 mV across each.
Their leakage is 1.39 nA at ss_hot and at ngspice's gmin floor elsewhere, and
they add 47.4 fF of differential capacitance a side at ss_hot (the
capacitance between the pads counted twice). Larger diodes would meet the
4 kV pin-to-pin goal only at about 12 um2 of anode each, with about 67 fF a
side (doc/failures.rst 7.5).

### 1.4 Crossings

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
| rx_core, `s11` | Sdd11 to 2 GHz -22.4 dB, common-mode impedance 1018 to 1369 ohm at DC | ff_rc_high, ss_rc_low |
| ctle, `ctle_ac` | 4.84 dB of peaking at 1 GHz, pair 0.41 V above VDSAT | ss_rc_low, ff_hot_low |
| limiter and bias, `limiter_headroom` | tail 50.3 mV above VDSAT | ss_rc_low, 1 Gb/s |
| clamp, `ramp` | 41.1 uA in the clamp's VDD strap in the 10 us ramp | ff_hot_low |
| offset_loop, `loop` | DC loop gain 11.7 dB, unity gain 29.6 kHz, phase margin 104.9 deg | ff_hot_low, 1 Gb/s |

The crossings were run again on the receiver with the power-down mode and
the Miller loop (commit e2793da, before the integrator's 1 Gb/s tail switch
moved to its source, which moved the fitted 1 Gb/s loop corners by under
1%). Before it, the loop had no
unity-gain crossing at ff_hot_low and 1 Gb/s (DC gain -2.5 dB), and that
case stood in `signoff/pending`. At that crossing psr was -42.1 dB, and the
eyes were 563 mV at 2 Gb/s and 225 mV at 1 Gb/s with no errors (`signoff sim
benches/crossings.toml eye2g` and `eye1g --corner ff_hot_low`, extracted
core before its segments were contacted). These eye and psr runs were not
repeated on the present design.

### 1.5 Logic and planted faults

The specification asks for no logic. The offset trim (section 1.12) adds
the IP's only logic, `rtl/raimatch_cal.sv`, which runs the trim's search. It
is checked by a self-checking testbench and a reset test in Icarus, and
placed and routed by the stock OpenROAD flow for sky130hd (`make flow`).
SPEED and PD are still decoded by transistor-level inverters in the bias
cell.

The planted faults are patches under `tests/faults/` that signoff applies to
a copy of the project, each listed in a configuration. A patch to a drawn
block's schematic no longer reaches the benches, which simulate its
extraction, so each drawn block carries a fault in its layout script.

| Fault | Slip | Caught by |
|---|---|---|
| `core_nfet_drains_off_line` | the line strap drawn from the pfet drains alone, leaving the nfet drains off the line | LVS of `signoff/rx_core.toml` |
| `clamp_gate_off_driver` | the via from the last inverter's output to the clamp's gate spine left out | LVS of `signoff/clamp.toml` |
| `limiter_tail_source_open` | the limiter's tail-source stubs stopped short of the ring | LVS of `signoff/limiter.toml` |
| `bias_switch_gate_on_speed` | the bias's mode switch gate landed on the SPEED track instead of SPEEDB | LVS of `signoff/bias.toml` |
| `ctle_switch_gate_open` | the via from the CTLE's peaking switch gate to the SPEEDB line left out | LVS of `signoff/ctle.toml` |
| `bias_vbn_pulldown_off` | the bias's VBN pull-down drawn with its drain on the PDB track | LVS of `signoff/bias.toml`; listed miss of `pd_current` in the receiver (section 1.9) |
| `loop_gates_swapped_layout` | the offset loop's filter outputs drawn to the wrong sides of its pair | LVS of `signoff/offset_loop.toml`, and `loop_stability` in the receiver (-84.7 deg at ss_cold) |
| `loop_gates_swapped` | the same slip in the loop's schematic | not caught since the loop is drawn, listed miss |
| `ctle_switch_on_speed` | the CTLE's peaking switch driven by SPEED instead of SPEEDB in its schematic | not caught since the CTLE is drawn, listed miss (it moved `model_switch_rise` to -1.00 dB at tt on the schematic) |
| `segment_pfet_one_instance` | a segment's pfet instances merged into one device | not caught since the core is drawn, listed miss |
| `segment_pfet_no_junction` | the ESD pfets' drain junction areas left out | not caught, listed miss |
| `ctle_switch_on_speed_layout` | the CTLE's peaking switch gate drawn onto its local SPEED through a met3 jumper, its via to SPEEDB left out | `model_switch_rise` in the receiver (-1.055 dB at tt against at least -0.4 dB) |
| `cal_swap_not_inverted` | the logic's second search takes its decision without inverting it for SWAP | `logic_failures` (999 failures) |

### 1.6 Drawn signal path

Each block of the signal path has its own klayout.db script under `layout/`,
built by `make layout`, and its own configuration of kind analog that signs
it off alone at the four corners: DRC in both decks, LVS, its own row on a
short bench, and a planted layout fault. All four end `SIGNOFF PASS` in the
CI run of commit 106d8bf. The pictures are in `doc/plots/`.

| Block | Area | Matching as drawn | Rail resistance written |
|---|---|---|---|
| limiter | 3,916 um2 | three stages in a row, each pair in two-finger units ABBA...AB with a dummy at each end, loads mirrored about the stage axis, equal L-shaped crossings between stages | none over 0.5 ohm (0.19 ohm VDD and 0.15 ohm VSS to the far stage, in the script) |
| ctle | 9,844 um2 | loads, shunt legs, RS, CS and the extension mirrored about the axis, tails ABABBBAAABAB and cascodes ABBABAAB, CS as two anti-parallel MIMs | `r_ctle_vdd` 0.685 ohm, `r_ctle_vss` 1.609 ohm |
| offset_loop | 14,083 um2 | mirrored about its axis, the auxiliary pair D ABBAABBAABBA D and the integrator pair D ABBA D in common centroid, Rf as a serpentine of five legs a side, each Miller capacitor in its own n-well | `r_loop_vss` 4.14 ohm (tail path) |
| bias | 2,877 um2 | the mirror units D A C B D, symmetric about the cascode-gate unit but not common-centroid (doc/failures.rst 8.3) | none over 0.5 ohm (17.7 ohm in the IREF diode's drain cuts moves it by under 1 mV) |

The ideal wire loads inside the limiter are gone. The loads on the nets
between cells in `ip/raimatch.spice` stay as stated estimates until a top
level is drawn.

Each block's own row comes from its configuration in the CI run of commit
106d8bf, on its extraction. The limiter's and the CTLE's rows are those of
commit 1b524c0, and neither block changed since.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| limiter_gain: the chain's gain at 1 MHz | at least 20 dB | 26.55 dB | 26.64 dB | 32.14 dB | 25.34 dB |
| limiter_bandwidth: its -3 dB frequency | at least 1.0 GHz | 2.06 GHz | 1.68 GHz | 1.72 GHz | 2.61 GHz |
| ctle_peak_2g: peaking at 1 GHz, 2 Gb/s | 4.5 to 9.0 dB | 6.51 dB | 7.58 dB | 7.82 dB | 5.16 dB |
| ctle_peak_1g: peaking at 500 MHz, 1 Gb/s | 1.8 to 6.6 dB | 3.60 dB | 4.66 dB | 4.74 dB | 2.51 dB |
| loop_block_stability: phase margin, 2 Gb/s and 1 Gb/s | at least 60 deg | 91.9, 93.1 deg | 91.7, 93.3 deg | 91.5, 91.6 deg | 92.3, 93.3 deg |
| bias_tails: worst tail current against its units, 2 Gb/s and 1 Gb/s | at most 15% | 5.5, 7.0% | 4.7, 5.9% | 9.0, 11.4% | 6.2, 7.9% |

The CTLE's limits come from the bench channel, which loses 4.75 dB more at
1 GHz than at 100 MHz and 2.37 dB more at 500 MHz. The CTLE must make up most
of that at the mode's Nyquist frequency, and may exceed the channel's own
loss there (6.0 and 3.62 dB) by at most 3 dB of over-equalisation. The loop's tail, which has
no cascode, sets the bias row's worst case at every corner.

`tools/pairs.py` prints the total capacitance of each P/N pair of nets in
each extraction (`signoff extract signoff/BLOCK.toml BLOCK`, run on commit
1b524c0). Every pair matches within 1.72%.

| Block | Pair | P | N | Difference |
|---|---|---|---|---|
| limiter | inp, inn | 11.43 fF | 11.38 fF | 0.42% |
| limiter | ap, an | 29.16 fF | 29.28 fF | 0.41% |
| limiter | bp, bn | 31.41 fF | 31.63 fF | 0.67% |
| limiter | outp, outn | 21.44 fF | 21.32 fF | 0.56% |
| ctle | drp, drn | 4.27 fF | 4.32 fF | 0.99% |
| ctle | sp, sn | 99.93 fF | 98.73 fF | 1.20% |
| ctle | hp, hn | 20.33 fF | 20.54 fF | 1.01% |
| ctle | xp, xn | 28.03 fF | 28.51 fF | 1.72% |
| ctle | tp, tn | 47.68 fF | 47.97 fF | 0.61% |
| offset_loop | sp, sn | 28.70 fF | 28.42 fF | 0.97% |
| offset_loop | fp, fn | 131.93 fF | 130.12 fF | 1.38% |

With the signal path drawn, the eyes moved from 828.0 to 833.9 mV (2 Gb/s)
and from 379.1 to 383.5 mV (1 Gb/s), psr from -36.0 to -37.9 dB and the
offset sigma from 10.1 to 7.60 mV (CI runs of 3461abf and 1b524c0). One
eye2g run took about 210 s of wall time on a loaded machine with and
without the extractions.

### 1.7 Noise and sensitivity

The kit's res_high_po makes its full thermal noise in ngspice's `.noise`:
one resistor gives 1.000 times sqrt(4kTR) at every corner (`res_noise`). The
`psr` bench, after its ripple analysis, runs `.noise` on the whole receiver
at the operating point that the offset loop settles to, from the pads to the output, with the
sparse solver forced (KLU refuses `.noise` in this ngspice). The output
noise is integrated from 100 kHz, below the loop's corner, to the bit rate,
which is wider than a decision circuit's noise bandwidth and errs high. The
two 50 ohm source resistors' share is left out, and the row `source_noise`
checks that share against 4kT 100 ohm. Their noise would add 0.02 to
0.06 mV rms at the pads.

The table gives the nominal runs of the CI run of commit 106d8bf (all drawn
blocks extracted). The input-referred rms is referred through the flat-band
gain at 10 MHz, which is the cautious figure, and also through the gain at
the mode's Nyquist frequency.

| Corner, mode | Gain at 10 MHz | Gain at Nyquist | Output rms | Input rms, flat-band | Input rms, Nyquist |
|---|---|---|---|---|---|
| tt, 2 Gb/s | 20.42 dB | 26.32 dB | 4.14 mV | 0.394 mV | 0.200 mV |
| ss_hot, 2 Gb/s | 20.61 dB | 27.32 dB | 5.02 mV | 0.468 mV | 0.216 mV |
| ss_cold, 2 Gb/s | 26.58 dB | 33.54 dB | 7.13 mV | 0.335 mV | 0.150 mV |
| ff_cold, 2 Gb/s | 19.05 dB | 23.72 dB | 2.91 mV | 0.325 mV | 0.190 mV |
| tt, 1 Gb/s | 13.34 dB | 17.02 dB | 1.30 mV | 0.281 mV | 0.184 mV |
| ss_hot, 1 Gb/s | 13.20 dB | 17.93 dB | 1.59 mV | 0.348 mV | 0.202 mV |
| ss_cold, 1 Gb/s | 20.48 dB | 25.24 dB | 2.56 mV | 0.242 mV | 0.140 mV |
| ff_cold, 1 Gb/s | 12.61 dB | 15.16 dB | 0.964 mV | 0.226 mV | 0.168 mV |

Sensitivity, peak-to-peak differential at a bit error ratio of 1e-12, is
2 x 7.03 x the input-referred rms plus twice the input-referred residual
offset, the offset that the trim and the loop leave at the output divided
by the 10 MHz gain. The bench trims and runs every one of the 30 psr seeds,
and the rows take the worst seed of the sum. The table gives each corner's
worst seed with its two terms, from the CI run of commit 411a146.

| Corner | 2 Gb/s, worst seed | noise term | offset term | 1 Gb/s, worst seed | noise term | offset term |
|---|---|---|---|---|---|---|
| tt | 5.63 mV | 5.60 mV | 0.04 mV | 4.11 mV | 3.99 mV | 0.13 mV |
| ss_hot | 6.68 mV | 6.62 mV | 0.06 mV | 5.01 mV | 4.92 mV | 0.09 mV |
| ss_cold | 4.78 mV | 4.77 mV | 0.02 mV | 3.54 mV | 3.48 mV | 0.07 mV |
| ff_cold | 4.67 mV | 4.62 mV | 0.06 mV | 3.33 mV | 3.21 mV | 0.12 mV |

With the trim the worst sensitivity fell from 8.16 to 6.68 mV at 2 Gb/s
and from 7.67 to 5.01 mV at 1 Gb/s (ss_hot), and the worst offset term from
2.80 to 0.13 mV (CI runs of commits 106d8bf and 411a146). The noise term did
not move, and the 5 mV goal is missed at every tt and ss_hot seed at
2 Gb/s and at one ss_hot seed at 1 Gb/s, where the noise term alone comes
to 4.92 mV. Meeting the goal needs a lower noise term, for example more
gain ahead of the limiter or a narrower band at 2 Gb/s. The goal stands in
`signoff/pending`.

`make seeded-noise` checks the prediction with a transient at tt and
2 Gb/s. A seeded trrandom source of the input-referred rms (0.394 mV at the
pads) is added at the pads to a 5.5 mV launch, where the clean eye and the
bench's output rms predict a bit error ratio near 1e-3, and three noisy
chunks of 20 PRBS7 patterns are counted against a clean run. The record is
`doc/records/seeded_noise.txt`.

| Seeded-noise check, tt, 2 Gb/s, 7,620 judged bits | Figure |
|---|---|
| clean eye at the output, 5.5 mV launch | 24.70 mV |
| output rms, `noise` bench (commit 1b524c0) | 4.12 mV |
| output rms of the injected noise, measured against the clean run | 6.17 mV |
| errors predicted from the bench's rms | 3.2 (bit error ratio 4.2e-4, 1.4e-3 on the worst bit) |
| errors predicted from the measured rms | 79.7 (1.0e-2) |
| errors counted at the clean run's sampling phase | 77 (95% interval of the mean 61 to 96) |

The count agrees with the prediction made from the output rms that the
injected noise actually gives, so the Q arithmetic of the sensitivity holds.
The prediction from the `noise` bench is 25 times too low, because a white
source of the flat-band-referred rms is amplified by the chain's peaking and
gives 1.5 times the chain's own output noise. The white input that gives the
bench's 4.12 mV is about 0.26 mV, between the flat-band figure (0.394 mV) and
the Nyquist figure (0.199 mV) and nearer the latter. The noise term of the
sensitivity, which uses the flat-band figure, is therefore cautious by about
1.5 times. The launch gave a bit error ratio near 1e-2 rather than 1e-3 for
the same reason, and it was not moved.

### 1.8 Model corner sets

`make model-sets` runs the model bench (`tools/model_fit.py`) at every
corner and writes one parameter set a corner, `model/sets/<corner>.spice`,
with a `.param` line for every parameter of both modes. The sets committed
were fitted in commit 593366e, with every drawn block extracted. In CI the
model bench compares its fit with the committed set of its corner, and the
row `model_set_match` holds the largest difference at 0.05%, half the fit's
fourth printed digit. It was 0% at every corner in the CI run of commit
411a146. `make model-sets` also writes the datasheet's table of the sets
(section 4.6) from the new files, with `tools/set_table.py`, and
`tests/test_model_sets.py` holds that table equal to the committed sets.

`model/example.spice` instantiates the model with a set (run it from
`model/` after `make model`):

```
.include sets/tt.spice
.model receiver raimatch_rx
Nrx inp inn outp outn speed receiver speed_threshold={speed_threshold}
+ loop_corner_2g={loop_corner_2g} ctle_gain_2g={ctle_gain_2g} ...
.control
pre_osdi ../build/model/raimatch_rx.osdi
```

`make model-prbs15` sends PRBS15 at 2 Gb/s through the bench channel into
the model with the tt and the ss_cold sets, judged by the same eye tool, and
runs the transistors' PRBS7 eye2g beside it. The model has no input
conductance and no ESD line, so its bench terminates the channel at 50 ohm
a side. The record is `doc/records/model_prbs15.txt`.

| PRBS15 record, 2 Gb/s | Eye | Bit errors | CPU time | CPU per simulated us |
|---|---|---|---|---|
| model, tt set, PRBS15 (16.45 us) | 928.5 mV | 0 | 755 s | 45.9 s |
| transistors, tt, PRBS7 (`eye2g`, 194.5 ns) | 999.8 mV | 0 | 264 s | 1,359 s |
| model, ss_cold set, PRBS15 | 1,118.9 mV | 0 | 747 s | 45.4 s |
| transistors, ss_cold, PRBS7 | 1,133.0 mV | 0 | 263 s | 1,350 s |

Per simulated microsecond the transistors take 30 times the model's CPU
time at both corners (`make model-prbs15` on commit 1b524c0's design, run
beside other simulations). The model's eye is 7% lower at tt and 1% lower at
ss_cold than the transistors', with a longer pattern.

### 1.9 Power-down mode

PD is a CMOS input like SPEED. When it is high, the bias cell pulls VBN and
VBC to VSS, so every tail of the CTLE, the limiter and the offset loop is
off. It also holds the IREF pin at VSS through a 1/0.15 um nfet and pulls the
VBC generator's pfet mirror gate to VDD. The host must stop IREF while PD is
high, and every bench does the same. The termination, the ESD ladder and the
clamp are unchanged. With the tails off, both outputs park at VDD through
the limiter's loads, because the offset loop's filter no longer carries a
divider to VSS. The bias makes PDB for the offset loop. The bias cell is
redrawn with the PD inverter and four power-down devices (91.02 x 31.40 um,
2,877 um2), and `signoff/bias.toml` signs it off alone.

The power-down rows come from the `powerdown`, `s11` and `wake` benches, in
the CI run named in section 1.11, with every drawn block extracted and the
trim DAC and the comparator from their schematics. The calibration logic
draws nothing from VDD in ngspice, so the `powerdown` bench draws the routed
logic's current with PD high and CLK at 50 MHz (`make flow`, 2.035 uA at
tt) from VDD beside the analog part. The analog part alone drew 0.046 uA
at tt before the trim was built.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pd_current: VDD current, PD high, IREF stopped, the logic's 2.035 uA included | at most 5 uA at tt | 2.086 uA | 2.381 uA | 2.036 uA | 2.053 uA |
| s11_pd: Sdd11 to 2 GHz with PD high, worst of both speeds | at most -10 dB | -25.30 dB | -16.31 dB | -19.44 dB | -24.34 dB |
| wake_up: PD falling to the last node settled | at most 20 us | 5.36 us | 4.92 us | 3.54 us | 4.16 us |
| wake_errors: errors in the PRBS7 burst after it | 0 | 0 | 0 | 0 | 0 |

The `powerdown` bench holds PD high for 30 us and averages the VDD current
over the last 10 us. The outputs sit at VDD (the bench's
`park_below_vdd_mv` prints 0), and IREF within 2 pV of VSS.

The `wake` bench lowers PD at t = 0, with IREF started on the same edge,
CLK at 50 MHz and the input idle but offset by 23 mV at the source, so that
the trim's search must move the code far from its middle. The calibration
logic runs in Icarus through d_cosim (section 1.12). The bench steps at up
to 20 ns, and every clock and logic edge is a breakpoint, through 10 us, and
then sends one PRBS7 pattern at 2 Gb/s through the channel, stepped by the
stimulus's own edges. The wake-up time is the last instant at which VBN or
VBC stood more than 1 mV, the output offset more than 5 mV, or the CTLE
sources' common mode more than 1 mV from its value just before the burst.
From then on the receiver is in the state in which the burst is received
with no error, and `wake_settled` holds the burst after that instant.

The Verilog-A model has a PD pin. Its outputs park at `output_park`, the
corner's VDD in the fitted sets, and its loop state is held at zero while
PD is high, so it wakes with the fitted loop corner.

The planted slip `bias_vbn_pulldown_off` draws the VBN pull-down's drain
onto the PDB track. The bias's LVS catches it. It is a listed miss of
`pd_current`, because every tail is mirrored from IREF, which the host
stops, and the IREF pin's own pull-down holds VBN at VSS through RVB. The
patched receiver drew 0.046 uA at tt against 0.045 uA (`powerdown`,
extracted), so no single missing power-down gate can move that row
(doc/failures.rst 9.6).

### 1.10 Offset loop with gain at every corner

The loop's auxiliary pair could not reach a DC loop gain of 6 dB at the
weakest crossing without taking the CTLE pair out of saturation. The gain
now comes from a Miller integrator between the filter and the auxiliary
pair. Each side's 500 kohm filter resistor drives one gate of a
resistor-loaded nfet pair (16/2.5 um, 20 kohm loads, 50 uA tail from VBN at
both speeds, a gain of about 5), and a 160/8 um pfet capacitor in
accumulation (about 9 pF) with a 5 um res_high_po leg in series runs from each
output back to its filter node. The Miller effect multiplies that
capacitance by the stage's gain, so the DC gain rises while the unity-gain
frequency stays set by the filter resistor and the Miller capacitor, and
the corners' spread of the stage's gain does not reach it. The stage
inverts, so the auxiliary pair takes each gate from the other side. The
output divider to VSS is gone, and 80/8 um nfet capacitors hold the stage's
outputs against VDD ripple through its loads.

The `loop` bench prints the DC gain, the unity-gain frequency and the phase
margin, and own rows hold the first two.

| Row | Limit | Worst | Where |
|---|---|---|---|
| loop_gain: DC loop gain | at least 6 dB | 24.27 dB | ss_hot, 1 Gb/s |
| loop_unity: unity-gain frequency, the closed loop's corner | at most 500 kHz | 351.1 kHz | ss_cold, 2 Gb/s |
| loop_stability: phase margin | at least 60 deg | 91.5 deg | ss_cold, 2 Gb/s |

At the crossings (`make crossings`, schematic) the DC gain is 11.7 to
38.0 dB, the unity-gain frequency 29.6 to 287 kHz and the phase margin 92.2
to 104.9 deg. At ff_hot_low and 1 Gb/s, where the old loop had -2.5 dB and
no crossing, it has 11.7 dB, 29.6 kHz and 104.9 deg, so that case has left
`signoff/pending`. Over PRBS7's longest run at 1 Gb/s the loop droops the
signal by at most 1.1% (ss_cold), taken from the unity-gain frequency.

### 1.11 Cost of CI

`.ci/run` prints the CPU time of its children at the end. The clean-clone
run of commit 411a146, with the trim, took 39.2 minutes on 8 cores and
259.7 CPU-minutes (247.7 user and 12.0 system), with a 3-minute main job
beside it for part of the run. It ended with raimatch SIGNOFF OPEN, its
only open items the five listed fault misses. That is over the budget of 25
minutes and 150 CPU-minutes. Before the trim, the run of commit 106d8bf took
22.8 minutes and 128.0 CPU-minutes.

Most of the rise is the psr deck. Each of its 248 runs now finds its seed's
code by three operating points with HOLD high before its own operating
point, ripple, gain and noise runs, and each operating point goes through
source stepping on a netlist that the DAC has made a fifth larger. The
deck's runs summed to 105 minutes of run time under CI's load, against 45
before (doc/failures.rst 10.17). A DC sweep over the codes and fewer source
steps were tried and did not help or moved the figures. Meeting the
budget needs operating points that start from the last one, or a search
on a smaller netlist, and neither is built.

Every bench judges the same figures at the same corners, seeds and bits.
The cheaper steps were checked against the finer ones:

| Bench | Step | Against | Figure |
|---|---|---|---|
| offset | secant steps on operating points, six a seed | three DC sweeps of 45 points | 14.4335 and 5.19847 mV against 14.434 and 5.199 mV (tt, seeds 1 and 2) |
| eye2g | up to 40 ps | 20 ps | 835.30 against 835.45 mV (ff_cold) |
| eye1g | up to 40 ps | 20 ps | 385.17 against 385.18 mV (ff_cold) |
| ring | up to 20 ps | 5 ps | 6.3786 against 6.3763% (ss_hot, 1 Gb/s) |
| psr | KLU for the operating points and AC runs, sparse for the noise run | sparse throughout | the same gain, output noise and eye gain to six digits (tt, 2 Gb/s) |
| trim | six codes | eight codes | the 95/96 carry moves the same units as 31/32 |

### 1.12 Offset trim and calibration

After the loop, what was left of the offset was still a third of the
sensitivity at its worst seed. A seven-bit trim DAC now takes the chain's
offset out ahead of the loop, and the lane finds its code by itself each
time it wakes or changes speed (datasheet section 4.5).

- The DAC (`ip/trim_dac.spice`) is 127 unit nfet current sources of 1/4 um,
  each with its own tail and steered to SP or SN by a pair of nfet switches.
  A current dI between the CTLE sources is cancelled by dI x RS / 2 at the
  input, whatever the pair's gm. The units take their gate from a local
  diode whose width halves with SPEED, so the current is the same in both
  modes, and a share of the diode's current comes from VDD through poly,
  which narrows the step's spread over the corners. The bit drivers run
  from a filtered rail, because VDD ripple on the switches' gates reached
  the output through the units' output resistance once the code left its
  middle.
- The comparator (`ip/cal_comparator.spice`) is a StrongARM latch behind a
  pair of transmission gates that exchange its inputs (SWAP), with an SR
  latch that holds CMP between evaluations.
- HOLD shorts the offset loop's filter input through a transmission gate,
  drawn as a mirrored row in the loop's layout, so that the loop's
  correction stays at its zero state during the search.
- The logic (`rtl/raimatch_cal.sv`) waits 96 cycles for the bias, runs two
  searches of seven steps, the second with SWAP high and its decision
  inverted, loads the mean code and raises READY, 184 cycles after PD falls.

Own rows hold the DAC at every corner and both speeds with 30 seeds, on a
bench of the line, the core, the CTLE, the bias and the DAC that nulls the
CTLE output with the pad voltage.

| Row | Limit | Worst | Where |
|---|---|---|---|
| trim_step: step at the pads | at most 1 mV | 0.925 mV | ss_hot, 1 Gb/s, seed 12 |
| trim_range: offset cancelled either way from code 63 | at least 43.3 mV | 48.13 mV | ff_cold, 1 Gb/s, seed 14 |
| trim_monotonic: smallest step at the carries 31/32 and 63/64 | above 0 LSB | 0.70 LSB | ss_cold, 2 Gb/s, seed 29 |
| trim_residual: input-referred offset after the trim and the loop, psr seeds | at most 0.5 mV | 0.064 mV | tt, 1 Gb/s, seed 2 |
| trim_code_nominal: the search's code without mismatch | 63 | 63 | every corner and speed |
| offset_1g: untrimmed offset at 1 Gb/s, sigma of 30 seeds (reported) | none | 6.71 mV | tt |
| comparator_offset: comparator's offset, sigma of 30 seeds (reported) | none | 5.61 mV | tt |
| comparator_decision: wrong decisions at +-2 mV, SWAP low and high | 0 | 0 | every corner |

The range's floor is five times 8.66 mV, the largest untrimmed sigma before
the trim was built. With the trim in the netlist, the `offset` bench run at
both speeds and every corner while the DAC was sized gave 7.34 to 7.53 mV
at 2 Gb/s and 6.69 to 8.08 mV at 1 Gb/s (ss_cold), so the floor covers 5.4
sigma at the worst corner and speed.

Every psr seed is trimmed in the same run as the search would trim it: with
HOLD high, two operating points of the linear DAC give the code below the
output's zero, a third checks it, and the measured slope gives its
neighbours. HOLD is then released, and the ripple, gain and noise runs
follow at that code. The nominal benches drive code 63, which is what the
search finds without mismatch at every corner and speed.

The logic's own rows come from Icarus and the stock OpenROAD flow, which
no SPICE corner reaches.

| Row | Limit | Value |
|---|---|---|
| logic_failures: logic bench, 998 searches at 10, 27 and 50 MHz, RTL | 0 | 0 |
| logic_ready: cycles from PD falling to READY at 10 MHz | at most 200 | 184 |
| logic_unknowns: reset test, RTL | 0 | 0 |
| logic_netlist_failures, logic_netlist_unknowns: both on the routed netlist | 0 | 0, 0 |
| logic_flow_violations: routing DRC and antenna | 0 | 0 |
| logic_setup_slow, logic_hold_slow: ss, 100 C, 1.60 V, 5% derate, 50 MHz | at least 0 ns | 9.440, 0.675 ns |
| logic_setup_fast, logic_hold_fast: ff, -40 C, 1.95 V | at least 0 ns | 11.546, 0.206 ns |
| logic_pd_current: the logic with PD high and CLK at 50 MHz (reported) | none | 2.035 uA |

The kit has no Liberty at 105 C and 1.62 V, so the slow corner is a little
optimistic against ss_hot. The logic's power-down current comes from the
routed netlist simulated with PD high, because OpenROAD's power report
carried the clock's activity through the clock gate (105 uW). The
powerdown bench draws it from VDD, so `pd_current` holds the analog part
and the logic together.

The wake bench runs the logic in Icarus through d_cosim, with the DAC, the
comparator and HOLD as transistors, CLK at 50 MHz from PD falling to 6 us,
and a 23 mV offset at the source. Its bridges have 150 ps edges, and
d_cosim's 400 ps delay stands for the flops' clock-to-output time.

| Row | Limit | Worst | Where |
|---|---|---|---|
| cal_ready: PD falling to READY | at most 20 us | 3.65 us | every corner |
| cal_code: loaded code against the search's, the last code below the zero that two trials give | at most 1 | 1 | ff_cold (0 elsewhere) |
| cal_toggles: edges on the code, HOLD, STROBE and SWAP after READY | 0 | 0 | every corner |
| wake_up, wake_errors, wake_settled | section 1.9 | 4.13 us, 0, 5.87 us | ff_cold |

At ff_cold both searches judged code 77, whose output stood 0.66 mV below
zero at the limiter output, as too high, and the logic loaded 76. That is
less than a tenth of a step at the pads.

The sensitivity's two terms at the worst seed of each speed are given
below, before the trim (CI run of commit 106d8bf) and after it.

| Speed | Before: total, noise, offset | After: total, noise, offset | Where after |
|---|---|---|---|
| 2 Gb/s | 8.16, 6.56, 1.60 mV (ss_hot, seed 8) | 6.68, 6.62, 0.06 mV | ss_hot, seed 3 |
| 1 Gb/s | 7.68 mV (ss_hot, seed 8) | 5.01, 4.92, 0.09 mV | ss_hot, seed 9 |

The offset term is now at most 0.13 mV (tt, 1 Gb/s, seed 2), so the noise term alone sets the
sensitivity, and the 5 mV goal is missed where the noise term exceeds it.
The noise referred through the chain's own pulse response per unit launch
(`sensitivity_noise_eye`, review case E4) is 6.10 mV at ss_hot and
2 Gb/s, against 6.57 mV through the flat-band gain.

The trim moved the locked psr row from -37.7 dB (ss_cold, 2 Gb/s, before)
to -34.9 dB (ss_cold, 2 Gb/s, seed 5), because a trimmed code steers a differential current whose
units feel VDD through their output resistance. The bit drivers' filtered
rail took seed 1 at tt and 2 Gb/s from -35.4 to -42.1 dB at code 80, against
-46.9 dB for the same seed at code 63.

The datasheet is `doc/datasheet.rst`.

## 2. Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff` on the path). Both
install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | Main job: the drawn blocks, then the 2 Gb/s PRBS7 eye and the differential S11 at tt, with plots written to `doc/plots` |
| `make model` | The Verilog-A model `model/raimatch_rx.va`, compiled by OpenVAF into `build/model/raimatch_rx.osdi` |
| `make layout` | The six drawn blocks, `build/layout/<block>.gds`, and the strap resistances of the core, the clamp, the CTLE and the offset loop, `build/layout/<block>_straps.spice` |
| `make flow` | The calibration logic placed and routed by the stock OpenROAD flow at `$FLOW_HOME` (sky130hd), in `build/flow/`, with its power-down current for the powerdown bench |
| `make cosim` | The calibration logic compiled by Icarus for the wake bench's d_cosim instance, `build/cosim/raimatch_cal.vvp` |
| `make check` | The drawn blocks, the model, the logic's flow and d_cosim build, the tests of `tests/`, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make crossings` | Outside CI: each block's shortest bench at the crossing corners, recorded in `doc/records/crossings.txt` |
| `make records` | Outside CI: the design-support benches at the four corners, recorded in `doc/records/` |
| `make margins` | Outside CI: the margin records, `doc/records/margin_*.txt` |
| `make model-sets` | The model's parameter set of each corner, fitted by the model bench, written to `model/sets/` |
| `make seeded-noise` | Outside CI: the seeded-noise transient against the prediction of the psr bench's noise run, `doc/records/seeded_noise.txt` |
| `make model-prbs15` | Outside CI: PRBS15 through the model beside the transistors' PRBS7, `doc/records/model_prbs15.txt` |
| `make datasheet` | Outside CI: the datasheet's bench runs and plots, written to `doc/plots/` |

`.ci/run` installs what CI needs and calls `make check`. Icarus (`iverilog`,
`vvp`), Yosys, OpenROAD with the flow at `$FLOW_HOME`, ngspice with its
d_cosim library and `signoff` come with the machine, and `.ci/run` stops if
one is missing.

The project needs `signoff`, the sign-off command of this machine (`signoff
help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of rows and parts not yet met or built.

## 3. Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block (with `trim_dac.spice` and `cal_comparator.spice`), and the analog top level `raimatch.spice` |
| `rtl/` | `raimatch_cal.sv`, the calibration logic, its Icarus testbenches in `tb/`, and the OpenROAD flow script `flow.sh` with its settings in `flow/` |
| `benches/` | ngspice testbenches, one a figure group |
| `layout/` | One klayout.db script a drawn block (`rx_core.py`, `clamp.py`, `ctle.py`, `limiter.py`, `bias.py`, `offset_loop.py`), each writing the resistance of its high-current paths where it matters, and `primitives.py`, the kit's drawing primitives that all use |
| `model/` | `raimatch_rx.va`, the Verilog-A model of the CTLE, the limiter and the offset loop, its parameter sets of each corner in `sets/` (generated by `make model-sets`), and `example.spice` |
| `tools/` | PRBS stimulus, channel fit, eye, S11, model fit, the datasheet's table of the model sets, ladder conductance, extracted pair capacitance, seeded-noise count, model run record and plot scripts |
| `tests/` | pytest tests of the tools, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations (the receiver and each drawn block), the locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failure log, records and plots |

The design follows two documents, cited by title: "Distributed ESD Protection
for High-Speed Integrated Circuits" (IEEE Electron Device Letters, 2000),
sections II and IV, for the segmented line, and "Electrostatic Discharge
Protection Circuit Design in Deep Sub-Micron Technology for Automotive
Application" (M.Sc. thesis, 2018), sections 2.2 and 2.3.1, for the PS, NS, PD
and ND zaps and the human body model.
