===============================
raimatch design review findings
===============================

1. Scope
========

The plan was reviewed before any circuit was designed, and a second set of
cases was raised later by reading the plan and the specification. Later
reviews read the first cut, the drawn core, the plan for the work beyond
the specification, the drawn signal path and the plan for the offset trim.
Each finding
below gives the failing case, its severity, the fix taken in the design, and
the test or run that covers it. Figures are from the schematic, from the
``signoff sim`` run named beside them, unless the row says otherwise.

2. Findings of the first review
===============================

The table lists the nine findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A 100 pF, 1.5 kohm source with no inductance steps 1.33 A into the
       IP's few pF of rail, which passes 3.6 V within picoseconds.
     - blocker
     - The hbm bench adds 1.5 uH for a 2 ns current rise. The clamp gate is
       pulled up by a 400 um pfet, and the rail carries sixteen 100/8 um
       MOS decoupling gates.
     - ``hbm`` prints ``source_rise_ns`` (2.01 to 2.04 ns) and the time of
       every peak. Rows ``unpowered_hbm_*`` at every corner: worst 1.53 V
       gate-to-source (PS) and 1.99 V VDD to VSS (ND), both at ss_cold.
   * - R2
     - The supply-rejection budget could not close with single-device tails
       carrying 100 fF or more on their drains.
     - major
     - Every tail is cascoded. The budget is the sum of Vo / (Ik Zk) over the
       four stages.
     - Row ``psr`` with 30 seeds at both speeds and every corner, printing
       ``offset_out_mv`` per seed: worst -28.6 dB at ss_cold, 2 Gb/s, so the
       row is pending. ``tail_z`` by ``make records``: 13.3 to 24.8 kohm at
       100 MHz with 48 to 66 fF, short of the 60 kohm budget.
   * - R3
     - The psr row ran at tt alone.
     - major
     - The locked row runs its 30 seeds at all four corners.
     - Row ``psr`` at every corner.
   * - R4
     - The clamp was sized for 2 kV, the line drop was left out, and the gate
       bound was taken from the pad.
     - minor
     - The clamp is 5000/0.18 um for 4 kV. The hbm bench prints the pad,
       INP and VDD to VSS peaks separately.
     - ``hbm`` and the stretch rows ``hbm4k_vgs`` and ``hbm4k_supply`` at
       every corner.
   * - R5
     - An ideal IREF source in the hbm deck forward-biases the unpowered IP.
     - minor
     - IREF floats through 1 Gohm in the hbm deck, like every unpowered pin.
     - ``hbm`` prints ``supply_t0_v`` and ``iref_t0_v``, both below 3 fV at
       every corner.
   * - R6
     - The extra CTLE peaking capacitor switched between the sources would
       need a 100 um switch with only the pair's overdrive as gate drive.
     - minor
     - Capacitors from each source to an inner plate, with the switch
       between the inner plates and a full VDD of gate drive (see S1).
     - ``ctle_ac`` at both speeds, ``eye1g`` and ``psr`` at speed 0.
   * - R7
     - RL of 280 ohm leaves the CTLE pair out of saturation at 1.62 V with
       passives high.
     - minor
     - RL is sized at the high-resistance corners and the peaking is set by
       RS and CS.
     - ``eye2g``, ``prbs_2g`` and ``ring`` at ss_hot and ss_cold. The pair
       keeps 0.42 V above VDSAT at ss_hot (``ctle_ac`` by ``make
       records``).
   * - R8
     - One res_high_po leg cannot make 50 ohm because of its heads.
     - minor
     - Three legs of about 144 ohm in parallel on each side.
     - Row ``s11_2g`` at every corner.
   * - R9
     - The model's limiting swing cannot be fitted from AC runs.
     - minor
     - The model bench fits each stage's limit from a DC transfer sweep.
     - ``model`` at every corner and both speeds prints each stage's fitted
       swing beside the transistors' (at ss_hot and 2 Gb/s, 541, 512 and
       599 mV fitted against 488, 504 and 593 mV).

3. Cases of the second review
=============================

