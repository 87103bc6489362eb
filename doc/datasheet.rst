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

Every leaf block is drawn. The core (the eight ESD segments, the
termination and the CTLE input pair) measures 144.68 x 120.64 um
(17,454 um2), the rail clamp 174.60 x 187.68 um (32,838 um2), the offset
loop 18,804 um2, the CTLE 9,844 um2, the limiter 3,916 um2 and the bias
2,140 um2, each as its bounding box. The pin-to-pin diodes and the wiring
between the blocks are schematic estimates until a top level is drawn.

2. Summary
==========

Every figure in the table below comes from one ``signoff run
signoff/raimatch.toml``, the CI run of commit 411a146 on a clean clone, over
the corners tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, passives high),
ss_cold (1.62 V, -40 C, passives high) and ff_cold (1.98 V, -40 C, passives
low). Every drawn block is simulated from its Magic extraction with the
resistance that its layout script computes for its high-current paths, and
the pin-to-pin diodes and the nets between the blocks from their schematic
estimates. The run leaves the same figures in ``spec/table.md``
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
     - 835.3 mV
     - ff_cold
     - 685.3 mV
   * - eye_1g: vertical eye at the limiter output
     - >= 200 mV
     - 385.2 mV
     - ff_cold
     - 183.6 mV
   * - s11_2g: Sdd11, DC to 2 GHz
     - <= -10 dB
     - -16.1 dB
     - ss_hot, 2 Gb/s
     - 6.1 dB
   * - 2 kV HBM, CTLE gate-to-source, PS NS PD ND
     - <= 3.6 V
     - 1.76 V
     - ss_cold, PS
     - 1.84 V
   * - 2 kV HBM, VDD to VSS, PS NS PD ND
     - <= 3.6 V
     - 2.16 V
     - ss_cold, ND
     - 1.44 V
   * - psr: 100 MHz VDD ripple at the output, worst of 30 seeds
     - <= -30 dB
     - -34.9 dB
     - ss_cold, 2 Gb/s, seed 5
     - 4.9 dB
   * - loop_stability: offset loop phase margin
     - >= 60 deg
     - 91.5 deg
     - ss_cold, 2 Gb/s
     - 31.5 deg
   * - power_2g
     - <= 22 mW
     - 16.08 mW
     - tt
     - 5.92 mW
   * - power_1g
     - <= 11 mW
     - 9.11 mW
     - tt
     - 1.89 mW
   * - ring: overshoot at the largest input
     - <= 10%
     - 6.38%
     - ss_hot, 1 Gb/s
     - 3.62%
   * - ramp: current in the clamp's VDD strap in a 10 us power-up ramp
     - <= 1 mA
     - 21.7 uA
     - ff_cold
     - met
   * - model_peak_2g: model against transistors, peaking at 1 GHz
     - <= 1 dB
     - 0.124 dB
     - ss_hot
     - 0.88 dB
   * - model_peak_1g: model against transistors, peaking at 500 MHz
     - <= 1 dB
     - 0.259 dB
     - ss_hot
     - 0.74 dB
   * - model_switch_rise (own row): fitted CTLE peaking at 500 MHz, 1 Gb/s
       less 2 Gb/s
     - >= -0.4 dB
     - -0.180 dB
     - ss_hot
     - 0.22 dB
   * - s11_4g: Sdd11 to 4 GHz (stretch)
     - <= -10 dB
     - -15.6 dB
     - ss_hot, 2 Gb/s
     - 5.6 dB
   * - hbm4k_vgs: 4 kV HBM, gate-to-source (stretch)
     - <= 3.6 V
     - 2.42 V
     - ss_cold, PS
     - 1.18 V
   * - hbm4k_supply: 4 kV HBM, VDD to VSS (stretch)
     - <= 3.6 V
     - 2.47 V
     - ss_cold, ND
     - 1.13 V
   * - offset: input-referred offset, sigma of 30 seeds (reported)
     - none
     - 7.39 mV
     - tt
     -
   * - core_area (reported)
     - none
     - 17,454 um2
     -
     -
   * - conductance: ladder against four segments lumped on the pad
       (reported)
     - none
     - 0.263
     - ff_cold, ND
     -

