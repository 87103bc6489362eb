=============================================
raimatch 2 Gb/s receiver front end, datasheet
=============================================

1. Description
==============

raimatch is one lane of a 100 ohm differential receiver front end on
SKY130 for a 2 Gb/s chip-to-chip link. Each pad feeds an artificial 50 ohm
line of four ESD segments and five lumped line sections, which hides the
segments' capacitance. The line ends in a res_high_po termination with a
filtered centre tap to VDD and in the gates of a source-degenerated CTLE. A
three-stage CML limiter drives 30 fF per side, and an offset-cancellation
loop around the CTLE and limiter centres the chain. An RC-triggered clamp
protects VDD to VSS, and a current mirror fed by IREF sets every tail
current. SPEED low selects a 1 Gb/s low-power mode with half the tail
currents and more CTLE peaking.

The drawn core (the eight ESD segments, the termination and the CTLE input
pair) measures 132.00 x 112.86 um (14,898 um2). The other blocks are
schematics.

2. Summary
==========

Every figure in the table below comes from one ``signoff run
signoff/raimatch.toml``, the CI run of commit b8f2093 on a clean clone, over
the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, passives high),
ss_cold (1.62 V, -40 C, passives high) and ff_cold (1.98 V, -40 C, passives
low). The core is simulated from its Magic extraction with the strap
resistances of the drawing, and the other blocks from their schematics with
estimated wire loads. The run leaves the same figures in ``spec/table.md``
and ``spec/values.csv`` under ``build/signoff/raimatch``. The margin is the
distance from the worst figure to the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 22 12

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - prbs_tt, prbs_2g: bit errors, PRBS7 at 2 Gb/s through the 6 dB
       channel
     - 0
     - 0
     - every corner
     - met
   * - prbs_1g: bit errors, 1 Gb/s
     - 0
     - 0
     - every corner
     - met
   * - eye_2g: vertical eye at the limiter output
     - >= 150 mV
     - 831 mV
     - ff_cold
     - 681 mV
   * - eye_1g: vertical eye at the limiter output
     - >= 200 mV
     - 381 mV
     - ff_cold
     - 181 mV
   * - s11_2g: Sdd11, DC to 2 GHz
     - <= -10 dB
     - -14.7 dB
     - ss_hot, 2 Gb/s
     - 4.7 dB
   * - 2 kV HBM, CTLE gate-to-source, PS NS PD ND
     - <= 3.6 V
     - 2.77 V
     - ss_cold, PS
     - 0.83 V
   * - 2 kV HBM, VDD to VSS, PS NS PD ND
     - <= 3.6 V
     - 1.98 V
     - ss_cold, ND
     - 1.62 V
   * - psr: 100 MHz VDD ripple at the output, worst of 30 seeds
     - <= -30 dB
     - -37.9 dB
     - ss_cold, 2 Gb/s, seed 29
     - 7.9 dB
   * - loop_stability: offset loop phase margin
     - >= 60 deg
     - 95.4 deg
     - ss_cold, 2 Gb/s
     - 35.4 deg
   * - power_2g
     - <= 22 mW
     - 15.3 mW
     - tt
     - 6.7 mW
   * - power_1g
     - <= 11 mW
     - 8.41 mW
     - tt
     - 2.59 mW
   * - ring: overshoot at the largest input
     - <= 10%
     - 6.95%
     - ss_hot, 1 Gb/s
     - 3.05%
   * - ramp: clamp current in a 10 us power-up ramp
     - <= 1 mA
     - 0.37 uA
     - ss_hot
     - met
   * - model_peak_2g: model against transistors, peaking at 1 GHz
     - <= 1 dB
     - 0.081 dB
     - ss_cold
     - 0.92 dB
   * - model_peak_1g: model against transistors, peaking at 500 MHz
     - <= 1 dB
     - 0.275 dB
     - ss_hot
     - 0.73 dB
   * - model_switch_rise (own row): fitted CTLE peaking at 500 MHz, 1 Gb/s
       less 2 Gb/s
     - >= -0.4 dB
     - -0.015 dB
     - ss_hot
     - 0.39 dB
   * - s11_4g: Sdd11 to 4 GHz (stretch)
     - <= -10 dB
     - -11.5 dB
     - ss_hot, 2 Gb/s
     - 1.5 dB
   * - hbm4k_vgs: 4 kV HBM, gate-to-source (stretch)
     - <= 3.6 V
     - 4.41 V
     - ss_cold, PD
     - missed by 0.81 V
   * - hbm4k_supply: 4 kV HBM, VDD to VSS (stretch)
     - <= 3.6 V
     - 2.30 V
     - tt, PS
     - 1.30 V
   * - offset: input-referred offset, sigma of 30 seeds (reported)
     - none
     - 8.6 mV
     - tt
     -
   * - core_area (reported)
     - none
     - 14,898 um2
     -
     -
   * - conductance: ladder against four segments lumped on the pad
       (reported)
     - none
     - 0.222
     - ff_cold, ND
     -