The second review raised five cases by reading the plan. Each was run on the
first cut where a circuit exists. Two changes to the plan came out of these
runs, the filtered centre tap (S2) and the CTLE's 2 Gb/s shunt legs (S5), and
both are listed here for the same review as the rest of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Two capacitors from the CTLE sources to a midpoint switched to VSS do
       not change the differential peaking, because the midpoint is a
       virtual ground, and they load the tails' common mode.
     - major
     - The switch sits between the two inner plates, and each inner plate is
       tied to VSS through about 200 kohm.
     - ``ctle_ac`` toggles SPEED with the tails held. At tt and 500 MHz the
       switch raises the peaking from 3.27 to 3.66 dB with the 2 Gb/s tails
       and from 3.04 to 3.42 dB with the 1 Gb/s tails. Own row
       ``model_switch_rise`` holds the 1 Gb/s mode's fitted 500 MHz peaking
       within 0.4 dB of the 2 Gb/s mode's (-0.015 to +0.18 dB over the
       corners, ``model``). The fault ``ctle_switch_on_speed`` puts the
       switch on the wrong mode and moves it to -1.00 dB at tt.
   * - S2
     - With the source referenced to the rippling VDD, psr hides the ripple
       that the termination's mismatch turns into a differential input.
     - major
     - The psr bench returns both 50 ohm source resistors to a quiet
       reference at VDD's DC level.
     - Row ``psr``. The term showed up (-45 dB at the input), so the
       centre tap is now fed from VDD through about 1.2 kohm with 3.6 pF to
       VSS, which holds it below -72 dB.
   * - S3
     - The plan put the rail's rise during clamp turn-on at 13 mV. It is
       volts, because 1.33 nC on 100 pF is 13 V.
     - major
     - The clamp gate is driven within about 0.33 ns of the inverters
       starting, and the decoupling gives about 28 pF unpowered and 100 pF
       once inverted.
     - ``hbm`` at ss_hot, PS: the rail peaked at 1.89 V at 1.13 ns during
       turn-on in the first cut. Row ``unpowered_hbm_ps_supply`` holds the
       peak, 1.97 V at ss_cold.
   * - S4
     - A capacitance-only extraction hides the metal resistance of the
       ESD discharge path.
     - major
     - ``layout/rx_core.py`` computes each segment's strap resistance
       (line strap, drain contacts, body ties, ring bars and rails inside
       the core) and the rails from the core to the clamp (100 um assumed)
       from the drawn sizes and the kit's sheet and cut figures, and writes
       them to ``build/layout/rx_core_straps.spice``. ``ip/raimatch.spice``
       places them between each line node and its segment and between the
       core's rails and the clamp's. About 3.7 to 3.9 ohm a segment, most
       of it the drain and ring contacts; 0.09 ohm a rail to the clamp.
     - ``hbm`` on the extracted core with the straps, ss_cold, 2 kV: 2.78 V
       gate-to-source (PS) and 1.96 V VDD to VSS (ND), against 1.53 V and
       1.99 V on the schematic without them.
   * - S5
     - The fallback rail filter of 5 ohm and 100 pF gives 0.4 dB at 100 MHz.
     - minor
     - The fallback was dropped. The limiter pairs are nfet_01v8_lvt, and at
       2 Gb/s the CTLE adds a switched shunt leg a side, which lifts the first
       limiter stage's input common mode.
     - ``limiter_headroom`` by ``make records``: every limiter cascode and
       tail keeps at least 50.8 mV above VDSAT at ss_cold and ss_hot at both
       speeds.

4. Cases of the review of the first cut
=======================================