The configuration's own rows hold the testbench, the rest state of the HBM
zaps, the CTLE pair's gate-to-drain in every zap, the pin-to-pin zaps
(section 4.7), the noise and sensitivity (section 4.9), the model's
corner sets (section 4.6), the power-down mode (section 4.4) and the offset
loop's gain and corner (section 4.3). They are met in the same run, except the stretch
rows marked below.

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
   * - hbm_supply_t0, hbm_iref_t0: VDD and IREF before each of the six
       zaps
     - <= 10 mV
     - 8.5e-19 V
     - every corner
   * - hbm_vgd: 2 kV, CTLE gate-to-drain, PS NS PD ND
     - <= 3.6 V
     - 3.21 V
     - ss_cold, ND
   * - hbm_p2p_vgs, hbm_p2p_vgd: 2 kV pin-to-pin, gate-to-source and
       gate-to-drain
     - <= 3.6 V
     - 2.83 V, 2.98 V
     - ss_cold, PADP negative
   * - hbm4k_vgd: 4 kV, gate-to-drain (stretch, missed)
     - <= 3.6 V
     - 4.30 V
     - ss_hot, ND
   * - hbm4k_p2p_vgs, hbm4k_p2p_vgd: 4 kV pin-to-pin (stretch, missed)
     - <= 3.6 V
     - 3.98 V, 3.99 V
     - ss_hot, PADP negative
   * - cross_leakage: pin-to-pin diodes, lines at VDD and 100 mV apart
       (reported)
     - none
     - 1.39 nA
     - ss_hot
   * - cross_c_diff: their differential capacitance a side (reported)
     - none
     - 47.4 fF
     - ss_hot
   * - res_noise: one res_high_po's noise density over sqrt(4kTR)
     - 0.9 to 1.1
     - 1.000
     - every corner
   * - source_noise: the 50 ohm sources' noise over 4kT 100 ohm through
       their gain
     - 0.98 to 1.02
     - 0.9997
     - ss_hot, 2 Gb/s
   * - sensitivity_2g, sensitivity_1g: sensitivity at a BER of 1e-12,
       worst of 30 seeds (stretch, missed)
     - <= 5 mV
     - 6.68 mV, 5.01 mV
     - ss_hot, seeds 3 and 9
   * - sensitivity_noise: its noise term, no mismatch (reported)
     - none
     - 6.57 mV
     - ss_hot, 2 Gb/s
   * - sensitivity_offset: its offset term, worst seed (reported)
     - none
     - 0.13 mV
     - tt, 1 Gb/s, seed 2
   * - model_set_match: committed model set against the fit
     - <= 0.05%
     - 0%
     - every corner

Each drawn block is signed off on its own by its configuration in
``signoff/`` in the same CI run: zero DRC errors in KLayout's deck and in
Magic's full rules, an LVS match, its own rows on its extraction, and its
planted layout fault caught. All six give SIGNOFF PASS. The worst figure of
each block's rows over the four corners is given below.

.. list-table::
   :header-rows: 1
   :widths: 46 20 16 18

   * - Block row
     - Limit
     - Worst
     - Where
   * - rx_core: s11_2g on the core's extraction
     - <= -10 dB
     - -16.1 dB
     - ss_hot, 2 Gb/s
   * - clamp_zap: VDD to VSS across the clamp, 2.6 A pulse
     - <= 2.5 V
     - 2.38 V
     - ss_cold
   * - ctle_peak_2g: CTLE peaking at 1 GHz, 2 Gb/s
     - 4.5 to 9.0 dB
     - 5.16 dB, 7.82 dB
     - ff_cold, ss_cold
   * - ctle_peak_1g: CTLE peaking at 500 MHz, 1 Gb/s
     - 1.8 to 6.6 dB
     - 2.51 dB, 4.74 dB
     - ff_cold, ss_cold
   * - limiter_gain: the limiter chain's gain at 1 MHz
     - >= 20 dB
     - 25.34 dB
     - ff_cold
   * - limiter_bandwidth: its -3 dB frequency
     - >= 1.0 GHz
     - 1.68 GHz
     - ss_hot
   * - bias_tails: worst tail current against its units
     - <= 15%
     - 11.4%
     - ss_cold, 1 Gb/s
   * - loop_block_stability: phase margin of the drawn loop
     - >= 60 deg
     - 91.5 deg
     - ss_cold, 2 Gb/s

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
     - Limiter output, CML, 30 fF load a side, parked at VDD in power-down
   * - SPEED
     - input
     - CMOS level, high for 2 Gb/s, low for 1 Gb/s
   * - PD
     - input
     - CMOS level, high for power-down
   * - IREF
     - input
     - 50 uA reference current, sunk by the IP from a source at VDD. The
       host must stop it while PD is high, and the IP then holds the pin at
       VSS
   * - CLK
     - input
     - CMOS level, 10 to 50 MHz, for the calibration logic. It must run from
       PD falling or a SPEED change until READY, and may stop once READY is
       high
   * - READY
     - output
     - CMOS level, high while the trim holds a code found in the present
       mode. It falls at once on a SPEED change, with or without CLK
   * - VDD, VSS
     - supply
     - Supply and ground