The configuration's own rows hold the testbench and the rest state of the
HBM zaps, and are met in the same run.

.. list-table::
   :header-rows: 1
   :widths: 46 20 16 18

   * - Own row
     - Limit
     - Figure
     - Where
   * - channel_loss_1g: bench channel loss at 1 GHz
     - 5.9 to 6.1 dB
     - 6.003 dB
     - tt
   * - channel_loss_0g1: at 100 MHz, within 10% of 1.249 dB
     - 1.124 to 1.374 dB
     - 1.249 dB
     - tt
   * - channel_loss_2g: at 2 GHz, within 10% of 10.24 dB
     - 9.22 to 11.27 dB
     - 10.236 dB
     - tt
   * - channel_impedance: deviation from 100 ohm, 100 MHz to 4 GHz
     - <= 5%
     - 1.17%
     - tt
   * - hbm_supply_t0, hbm_iref_t0: VDD and IREF before the zap
     - <= 10 mV
     - 7.4e-15 V
     - ss_hot, PD

The drawn core is signed off on its own by ``signoff run
signoff/rx_core.toml`` in the same CI run: zero DRC errors in KLayout's deck
and in Magic's full rules, an LVS match, and s11_2g of -14.7 dB on the
extraction (SIGNOFF PASS).

3. Ports and operating conditions
=================================

The IP has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - PADP, PADN
     - input
     - Differential line input, 100 ohm, common mode at VDD
   * - OUTP, OUTN
     - output
     - Limiter output, CML, 30 fF load a side
   * - SPEED
     - input
     - CMOS level, high for 2 Gb/s, low for 1 Gb/s
   * - IREF
     - input
     - 50 uA reference current, sunk by the IP from a source at VDD
   * - VDD, VSS
     - supply
     - Supply and ground

The IP operates over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - IREF
     -
     - 50 uA
     -
   * - Launch, differential peak-to-peak into 100 ohm
     -
     - 200 mV
     -
   * - Channel loss at 1 GHz
     -
     - 6 dB
     -

4. Application notes
====================

4.1 Coupling and common-mode impedance
--------------------------------------

The input must be AC-coupled, or driven by a transmitter that sets its own
common mode at VDD and draws no DC current through the termination. The
centre tap is fed from VDD through about 1.2 kohm with 3.6 pF to VSS, which
keeps VDD ripple off the input common mode. The common-mode input impedance
is therefore 1224 ohm at DC and 306 ohm at 100 MHz (``s11`` bench, tt,
schematic), and 1017 to 1368 ohm at DC over the crossings. A DC-coupled CML
transmitter that sinks 4 to 8 mA through the termination would pull the pads
towards ground.

4.2 IREF and SPEED
------------------

IREF sets every tail current through the bias cell's mirror and must be a
50 uA current sunk from VDD. SPEED is decoded by one transistor-level
inverter in the bias cell. SPEED low doubles the mirror's diode, which halves
every tail, switches in the CTLE's extra peaking capacitance, and turns off
the CTLE's 2 Gb/s shunt legs. The offset loop's tail does not halve: it rises
from 300 to 600 uA at 1 Gb/s, because the chain's gain falls by about five.

4.3 Offset-cancellation loop
----------------------------

The loop low-passes the limiter output through about 410 kohm and 11 pF a
side and feeds a differential current into the CTLE sources. Its filter time
constant is 3.9 to 5.1 us, its DC loop gain 8 to 20 dB, and its closed-loop
corner at most 348 kHz (``loop`` bench, every corner, schematic). The loop
removes DC from the data path below that corner. Over the longest run of
PRBS7 at 1 Gb/s (seven equal bits) the signal droops by at most 1.2%
(ss_cold), taken from the measured unity-gain frequency. The residual output
offset over the 30 psr seeds has a standard deviation of 16 to 19 mV at
2 Gb/s and 7 to 8 mV at 1 Gb/s (``psr``, extracted core). The input-referred
offset is not trimmed.

At ff, 105 C and 1.62 V with passives low, a crossing inside the supply and
temperature ranges, the loop's DC gain at 1 Gb/s is -2.5 dB, so it does not
centre the chain there. psr is -42.1 dB and the 1 Gb/s eye 225 mV at that
crossing (``make crossings`` and ``signoff sim benches/crossings.toml``).