The first cut was read as a netlist at a design review, and its sign-off run
was repeated on a clean clone. Eight cases came out of it. The table gives
each with the fix and the run that covers it. Figures are from the
schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - psr missed at -28.6 dB (ss_cold, 2 Gb/s). Each pair turns the
       common-mode ripple into differential current in proportion to its
       DC imbalance, and the 2 Gb/s shunt-leg pfets see VDD as their
       source-gate voltage.
     - blocker
     - An offset-cancellation loop (``ip/offset_loop.spice``) filters the
       limiter output through about 410 kohm and 11 pF a side and drives a
       120/1.5 um auxiliary pair near weak inversion into the CTLE sources.
       Its tail is 300 uA at 2 Gb/s and 600 uA at 1 Gb/s, twice the plan's
       budget, because half of it left no loop gain at ff, 105 C and 1.62 V
       (``doc/failures.rst`` 4.7). The shunt-leg pfet gates sit on a node
       held low through 200 kohm and tied to VDD by about 2 pF, which
       follows VDD to 0.998 at 100 MHz.
     - Row ``psr`` at every corner and both speeds on the extracted core,
       worst -37.9 dB (ss_cold, 2 Gb/s, sample 29). Row ``loop_stability``,
       worst 95.4 degrees (ss_cold, 2 Gb/s), with the closed-loop corner at
       most 348 kHz. ``psr`` prints the ripple at the input, the CTLE and
       each limiter stage, and the offset at each stage. The fault
       ``loop_gates_swapped`` turns the loop positive and fails
       ``loop_stability``.
   * - V2
     - The locked HBM rows gave no reason for a deck without a supply, so
       own copies stood in.
     - major
     - The locked rows carry the reason. The own copies and their pending
       row are gone, and both planted junction faults aim at
       ``hbm_ps_vgs``.
     - ``hbm_*`` rows at every corner.
   * - V3
     - The hbm run ended at 1 us, on the edge of the clamp's late peak, and
       nothing bounded the rest state.
     - major
     - The run lasts 4 us. The clamp releases by 1.08 us at every corner,
       and at 4 us the rail moves by at most 24 mV over the last
       microsecond. Own rows ``hbm_supply_t0`` and ``hbm_iref_t0`` hold the
       rest state to 10 mV.
     - ``hbm`` prints ``supply_late_peak_v`` with its time, and
       ``supply_end_v`` and ``supply_drift_v``. Latest late peak 2.115 V at
       1.63 us (ss_hot, PS, 4 kV).
   * - V4
     - The docs quoted the source peak as V/R.
     - minor
     - The figure is taken from the bench's own short.
     - ``hbm`` prints ``source_peak_a``, 1.30 A at 2 kV and 2.60 A at 4 kV
       at every corner.
   * - V5
     - The common-mode input impedance is about 1.2 kohm at DC, so a
       DC-coupled transmitter that sinks current through the termination
       would pull the pads down.
     - major
     - The README states that the link is AC-coupled, or that its
       transmitter sets its own common mode at VDD and draws no DC current
       through the termination.
     - ``s11`` prints ``zcm_dc_ohm`` and ``zcm_100m_ohm``, 1224 and 306 ohm
       at tt.
   * - V6
     - The bench channel's loss did not follow a line's shape, and its
       impedance wandered from 43 to 56 ohm.
     - minor
     - ``benches/channel.spice`` is generated by ``tools/channel_fit.py``
       for 3 sqrt(f/1 GHz) + 3 (f/1 GHz) dB, twenty sections a side whose
       series R-L branches and shunt R-C branches are exact duals, so the
       image impedance is 50 ohm at every frequency.
     - ``channel`` prints the loss at 0.1, 0.5, 1, 2 and 4 GHz (1.249,
       3.621, 6.003, 10.236 and 18.009 dB). Own rows hold 1 GHz, 100 MHz,
       2 GHz and the impedance (1.2% from 100 ohm at most).
   * - V7
     - The eye is taken at the saturated limiter output, so it shows that
       the chain works but not its margin.
     - minor
     - Margin figures come from the CTLE output and from sweeps of the
       channel loss and the launch.
     - ``make margins`` records, extracted core, tt and ff_cold. The CTLE
       output's eye is 73.2 mV at 2 Gb/s and 120.7 mV at 1 Gb/s at
       ff_cold. No errors up to 18.1 dB of channel loss at 2 Gb/s and
       24.2 dB at 1 Gb/s (ff_cold), and down to a 12.5 mV launch.
   * - V8
     - A dropped ad or pd does not remove the ESD diode in this kit's
       model, so the planted junction fault was not caught.
     - minor
     - None in the design. The miss stays listed.
     - ``signoff/pending`` lists ``segment_pfet_no_junction``.

5. Cases of the review of the drawn core
========================================