The analog macro, ``ip/raimatch.spice``, and the logic, ``rtl/raimatch_cal.sv``,
are joined by the following signals inside the IP.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Signal
     - From
     - Description
   * - CODE[6:0]
     - logic
     - Trim code, CODE[0] the LSB. Raising it raises OUTP less OUTN
   * - HOLD
     - logic
     - High from reset until READY, shorts the offset loop's filter input
   * - STROBE
     - logic
     - One CLK cycle high per search step, the comparator evaluates while high
   * - SWAP
     - logic
     - High during the second search, exchanges the comparator's inputs
   * - CMP
     - macro
     - The comparator's last decision, high when OUTP is above OUTN with SWAP
       low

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
   * - CLK
     - 10 MHz
     -
     - 50 MHz

4. Application notes
====================

4.1 Coupling and common-mode impedance
--------------------------------------

The input must be AC-coupled, or driven by a transmitter that sets its own
common mode at VDD and draws no DC current through the termination. The
centre tap is fed from VDD through about 1.2 kohm with 3.6 pF to VSS, which
keeps VDD ripple off the input common mode. The common-mode input impedance
is therefore 1225 ohm at DC and 242 ohm at 100 MHz (``s11`` bench, tt,
extracted core, run by ``make``), and 1018 to 1369 ohm at DC over the
crossings (schematic). A DC-coupled CML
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

The loop low-passes the limiter output through 500 kohm a side into a
Miller integrator, a resistor-loaded pair with about 9 pF from each output
back to its input, and its outputs drive an auxiliary pair that feeds a
differential current into the CTLE sources. The Miller capacitance raises
the DC loop gain to 24.3 to 38.4 dB over the corners while the closed-loop
corner stays at 80.6 to 351 kHz, with 91.5 deg of phase margin or more
(``loop`` bench, every corner and both speeds, the CI run named in section 2).
The loop removes DC from the data path below that corner. Over the longest
run of PRBS7 at 1 Gb/s (seven equal bits) the signal droops by at most 1.1%
(ss_cold), taken from the measured unity-gain frequency. The residual
output offset over the 30 psr seeds has a standard deviation of 2.2 to 3.5 mV at 2 Gb/s (largest 8.5 mV, ss_hot) and 1.5 to 2.1 mV at 1 Gb/s (largest 6.3 mV)
(``psr``, every drawn block extracted). The input-referred offset is not
trimmed.

At the crossings inside the supply and temperature ranges the DC gain is
11.7 to 38.0 dB and the corner 29.6 to 287 kHz, the lowest gain at ff,
105 C and 1.62 V with passives low and SPEED low (``make crossings``,
schematic).

4.4 Power-down and wake-up
--------------------------

PD high pulls the bias lines VBN and VBC to VSS, so every tail of the CTLE,
the limiter and the offset loop is off, and holds the IREF pin at VSS. The
host must stop IREF while PD is high. The termination, the ESD ladder and
the clamp are unchanged, so the return loss still holds. Both outputs park
at VDD through the limiter's loads.

The power-down figures are given below, with every drawn block extracted.
The logic draws nothing from VDD in ngspice, so the powerdown bench draws
the routed logic's 2.035 uA with PD high and CLK at 50 MHz (``make flow``)
from VDD beside the analog part.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VDD current, PD high, IREF stopped, CLK at 50 MHz, logic included
       (limit 5 uA at tt)
     - 2.086 uA
     - 2.381 uA
     - 2.036 uA
     - 2.053 uA
   * - Sdd11 to 2 GHz, PD high, worst of both speeds (limit -10 dB)
     - -25.30 dB
     - -16.31 dB
     - -19.44 dB
     - -24.34 dB
   * - Wake-up time, the trim's search included (limit 20 us)
     - 3.53 us
     - 3.53 us
     - 4.06 us
     - 4.13 us