4.4 Behavioural model
---------------------

``model/raimatch_rx.va`` is a Verilog-A model of the CTLE, the limiter and
the offset loop for OpenVAF. The CTLE has a DC gain, one zero and two poles a
mode, each limiter stage a tanh with its own gain, swing and pole, and the
loop a high-pass with its own corner. The ``model`` bench fits every
parameter at the corner it runs, from AC runs of each block loaded by the
next and from a slow transfer ramp of each stage, and compares the chain's
peaking at the mode's Nyquist frequency with the transistors' (section 2).
Peaking is the gain at 1 GHz (2 Gb/s) or 500 MHz (1 Gb/s) less the gain at
10 MHz, above the loop's corner. At ss_hot the model gives 6.65 and 4.34 dB
against 6.62 and 4.61 dB on the transistors.

4.5 ESD
-------

The HBM rows zap PADP on the unpowered IP, with every other pin floating
through 1 Gohm, from a 100 pF, 1.5 kohm source with a series inductance for a
2 ns current rise. The source peaks at 1.30 A at 2 kV and 2.60 A at 4 kV
into the bench's own short. The four zaps follow "Electrostatic Discharge
Protection Circuit Design in Deep Sub-Micron Technology for Automotive
Application", section 2.2, with VSS grounded in PS and NS and VDD grounded
in PD and ND. A positive zap (PS, PD) flows through the pfet drain diodes to
VDD, and in PS on through the clamp to VSS. A negative zap (NS, ND) flows
from VSS through the nfet drain diodes to the pad, and in ND from VDD through
the clamp first. The run lasts 4 us, past the clamp's release at
about 1 us.

Each segment's diodes have about 3.8 ohm of strap in series, most of it the
kit's contact resistance, which raises the CTLE gate-to-source peaks from
1.53 V (schematic without straps) to 2.77 V at 2 kV. The 4 kV stretch rows
miss on gate-to-source (up to 4.41 V, PD at ss_cold). The ``ladder`` bench
finds 0.22 to 0.26 of the conductance of the four segments lumped on one pad,
for the same reason.

4.6 Margins
-----------

The eye rows are taken at the limiter's saturated output, so they show that
the chain works but not how much margin it has. The margin records below
come from ``make margins`` (``doc/records/margin_*.txt``), on the extracted
core at tt and ff_cold. The searches are coarse, and each gives the grid's
resolution.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Corner
     - 2 Gb/s
     - 1 Gb/s
   * - Eye at the CTLE output, 6 dB channel, 400 mV launch
     - tt
     - 85.3 mV
     - 137.3 mV
   * - Eye at the CTLE output, 6 dB channel, 400 mV launch
     - ff_cold
     - 73.2 mV
     - 120.7 mV
   * - Largest channel loss at 1 GHz with no errors, same line shape
     - tt
     - 21.2 dB or more
     - 24.2 dB (errors at 30.4 dB)
   * - Largest channel loss at 1 GHz with no errors, same line shape
     - ff_cold
     - 18.1 dB (errors at 21.2 dB)
     - 24.2 dB (errors at 30.4 dB)
   * - Smallest launch with no errors, open circuit, 6 dB channel
     - tt and ff_cold
     - below 12.5 mV
     - below 12.5 mV

Errors appear where the CTLE output's eye closes, so the limiter adds no
loss of margin of its own. ngspice's devices make no noise in transient, so
the launch sweep holds no noise. The real floor is set by the input-referred
noise and the residual offset, and no noise run has been made. The searches
were not refined below the coarse grid, and none was run at the crossings.

5. Plots
========

The plots are written by ``make datasheet`` (eyes, return loss, HBM, psr and
the model)
and by ``layout/rx_core.py --png`` (the layout). Each says in its title
whether it comes from the schematic or the extracted core.

.. image:: plots/eye2g_ff_cold.png
.. image:: plots/eye1g_ff_cold.png
.. image:: plots/s11_corners.png
.. image:: plots/hbm_ss_cold.png
.. image:: plots/psr_seeds.png
.. image:: plots/model_ss_hot.png
.. image:: plots/rx_core_layout.png

6. Not run
==========

The following were not run. Open items stand in ``signoff/pending``: the
offset loop's missing gain at 1 Gb/s at the ff, 105 C, 1.62 V crossing, and
two planted faults that no check catches.

- No noise analysis (``.noise``) has been run, so no figure includes noise.
- Long patterns (PRBS15) and fine margin sweeps on the model.
- The offset row runs at tt only, as the specification sets.