The review of the drawn core raised seven cases. The table lists them with
the run that now covers each.
The HBM figures are the worst of the four corners, on the extracted core and
clamp with their strap resistances, from the CI run of commit 3461abf.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - A zap from PADP to PADN with both rails floating put 3.82 V between
       the far side's CTLE gate and source at 2 kV (ss_cold) and 5.8 V at
       4 kV, because its current crossed a pfet diode, VDD, the clamp, VSS
       and an nfet diode.
     - major
     - Segment straps of 1.08 to 1.16 ohm (D2), and a pair of anti-parallel
       p+/n-well diodes between the pads (``ip/esd_cross.spice``), 8 um2 of
       anode each, with 42 ohm of contact and well resistance counted as a
       stated estimate.
     - ``hbm`` zaps 5 and 6 (PADP positive and negative against a grounded
       PADN) at every corner. Own rows ``hbm_p2p_vgs`` and ``hbm_p2p_vgd``
       at 2 kV: 2.83 V and 2.98 V. Stretch rows at 4 kV:
       3.99 V, missed.
   * - D2
     - Each segment's straps were 3.70 to 3.85 ohm, mostly licon on p+,
       which raised the 2 kV gate-to-source peak to 2.77 V and missed the
       4 kV stretch row at 4.41 V.
     - major
     - Three licon columns on the pfet drains and two on the nfet drains,
       4 um contacted ring bars and an 8 um p+ tap pad on the nfet block.
       The segment's devices grow from 136 to 200 fF (tt), and the line is
       re-tuned for a 291 fF node.
     - The strap file (1.078 to 1.163 ohm, held at 1.2 ohm by
       ``tests/test_layout.py``). ``hbm4k_vgs``: 2.42 V, met.
       ``ladder``: 0.263 with the straps as wiring.
   * - D3
     - In ND at 2 kV the pair's gate-to-drain reached 3.83 V (ss_cold), and
       nothing bounded it.
     - major
     - Every zap prints gate-to-drain and gate-to-VSS for both devices. The
       lower straps and the pin-to-pin diodes bring ND down.
     - Own row ``hbm_vgd`` at 2 kV (3.22 V, ND) and stretch row
       ``hbm4k_vgd`` (4.30 V, ND, missed).
   * - D4
     - The extracted sp and sn differed by 7.7%.
     - minor
     - The pair's units follow D ABBABAAB D, whose mirror maps A onto B, and
       both the source and the drain buses twist at the axis.
     - ``tools/pairs.py`` on the extraction: every P/N pair within 1.02%
       (sp/sn 21.48 against 21.70 fF).
   * - D5
     - The Verilog-A model ships with placeholder defaults.
     - minor
     - ``make model-sets`` writes one generated set a corner,
       ``model/sets/<corner>.spice``, holding both modes, and the README
       and ``model/example.spice`` show how to instantiate the model with
       one. ``make model-prbs15`` runs PRBS15 through the model at tt and
       ss_cold beside the transistors' PRBS7.
     - Own row ``model_set_match`` in every CI run: the model bench's fit
       against the committed set of its corner, 0% at all four corners
       (limit 0.05%), CI run of commit 1b524c0. ``tests/test_model_sets.py``
       tests the writer and the comparison.
   * - D6
     - No noise run exists, so the datasheet has no sensitivity.
     - minor
     - The ``noise`` bench runs ``.noise`` on the whole receiver with the
       sparse solver, and ``res_noise`` shows that res_high_po makes its
       full thermal noise (1.000 of sqrt(4kTR)). Sensitivity rows report
       the worst of 30 seeds, and ``make seeded-noise`` compares a seeded
       transient's error count with the prediction.
     - ``noise`` at every corner and both speeds in CI (commit 1b524c0):
       input-referred 0.22 to 0.47 mV rms, sensitivity 12.47 mV worst
       (ss_hot), missed against the 5 mV goal and listed in
       ``signoff/pending``. The seeded-noise record is
       ``doc/records/seeded_noise.txt``.
   * - D7
     - The main job's committed plots were stale, so ``make`` on a clean
       clone left the tree dirty.
     - minor
     - The plots that ``make`` draws are committed from the final design.
     - ``make`` on a clean clone of commit 3461abf, then ``git status``.

6. Cases of the review of the plan beyond the specification
===========================================================