The wake-up starts when PD falls, with IREF started on the same edge and
CLK running. The bias lines settle within 1.5 us, the trim's search runs
until READY at 3.65 us (CLK at 50 MHz), and the offset loop then starts
from what the trim leaves of a 23 mV input offset. The wake-up time
is the last instant at which VBN or VBC stood more than 1 mV, the output
offset more than 5 mV, or the CTLE sources' common mode more than 1 mV from
its settled value. A PRBS7 burst at 2 Gb/s after it is received with no
error at every corner.

4.5 Offset trim and calibration
-------------------------------

A seven-bit binary-weighted DAC of 127 unit nfet current sources sinks a
differential current from the CTLE sources. Each unit has its own tail and
is steered to SP or SN by a pair of nfet switches, driven by its bit through
two inverters in the cell. A current dI between the sources is cancelled by
an input of dI x RS / 2, whatever the pair's gm, so the units take their
gate from a local diode whose width halves with SPEED, and the DAC's current
is the same in both modes. A share of the diode's current comes from VDD
through poly, which narrows the step's spread over the corners. The bit
drivers run from a rail filtered by 10 kohm and an nfet capacitor, which
keeps VDD ripple off the switches' gates. PD cuts the supply share and pulls
the units' gate to VSS. Raising the code raises OUTP less OUTN, and code 63
is where the search ends without mismatch.

A StrongARM comparator on the limiter outputs decides the sign of the
output while STROBE is high. A pair of transmission gates ahead of it
exchanges its inputs while SWAP is high, and an SR latch behind it holds
CMP between evaluations. A transmission gate across the offset loop's filter
input shorts it while HOLD is high, so the loop's correction stays at its
zero state during the search while the integrator and the auxiliary pair run.

The calibration logic, ``rtl/raimatch_cal.sv``, runs the search on CLK. Its
flops are reset while PD is high, and sky130_fd_sc_hd__dlclkp_1 stops their
clock there. The sequence after PD falls is given below, in cycles of CLK.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Step
     - Cycles
     - Outputs
   * - PD released through two flops, SPEED latched
     - 2 to 3
     - HOLD high, code 64
   * - Bias settling
     - 96
     - HOLD high, code 64
   * - First search, seven steps MSB first, each with 4 cycles of settling,
       one of STROBE and one to read CMP
     - 42
     - the trial bit set, cleared when CMP says the output is too high
   * - Second search, the same with SWAP high and the decision inverted
     - 42
     - SWAP high
   * - Mean of the two codes, rounded up, loaded
     - 1
     - HOLD falls, READY rises, no output moves after this

READY comes 184 cycles after PD falls, 18.4 us at 10 MHz (``logic``
bench) and 3.65 us at 50 MHz (``wake`` bench, every corner). A SPEED change
drops READY at once through a comparison with the latched SPEED, with or
without CLK, and the search runs again once CLK runs. The input must be
idle while the search runs, and CLK must run from PD falling or a SPEED
change until READY.

The trim's figures are given below, from the CI run of commit 411a146 (every
drawn block extracted, the DAC and the comparator from their schematics).
The DAC bench holds the line, the core,
the CTLE, the bias and the DAC, and nulls the CTLE output with the pad
voltage at six codes. The figures are the worst of 30 seeds at every
corner and both speeds.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Worst
   * - Step at the pads (``trim_step``)
     - at most 1 mV
     - 0.925 mV, ss_hot, 1 Gb/s
   * - Range either way from code 63 (``trim_range``)
     - at least 43.3 mV
     - 48.13 mV, ff_cold, 1 Gb/s
   * - Smallest step at the carries 31/32 and 63/64 (``trim_monotonic``)
     - above 0 LSB
     - 0.70 LSB, ss_cold
   * - Untrimmed input-referred offset, sigma of 30 seeds (``offset``,
       ``offset_1g`` at tt; design runs at the other corners)
     - reported
     - 8.08 mV, ss_cold, 1 Gb/s
   * - Residual input-referred offset after the trim and the loop (``trim_residual``)
     - at most 0.5 mV
     - 0.064 mV, tt, 1 Gb/s

The range's floor is five times 8.66 mV, the largest untrimmed sigma
measured before the trim was built (tt, 2 Gb/s). With the trim in the
netlist the untrimmed sigma is 7.34 to 7.53 mV at 2 Gb/s and 6.69 to
8.08 mV at 1 Gb/s over the corners (``offset`` bench at both speeds and
every corner, run while the trim was sized), so the floor covers 5.4 sigma
at the worst corner and speed. The comparator's own offset sigma is 3.6 to
6.4 mV over the corners and speeds, and the residue after chopping 0.17 to
0.84 mV sigma, at the limiter output (``cal_comparator`` bench, schematic,
design runs). Referred to the pads through the chain's flat gain (4.6 to
10.7), the worst residue is 0.18 mV, under a quarter of a step.

The logic is placed and routed by the stock OpenROAD flow for sky130hd at
50 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty and a 5% derate. The kit has no Liberty at 105 C and 1.62 V, so the
slow corner is a little optimistic against ss_hot. Its figures are given
below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Failures of the logic bench, RTL and routed netlist
     - 0 and 0
   * - Unknown outputs in the reset test, RTL and routed netlist
     - 0 and 0
   * - Routing DRC and antenna violations
     - 0
   * - Setup and hold slack, slow corner
     - 9.440 ns and 0.675 ns
   * - Setup and hold slack, fast corner
     - 11.546 ns and 0.206 ns
   * - Power with PD high and CLK at 50 MHz, tt Liberty
     - 3.663 uW (2.035 uA), in ``pd_current``

In the ``wake`` bench the logic runs in Icarus through d_cosim, with the
comparator, the DAC and the HOLD switch as transistors, CLK at 50 MHz and a
23 mV offset at the source. The loaded code is 77 at tt, ss_hot and ss_cold
and 76 at ff_cold, where the search's code, the last below the output's
zero, is 77 at every corner. At ff_cold both searches judged code 77, whose
output stood 0.66 mV below zero, as too high. No output of the logic moves
after READY, and the PRBS7 burst that follows has no error.

4.6 Behavioural model
---------------------

``model/raimatch_rx.va`` is a Verilog-A model of the CTLE, the limiter and
the offset loop for OpenVAF. The CTLE has a DC gain, one zero and two poles a
mode, each limiter stage a tanh with its own gain, swing and pole, and the
loop a high-pass with its own corner. The ``model`` bench fits every
parameter at the corner it runs, from AC runs of each block loaded by the
next and from a slow transfer ramp of each stage, and compares the chain's
peaking at the mode's Nyquist frequency with the transistors' (section 2).
Peaking is the gain at 1 GHz (2 Gb/s) or 500 MHz (1 Gb/s) less the gain at
10 MHz, above the loop's corner. At ss_hot the model gives 6.76 and 4.62 dB
against 6.64 and 4.88 dB on the transistors (``signoff sim
signoff/raimatch.toml model --corner ss_hot`` on commit c793482, every drawn
block extracted, the trim DAC from its schematic).

``make model-sets`` writes the fitted parameters of each corner to
``model/sets/<corner>.spice``, one ``.param`` line a parameter for both
modes, and ``model/example.spice`` shows how to instantiate the model with a
set. The committed sets come from commit 593366e with every drawn block
extracted, and the own row ``model_set_match`` holds each at 0.05% of the
model bench's fit in every CI run (0% at all four corners in the CI run of
commit 411a146). The table below gives the main parameters of the 2 Gb/s
mode, to three significant figures. ``make model-sets`` writes it from the
committed sets (``tools/set_table.py``), and a test holds it equal to them.

.. begin of the table generated by make model-sets (tools/set_table.py) from model/sets; do not edit

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter (2 Gb/s)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``loop_corner_2g``, loop corner (kHz)
     - 159
     - 159
     - 369
     - 157
   * - ``ctle_gain_2g``, CTLE DC gain
     - 0.528
     - 0.528
     - 0.560
     - 0.527
   * - ``ctle_zero_2g``, CTLE zero (MHz)
     - 367
     - 274
     - 295
     - 502
   * - ``ctle_pole1_2g``, CTLE first pole (GHz)
     - 1.15
     - 0.865
     - 1.04
     - 1.53
   * - ``ctle_pole2_2g``, CTLE second pole (GHz)
     - 7.43
     - 6.20
     - 6.65
     - 8.99
   * - ``gain1_2g``, stage 1 gain
     - 2.65
     - 2.65
     - 3.28
     - 2.55
   * - ``swing1_2g``, stage 1 swing (V)
     - 0.468
     - 0.538
     - 0.507
     - 0.396
   * - ``pole1_2g``, stage 1 pole (GHz)
     - 4.26
     - 3.55
     - 3.77
     - 5.21
   * - ``gain3_2g``, stage 3 gain
     - 2.99
     - 3.03
     - 3.70
     - 2.82
   * - ``swing3_2g``, stage 3 swing (V)
     - 0.518
     - 0.597
     - 0.570
     - 0.439
   * - ``pole3_2g``, stage 3 pole (GHz)
     - 7.96
     - 6.31
     - 7.12
     - 10.1