One review read the plan for the work beyond the specification against the
landed design. The table lists its five cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The offset loop's auxiliary pair cannot give a 6 dB floor on the
       loop gain without taking the CTLE pair out of saturation at 1.62 V.
     - major
     - A Miller integrator (a resistor-loaded pair with 9 pF from each
       output back to its filter input) sits between the filter and the
       auxiliary pair. It multiplies the filter's capacitance by its gain,
       so the DC gain rises while the unity-gain frequency stays set by the
       filter resistor and the Miller capacitor. The divider to VSS is gone.
     - Own rows ``loop_gain`` (at least 6 dB) and ``loop_unity`` (at most
       500 kHz) at every corner and both speeds, beside
       ``loop_stability``. ``make crossings``: 11.7 dB, 29.6 kHz and
       104.9 deg at ff_hot_low, 1 Gb/s, where the old loop had no
       crossing.
   * - P2
     - A 2 uA power-down budget cannot hold while IREF is sourced from VDD.
     - major
     - PD high pulls VBN and VBC to VSS in the bias, holds the IREF pin at
       VSS and turns the VBC generator's pfet mirror off. The host stops
       IREF, and every bench does the same while PD is high. The loop
       carries no divider, so nothing draws from the parked outputs.
     - Own rows ``pd_current`` (at most 5 uA at tt) and
       ``pd_current_corners`` (printed), ``s11_pd``, ``wake_up``,
       ``wake_errors`` and ``wake_settled``. The planted slip
       ``bias_vbn_pulldown_off`` is caught by the bias's LVS and is a
       listed miss of ``pd_current``.
   * - P3
     - A junction from each CTLE source to its gate helps neither positive
       gate-to-source nor gate-to-drain, and the SCR of the pin-to-pin
       anchor needs snapback, which the models do not hold.
     - major
     - Anti-parallel junction diodes between the pads carry the pin-to-pin
       zap. Their capacitance is counted twice in the differential mode.
     - ``cross`` prints the leakage at the largest input (1.39 nA at
       ss_hot) and the differential capacitance (47.4 fF a side at
       ss_hot). ``hbm_vgd`` and the pin-to-pin rows.
   * - P4
     - The drawn clamp's metal and contacts would reach no simulation,
       because the extraction is capacitance only.
     - major
     - ``layout/clamp.py`` writes the clamp's own strap resistance
       (34.8 mohm to VDD and 33.5 mohm to VSS), and ``ip/raimatch.spice``
       places it in series with the extracted clamp. The CTLE's and the
       offset loop's scripts write their rail and tail-path resistance
       (``r_ctle_vdd`` 0.685 ohm, ``r_ctle_vss`` 1.609 ohm,
       ``r_loop_vss`` 3.74 ohm), and the limiter's and the bias's scripts state in
       their headers that no such path reaches 0.5 ohm. The run from the
       core to the clamp and the nets between the cells stay stated
       estimates.
     - ``signoff/clamp.toml``: own row ``clamp_zap``, 2.38 V at
       ss_cold against 2.5 V, and the layout fault
       ``clamp_gate_off_driver``. ``signoff/ctle.toml``,
       ``limiter.toml``, ``bias.toml`` and ``offset_loop.toml``: SIGNOFF
       PASS each, with its own row and layout fault (CI run of commit
       1b524c0).
   * - P5
     - A 2.5 mV sensitivity goal counted the residual offset once and
       ignored the CTLE's low-frequency gain.
     - major
     - Sensitivity is 2 x 7.03 x the input-referred rms plus twice the
       input-referred residual offset, computed for each of the 30 seeds,
       and the goal is 5 mV. The seeded-noise check runs at a launch where
       the prediction is near a bit error ratio of 1e-3.
     - Stretch rows ``sensitivity_2g`` and ``sensitivity_1g`` with the two
       terms apart (``sensitivity_noise``, ``sensitivity_offset``): worst
       12.47 mV at ss_hot, goal missed and listed. ``make seeded-noise``:
       counted errors against the prediction in
       ``doc/records/seeded_noise.txt``.

7. Cases of the review of the drawn signal path
===============================================