.. end of the generated table

PRBS15 at 2 Gb/s through the bench channel into the model gives a 928.5 mV
eye at tt and 1,118.9 mV at ss_cold with no bit error, against 999.8 and
1,133.0 mV from the transistors with PRBS7 (``make model-prbs15``,
``doc/records/model_prbs15.txt``). The model takes 45 s of CPU time per
simulated microsecond, and the transistors 30 times as much.

4.7 ESD
-------

The HBM rows zap PADP on the unpowered IP, with every other pin floating
through 1 Gohm, from a 100 pF, 1.5 kohm source with a series inductance for a
2 ns current rise. The source peaks at 1.30 A at 2 kV and 2.60 A at 4 kV
into the bench's own short. The four rail zaps follow "Electrostatic
Discharge Protection Circuit Design in Deep Sub-Micron Technology for
Automotive Application", section 2.2, with VSS grounded in PS and NS and VDD
grounded in PD and ND. A positive zap (PS, PD) flows through the pfet drain
diodes to VDD, and in PS on through the clamp to VSS. A negative zap (NS, ND)
flows from VSS through the nfet drain diodes to the pad, and in ND from VDD
through the clamp first. Two pin-to-pin zaps drive PADP positive and
negative against a grounded PADN with both rails floating, as JS-001 zaps
pairs of non-supply pins. Their current flows through the anti-parallel
diodes between the pads and, in parallel, through a segment diode, the
rails, the clamp and a segment diode of the other line. The run lasts 4 us,
past the clamp's release at about 1 us.

Every zap prints the CTLE pair's gate-to-source, gate-to-drain and
gate-to-VSS peaks for both devices. The table below gives the worst of the
four corners of each, on the extracted core and clamp (CI run of commit
3461abf). The limit of every row is 3.6 V, and the 4 kV rows are stretch
rows.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - 2 kV, rail zaps
     - 2 kV, pin-to-pin
     - 4 kV, rail zaps
     - 4 kV, pin-to-pin
   * - Gate-to-source, larger device
     - 1.76 V (ss_cold, PS)
     - 2.83 V (ss_cold)
     - 2.42 V (ss_cold, PD)
     - 3.98 V (ss_hot)
   * - Gate-to-drain, larger device
     - 3.22 V (ss_cold, ND)
     - 2.98 V (ss_cold)
     - 4.30 V (ss_hot, ND)
     - 3.99 V (ss_hot)
   * - Gate-to-VSS, larger device (printed, no row)
     - 3.35 V (ss_cold, PS)
     - 3.18 V (ss_cold)
     - 4.62 V (ss_hot, PS)
     - 4.44 V (ss_hot)
   * - VDD to VSS
     - 2.16 V (ss_cold, ND)
     - 1.95 V (ss_cold)
     - 2.47 V (ss_cold, ND)
     - 2.28 V (ss_cold)

Each segment's diodes have 1.08 to 1.16 ohm of strap in series, 0.99 ohm of
it the segment's own contact cuts. Before the segments were contacted for the
pulse the straps were 3.70 to 3.85 ohm, and the 2 kV gate-to-source peak was
2.77 V and the 4 kV one 4.41 V (PD, ss_cold). In ND the pair's drain is held
near VDD by its load while its gate follows the pad, so the gate-to-drain
peak is the clamp voltage plus the nfet bank's drop. It misses 3.6 V at
4 kV. The pin-to-pin diodes are 8 um2 of anode each, sized for the line's
capacitance budget rather than the 4 kV current, so the 4 kV pin-to-pin rows
miss too. The cross-coupled SCR between the pads of a differential LNA by
Lin, Ker and Hsiao, which the pin-to-pin path follows in intent, protects by
snapback. Neither the kit's models nor ngspice hold snapback, so junction
diodes stand in, and no figure here takes credit for a parasitic bipolar.

The pin-to-pin diodes see at most the largest input in operation, 100 mV
across each, and leak 1.39 nA at ss_hot. They add 47.4 fF of differential
capacitance a side at ss_hot, which costs about 0.8 dB of S11 there.

The ``ladder`` bench compares the ladder's discharge conductance at the HBM
peak with that of the same four segments lumped on one pad. The table below
gives the ratio both ways, worst of the four corners.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Ratio
     - PS
     - ND
   * - Straps counted as wiring between the segments and the rails
     - 0.293
     - 0.263
   * - Each segment's own contacts counted in its on-resistance, as a
       measured device resistance would hold them
     - 0.428
     - 0.406

Each segment's own dynamic on-resistance is 2.09 to 2.34 ohm in PS and
about 1.8 ohm in ND (``ladder``, every corner), most of it the kit's fixed
body network behind each 5 um device.

On the schematic clamp at tt and 4 kV the trigger times out at about 1 us
while the HBM source still holds about 6 V, and the rail then rises to a
2.62 V plateau in the clamp's own zap. The extracted trigger is about 10%
slower and releases after the source is spent. The release therefore sits
close to a point where the rail lifts again. A longer trigger would move it
away, at a cost on the ramp row, and was not tried.

4.8 Margins
-----------

The eye rows are taken at the limiter's saturated output, so they show that
the chain works but not how much margin it has. The margin records below
come from ``make margins`` (``doc/records/margin_*.txt``), on the extracted
core at tt and ff_cold, before the segments were contacted and the clamp
drawn. The searches are coarse, and each gives the grid's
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

4.9 Noise and sensitivity
-------------------------

The ``psr`` bench, after its ripple analysis, runs ``.noise`` on the whole
receiver at the operating point that the offset loop settles to, from the pads to the output, with
ngspice's sparse solver. The output noise is integrated from 100 kHz to the
bit rate and referred to the pads through the gain at 10 MHz, which is the
cautious choice because the chain peaks above it. The source's own noise is
left out, and its share is checked against 4kT 100 ohm (own row
``source_noise``). ngspice's devices make no noise in a transient, so every
noise figure is an estimate from ``.noise``. The table gives the nominal
runs of the CI run of commit 106d8bf.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 15 15

   * - Corner, mode
     - Gain at 10 MHz
     - Output rms
     - Input rms, 10 MHz gain
     - Input rms, Nyquist gain
     - Noise term
   * - tt, 2 Gb/s
     - 20.42 dB
     - 4.14 mV
     - 0.394 mV
     - 0.200 mV
     - 5.54 mV
   * - ss_hot, 2 Gb/s
     - 20.61 dB
     - 5.02 mV
     - 0.468 mV
     - 0.216 mV
     - 6.58 mV
   * - ss_cold, 2 Gb/s
     - 26.58 dB
     - 7.13 mV
     - 0.335 mV
     - 0.150 mV
     - 4.70 mV
   * - ff_cold, 2 Gb/s
     - 19.05 dB
     - 2.91 mV
     - 0.325 mV
     - 0.190 mV
     - 4.57 mV
   * - tt, 1 Gb/s
     - 13.34 dB
     - 1.30 mV
     - 0.281 mV
     - 0.184 mV
     - 3.95 mV
   * - ss_hot, 1 Gb/s
     - 13.20 dB
     - 1.59 mV
     - 0.348 mV
     - 0.202 mV
     - 4.89 mV
   * - ss_cold, 1 Gb/s
     - 20.48 dB
     - 2.56 mV
     - 0.242 mV
     - 0.140 mV
     - 3.40 mV
   * - ff_cold, 1 Gb/s
     - 12.61 dB
     - 0.964 mV
     - 0.226 mV
     - 0.168 mV
     - 3.17 mV

Sensitivity, peak-to-peak differential at the pads at a bit error ratio of
1e-12, is 2 x 7.03 x the input-referred rms plus twice the input-referred
residual offset, the output offset that the trim and the loop leave divided
by the 10 MHz gain. It is computed for each of the 30 psr seeds, each
trimmed as the calibration would trim it, and the worst seed is reported.
The goal is at most 5 mV. The table gives the CI run of commit 411a146.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 2 Gb/s
     - offset term, 2 Gb/s
     - 1 Gb/s
     - offset term, 1 Gb/s
   * - tt
     - 5.63 mV
     - 0.04 mV
     - 4.11 mV
     - 0.13 mV
   * - ss_hot
     - 6.68 mV
     - 0.06 mV
     - 5.01 mV
     - 0.09 mV
   * - ss_cold
     - 4.78 mV
     - 0.02 mV
     - 3.54 mV
     - 0.07 mV
   * - ff_cold
     - 4.67 mV
     - 0.06 mV
     - 3.33 mV
     - 0.12 mV