One review read the drawn signal path, its benches and the CI run. The
table lists its five cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - CI took 31 minutes and 210 CPU-minutes on 8 cores, against 25
       minutes and 150 CPU-minutes.
     - major
     - The offset bench finds its crossing by secant steps on operating
       points, the eye benches step at up to 40 ps and the ring and power
       benches at up to 20 ps, and one psr deck runs the ripple, the gain
       and the noise for each seed, with KLU but for the noise. No corner,
       seed or bit was dropped.
     - ``.ci/run`` prints its CPU time, and the README gives it with its
       commit (section 1.11). With the trim's search in every psr seed the
       run is over the budget again, and the README says so.
   * - E2
     - No planted circuit fault moves a figure of the model, since the
       CTLE is drawn.
     - major
     - The same slip is planted in ``layout/ctle.py``: the switch's gate
       bar is drawn onto the CTLE's local copy of SPEED, and its via to the
       SPEEDB line is left out.
     - ``ctle_switch_on_speed_layout`` in ``signoff/raimatch.toml``, built
       with ``make layout`` and caught by ``model_switch_rise`` (-1.055 dB
       at tt on the model bench with the patch, against at least -0.4 dB).
       ``ctle_switch_on_speed`` stays a listed miss.
   * - E3
     - The untrimmed offset is measured at 2 Gb/s only.
     - minor
     - The offset bench also runs at 1 Gb/s, and finds its crossing by
       secant steps on operating points.
     - ``offset_1g`` beside the locked ``offset`` row. Both speeds were also
       run at every corner while the trim was sized (README section 1.12).
   * - E4
     - The noise term alone exceeds the 5 mV goal at ss_hot and 2 Gb/s,
       and its flat-band referral is cautious by about 1.5 times.
     - minor
     - The psr deck's nominal runs also take the pulse response of one
       small bit and refer the noise through its eye opening (the peak less
       the magnitudes at the other bit times) per unit of matched launch.
     - ``sensitivity_noise_eye``, beside ``sensitivity_noise``. Lower noise
       needs its own design step, and ``sensitivity_5mv`` stays in
       ``signoff/pending``.
   * - E5
     - ``make margin-loss`` fails on a clean clone, because nothing makes
       ``build/margin/`` first.
     - minor
     - The rule that writes the scaled channel makes its folder.
     - ``make build/margin/channel_scaled.spice`` on a clean clone writes
       the channel. ``make margins`` was not run again on the trimmed
       receiver, so the margin records still show the core before its
       segments were contacted.

8. Cases of the review of the offset trim plan
==============================================

One review read the plan for the offset trim and its calibration logic.
The table lists its five cases with the fixes that were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - A trim DAC whose current halves with SPEED covers only 2.6 sigma at
       1 Gb/s.
     - major
     - The DAC's units take their gate from a local diode whose width
       halves with the mode, so its current is the same in both modes.
     - ``trim_step``, ``trim_range`` and ``trim_monotonic`` at every corner
       and both speeds with 30 seeds, and ``offset_1g``.
   * - T2
     - A search that stops where the comparator flips leaves the
       comparator's offset in the chain.
     - major
     - The comparator sits behind a SWAP pair, the second search runs with
       SWAP high and its decision inverted, and the mean code is loaded.
     - ``comparator_offset`` and ``comparator_decision``, the logic bench's
       comparator-offset cases (``logic_failures``), the planted fault
       ``cal_swap_not_inverted``, and ``cal_code`` in the wake bench.
   * - T3
     - With CLK stopped after READY, a SPEED change never reaches a
       synchroniser.
     - major
     - Asynchronous reset on PD, SPEED latched at each search, and READY
       cleared combinationally while SPEED differs from it.
     - The logic bench's SPEED, PD and stopped-clock cases
       (``logic_failures``), the reset test (``logic_unknowns``), and both
       on the routed netlist (``logic_netlist_failures``,
       ``logic_netlist_unknowns``).
   * - T4
     - A free-running clock in power-down costs about 33 uA at 50 MHz.
     - major
     - sky130_fd_sc_hd__dlclkp_1 ahead of every flop, enabled by PD low.
       The routed logic's current with PD high and CLK at 50 MHz is drawn
       from VDD in the powerdown bench.
     - ``pd_current`` (analog and logic together) and
       ``logic_pd_current``.
   * - T5
     - The trim's runs were outside the CI budget.
     - major
     - Two operating points and one check per seed in the merged psr
       deck, the DAC on a DAC-and-CTLE bench of six operating points, one
       logic transient a corner that also serves as the wake-up bench, and
       the cheaper offset, ring and 1 Gb/s eye benches.
     - ``.ci/run``'s CPU time, in the README.

9. Cases raised in the project's issues
=======================================

One case came from reading the documents against the committed files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - I1
     - Datasheet section 4.6 and README section 1.8 gave the 1b524c0 fit,
       refit four times since.
     - minor
     - ``make model-sets`` writes the table from ``model/sets``, and
       593366e is named.
     - ``tests/test_model_sets.py`` holds the table equal to the sets.