The figures are the worst seed of each corner and mode, and its offset
term. With the trim the offset term is at most 0.13 mV, and the noise term
sets the sensitivity. The goal is missed at 2 Gb/s at tt and ss_hot, where
the noise term alone exceeds 5 mV, and by 0.009 mV at one seed at ss_hot and
1 Gb/s. Meeting it needs more gain ahead of the limiter or a narrower band.
Referred through the chain's own pulse response, the peak less the other
bit times' magnitudes per unit of matched launch, the nominal noise term is
6.10 mV at ss_hot and 2 Gb/s against 6.57 mV flat-band
(``sensitivity_noise_eye``).

A transient at tt and 2 Gb/s checks the prediction (``make seeded-noise``,
``doc/records/seeded_noise.txt``). A seeded trrandom source of the
flat-band input-referred rms (0.394 mV at the pads, white to the bit rate)
is added at the pads to a 5.5 mV launch, whose clean eye (24.70 mV) and the
bench's output rms (4.12 mV, commit 1b524c0) predict 3.2 errors in 7,620 bits (1.4e-3 on the
worst bit). 77 errors were counted. The injected noise gave 6.17 mV rms at
the output, and the prediction from that measured rms is 79.7 errors, which
the count matches. A white source of the flat-band figure is amplified by the
chain's peaking, so the flat-band referral overstates the input-referred
noise by about 1.5 times, and the Nyquist referral understates it by about
1.3 times. The noise term of the sensitivity is therefore cautious.

5. Plots
========

The plots are written by ``make datasheet`` (eyes, return loss, HBM, psr and
the model) and by each layout script's ``--png`` (the layouts), which the
main job runs. Each says in its title whether it comes from the schematic or
an extraction. The committed eye, return-loss, HBM, psr and model plots were
drawn by ``tools/plot.py``, with the target's titles, from the run folders of
the CI run of commit 106d8bf, which hold the same runs at the same corners
that ``make datasheet`` makes. They show the receiver before the trim and
were not drawn again. The main job's plots (the tt eye, S11 and the
layouts) were drawn again on the trimmed receiver.

.. image:: plots/eye2g_ff_cold.png
.. image:: plots/eye1g_ff_cold.png
.. image:: plots/s11_corners.png
.. image:: plots/hbm_ss_cold.png
.. image:: plots/psr_seeds.png
.. image:: plots/model_ss_hot.png
.. image:: plots/rx_core_layout.png
.. image:: plots/clamp_layout.png
.. image:: plots/ctle_layout.png
.. image:: plots/limiter_layout.png
.. image:: plots/offset_loop_layout.png
.. image:: plots/bias_layout.png

6. Not run
==========

The following were not run. Open items stand in ``signoff/pending``: four
planted schematic faults that no bench reaches now that their blocks are
drawn, the power-down fault that no single missing gate can show
(section 4.4), the 5 mV sensitivity goal, the missed 4 kV stretch rows and
the drawings of the trim DAC and the comparator.

- The margin records of section 4.8 come from the extracted core before its
  segments were contacted and before the clamp and the signal path were
  drawn, and were not run again. ``make crossings`` runs every block from
  its schematic.
- The pin-to-pin diodes are not drawn. Their contact and well resistance is
  an estimate, and their capacitance is the schematic's.
- The run from the core to the clamp (0.09 ohm a rail) and the wiring
  between the drawn blocks are estimates until a top level is drawn.
- The eye and margin rows are noiseless transients. Noise enters only the
  sensitivity (section 4.9) and the seeded-noise check.
- Fine margin sweeps on the model.
- The offset rows run at tt only, as the specification sets. The untrimmed
  offset at the other corners comes from design runs of the offset bench.
- The trim DAC and the comparator are not drawn, and are simulated from
  their schematics.
- The comparator's decisions inside the whole receiver are judged only in
  the wake bench's transient, at 2 Gb/s and the nominal circuit.
- The seeded-noise check, the model's PRBS15 record, ``make margins`` and
  ``make crossings`` were not run again on the trimmed receiver, and
  ``make datasheet`` was not run again.
- The model has no trim, comparator or calibration logic. Its chain holds
  the DAC at code 63.
