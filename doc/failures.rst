=========================
raimatch design failures
=========================

Each design failure met while building raimatch is kept here with its cause
and fix. Figures are from the schematic, from the ``signoff sim`` run named.

1. ESD core and clamp
=====================

1.1 One wide device per segment
-------------------------------

A segment drawn as one 60 um nfet and one 120 um pfet gave 4.7 to 5.5 V of
CTLE gate-to-source voltage in a 2 kV zap at tt (``hbm``). The kit's FET
models place a fixed 50 ohm body network (rbodymod = 1) behind every
instance, which caps a wide device's drain-diode current. Each device is now
built from 5 um two-finger instances that share their drain, 24 nfet
instances (120 um) and 36 pfet instances (180 um) per segment, which still
fill the 150 fF node (136 fF at tt).

1.2 Termination heads
---------------------

Two 5.73/0.75 um legs gave 57.6 ohm a side, because each leg's heads are
about 73 ohm in the kit's model. Three legs of about 144 ohm are used now.

1.3 Rail decoupling too small
-----------------------------

With 0.17 pF of decoupling the rail reached 2.45 V within 0.17 ns of the zap
at ss_hot (``hbm``). Sixteen 100/8 um MOS gates were added. They give about
28 pF while unpowered and 100 pF once inverted.

1.4 Clamp triggered by the power-up ramp
----------------------------------------

With a 1 us trigger the clamp gate reached 0.64 V during the 10 us ramp at
ss_hot and drew 7.4 mA (``ramp``). The trigger is now 0.5 us and the first
inverter's nfet is 8 um, which gives 0.37 uA.

1.5 Clamp release outside the window
------------------------------------

The clamp's release at 0.3 to 0.6 us lifted the rail after a 300 ns window
had ended. The hbm run now lasts 1 us and prints ``supply_late_peak_v``.

1.6 Planted fault on the junction area not caught
-------------------------------------------------

Dropping ad and pd from the ESD pfets lowered the PS gate-to-source voltage
(1.34 V at tt, 1.14 V at ss_cold) instead of raising it. In the kit's model
the diode current is set by the body network, and the gate-edge junction,
which scales with W and not with pd, remains. The patch stays in
``tests/faults`` as a listed miss. A second planted fault merges a segment's
pfet instances into one device, and misses the row (3.81 V at tt).

2. CTLE and bias
================

2.1 Almost no peaking
---------------------

The first cut's RS was about 70 ohm (res_high_po 5.73/0.25 um), so the CTLE
had almost no degeneration and peaked 1.8 dB at 1 GHz (``ctle_ac``, tt). RS
is now 5.73/4.9 um with a single 24 x 24 um CS, and the pair is 40 um wide,
which gives 6.1 dB at 1 GHz and 3.65 dB at 500 MHz at tt.

2.2 Tails out of saturation
---------------------------

The cascode gate came from a 1/0.5 um diode and sat too low, so the CTLE tail
had 0.16 V across it against a VDSAT of 0.185 V at tt. The VBC diode is now
1/1.2 um.

2.3 Tail impedance short of the budget
--------------------------------------

An L = 0.15 um cascode over the L = 0.5 um mirror unit gave about 10 kohm at
100 MHz against the 60 kohm budget (``tail_z``). A 40/0.25 um cascode, 40/8 um
decoupling on VBN and VBC, and an lvt pair that lifts the tail node raised it
to 12.7 to 22.1 kohm. The budget is still missed.

2.4 Supply ripple converted at the termination
----------------------------------------------

With the source returned to a quiet reference, the termination's mismatch
turned the input common-mode ripple (half the VDD ripple, from the centre tap
on VDD) into about -45 dB of differential input, and the limiter's gain raised
it to -13.4 dB at the output (``psr``, ss_cold, 2 Gb/s, worst of 30 seeds).
The centre tap is now fed from VDD through about 1.2 kohm with 3.6 pF to VSS,
which put the input term below -72 dB and the worst seed at -21.0 dB. The row
is still missed, because each limiter stage left unbalanced by offset turns its
tail's current ripple into output.

2.5 Slow offset sweep
---------------------

A single 0.2 mV DC sweep took about 4 minutes a sample at tt. The offset bench
now sweeps coarsely and then finely around the crossing. At ff_cold every DC
point still falls back to gmin stepping, for a reason not yet found, so the
bench takes about 4 minutes a sample there. CI runs it at tt only.

3. Limiter and benches
======================

3.1 Pairs too narrow
--------------------

The first cut's 8 and 10 um lvt pairs ran at about 94 uA/um with roughly
0.5 V of overdrive, so each stage had a gain near 1.07 and the 2 Gb/s eye was
192 mV at tt. The pairs are now 56 and 72 um.

3.2 Cascodes short of headroom
------------------------------

At ss_hot the first cut's 60/0.15 um cascodes in stages 2 and 3 had -15 to
-22 mV of VDS less VDSAT. The loads were shortened to l = 1.3 um and the
cascodes narrowed to 32 and 44 um, which gives +70 to +82 mV.

3.3 Ringing at 1 Gb/s
---------------------

At ss_hot and 1 Gb/s the overshoot was 11.5% with 48 and 56 um pairs, because
the CTLE's 1 Gb/s peaking passed through a chain that did not limit at half
current. The 56 and 72 um pairs bring it to 8.3%.

3.4 Time step stalled on SPEED
------------------------------

eye1g stopped with "timestep too small" at 54 ns, on the branch of a voltage
source that drove only gate capacitance and rang at the pA level. SPEED is now
tied to a rail through 1 kohm in every transient bench.

3.5 Repeated time points
------------------------

eye.py refused a valid record, because a step that ngspice cut many times
prints the same time at ten digits. Repeated times are now allowed, and the
last value of each is kept.

4. Supply rejection
===================

4.1 Limiter stage 1 without headroom
------------------------------------

At ss_hot and 2 Gb/s the first limiter stage's cascode had -61 mV of VDS less
VDSAT, because the CTLE output common mode sat one full CTLE load drop below
1.62 V (``limiter_headroom``). Lowering the CTLE load at both speeds fixed the
headroom but let the CTLE's 1 Gb/s peaking through the limiter unclipped, and
the overshoot rose to 22 to 29% at 1 Gb/s (``ring``). A pfet that shorted part
of the load at 2 Gb/s raised the CTLE output ripple by about 11 dB, because VDD
ripple moved its on-resistance. The CTLE now adds a shunt leg a side at
2 Gb/s, a long res_high_po in series with its pfet switch, and VBC comes from a
1/1.31 um diode. Every limiter and CTLE cascode and tail keeps at least
50.8 mV above VDSAT at ss_hot and ss_cold at both speeds.

4.2 Attempts at the psr row
---------------------------

The row needs the worst of 30 seeds at -30 dB or lower at every corner and
both speeds. Each attempt below was run with ``psr`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst seed, ss_cold, 2 Gb/s
     - Outcome
   * - Centre tap fed from VDD through about 1.2 kohm with 3.6 pF to VSS
     - -21.0 dB (from -13.4 dB)
     - kept
   * - CTLE shunt legs at 2 Gb/s (4.1), which lower the CTLE gain and so the
       output offset (sigma 156 mV against 207 mV)
     - -28.6 dB (tt -35.2 dB, ss_hot -29.7 dB)
     - kept
   * - Limiter loads of stages 1 and 2 lowered from 271 to about 193 ohm
     - -27.3 dB
     - dropped, the overshoot rose to 16 to 22%
   * - Mirror unit doubled, every tail twice as wide
     - -20.0 dB
     - dropped, more offset and more drain capacitance

The six failing seeds are all at ss_cold and 2 Gb/s, with output offsets of
150 to 310 mV, and the limiter's own offset now dominates them. The ripple
grows about 13 dB a stage, as a tail impedance of about 12 kohm at 100 MHz
predicts (about 13 kohm resistive beside about 55 fF at the pair sources),
against the 60 kohm of the budget. The limiter gain that would close the gap
is held up by the ``ring`` row at ss_hot and 1 Gb/s (8.0% against 10%).
Offset cancellation in the limiter, or tails with more impedance at 100 MHz,
is the next step, and either needs a design review.

4.3 Offset loop short of gain
-----------------------------

A first auxiliary pair of 40/4 um in strong inversion gave only 0.59 mS, so
the loop gain was 2.3 dB at tt and 2 Gb/s (``loop``). The pair is now
120/1.5 um in weak inversion, which gives 1.4 mS from 75 uA a side.

4.4 Auxiliary pair's drain conductance
--------------------------------------

With the pair's gates at the output common mode, its drains on SP and SN sat
only 0.14 to 0.18 V above its sources at the slow corners. The correction
unbalances the pair (121 against 36 uA), so its drain conductance of up to
70 uS turned the ripple on SP into about 6 uA/V of differential current, and
psr reached only -33.0 dB at ss_cold and 2 Gb/s. A divider to VSS now drops
the gates 18% below the output common mode. At 1 Gb/s the chain's gain is
about five times lower, and a halved tail left the loop gain below 0 dB
(-2.4 dB at tt), so the tail rises from 150 to 300 uA at 1 Gb/s.

4.5 Filter too short at ff_cold
-------------------------------

With 90/8 um MOS capacitors the filter's time constant was 2.35 us at
ff_cold, where res_high_po is low. The capacitors are now 160/8 um, which
gives 3.89 us at ff_cold (``loop``). psr moved by at most 0.2 dB.

4.6 Ringing from the operating point
------------------------------------

With the loop in place, ``ring`` gave 13.8% at ss_hot and 2 Gb/s and 48.6%
at 1 Gb/s. The bench held the launch at its low level for the operating
point, and the loop, whose filter is far slower than the run, took that
level as offset and put its whole tail into the CTLE. A pattern's mean is
zero, so the ring launch and the PRBS source now start balanced and step to
their first level before the first edge. ``ring`` then gave 4.6% and 7.3% at
ss_hot, and 7.3% is the worst of every corner.

4.7 Offset loop without gain at a crossing
------------------------------------------

At ff, 105 C and 1.62 V with passives low, the loop bench found no unity-gain
crossing (``make crossings``, schematic). The chain's gain is lowest there,
and the auxiliary pair's gm per amp falls with temperature. Three tails were
tried, each run at that crossing and at ss_cold, where the loop gain is
highest and the closed-loop corner must stay at or below 0.5 MHz.

.. list-table::
   :header-rows: 1

   * - Tail at 2 and 1 Gb/s
     - DC loop gain at the crossing, 2 and 1 Gb/s
     - Unity gain at ss_cold, 2 Gb/s
     - Outcome
   * - 150 and 300 uA
     - -2.5 dB at 2 Gb/s, no crossing at 1 Gb/s
     - 213 kHz
     - replaced
   * - 300 and 600 uA
     - 1.8 and -2.5 dB
     - 348 kHz
     - kept
   * - 450 and 900 uA
     - 4.1 and -0.6 dB
     - 450 kHz
     - dropped, the corner nears 0.5 MHz and 1 Gb/s still has no crossing

The gain grows more slowly than the tail, because the pair leaves weak
inversion. The doubled tail is kept, and the 1 Gb/s case stays in
``signoff/pending``. psr is -42.1 dB at that crossing, so the output still
meets its row there. Raising the loop gain further needs a gain that tracks
the chain's, for example a tail taken from a replica of a limiter stage.

5. Drawn core
=============

5.1 Wiring on the line node
---------------------------

The first drawing of one segment put 117 fF of wiring on the line node
(``signoff extract`` on the segment alone), against the devices' 136 fF. The
sources ran on met1 under the met2 plate that joins the drains (134 aF/um2),
the ring's side bars carried met1 under the strap, and met4 on the strap
faced the met5 rails. The sources now run on li to the gate's li bar, the
ring's side bars are li alone, the strap is met2 and met3 (2.7 A), and the
rails' via stacks sit on bars 1 um further out: 61 fF a segment (32 fF to
VDD, 29 fF to VSS) in the whole core. Most of what is left is the drain li and
met1 beside the gate poly, which the 0.3 um drains need.

5.2 Uneven input buses
----------------------

With the inp bus above the inn bus, inp had 19.9 fF to VSS and inn 24.3 fF,
because inn ran next to the pair and the VSS bar. The buses now take two
tracks that swap at the axis, so that the two nets mirror each other (22.5
and 22.3 fF).

5.3 Schematic fault hidden by the extraction
--------------------------------------------

Once the core was simulated from its extraction, the planted fault
``segment_pfet_one_instance``, which merges a segment's pfet instances in
ip/esd_segment.spice, stopped moving ``hbm_ps_vgs``: Magic gives each drawn
5 um finger a device and body network of its own, whatever the schematic
says, and LVS merges parallel devices, so it passes the merged schematic too.
The fault stands in ``signoff/pending`` as a listed miss, and the layout fault
``core_nfet_drains_off_line`` in ``signoff/rx_core.toml``, caught by LVS,
plants a slip in the drawing.

6. Model and conductance tool
=============================

6.1 Transfer sweep in gmin stepping
-----------------------------------

The model bench's first ``.dc`` sweep of each limiter stage fell into gmin
stepping at every point and took 98 s a corner. The transfer curves now come
from a 1 us transient ramp, which gives the same curve within 0.3 mV in about
6 s.

6.2 Swing fit collapsed to a step
---------------------------------

An unbounded tanh fit ran off to a step with a swing near 1e-7 V at stage 3
(ss_cold and ff_cold), because stage 3's input is already limited and few
points lie on its slope. The fit is now bounded, and its slope is taken from
the curve's middle points.

6.3 Ladder conductance held down by the straps
----------------------------------------------

The ``ladder`` bench finds 0.22 (ND, ff_cold) to 0.26 (PS) of the conductance
of the four segments lumped on one pad. The line alone would give about 0.45
to 0.49. Each segment's strap is 3.70 to 3.85 ohm, almost all of it the
contact and via stack down to the diffusion, which is nearly twice the
segment's own 1.8 to 2.2 ohm. The same straps make the 4 kV stretch rows
miss on gate-to-source. More cuts would lower them, but the drain stripes
take one contact column at their 0.3 um width, and wider stripes add
junction capacitance to the line. The figure is reported, and the layout is
not changed.

7. ESD strength and the drawn clamp
===================================

7.1 Segments contacted for one column
-------------------------------------

One licon column on 0.3 um drain stripes and 1.6 um ring bars gave each
segment 3.70 to 3.85 ohm of strap, mostly licon on p+ (585 ohm a cut) in the
pfet drains and the nfet's ring. The 4 kV gate-to-source stretch row missed
at 4.41 V. The drains now carry three licon columns on the pfet and two on
the nfet, the ring bars are 4 um and contacted all over, and the nfet block
has an 8 um p+ tap pad on its inner side. Tap stripes inside the blocks, as
the plan had them, were not drawn, because they would sit under the line
strap and load the line. Four drawings were compared on their strap figure: 3.0 um
bars and a 6 um pad gave 1.317 ohm, 3.5 and 8 um gave 1.190 ohm, and 4.0 and
8 um gave 1.163 ohm, which was kept.

7.2 Source buses that did not mirror
------------------------------------

Twisting only the pair's source buses at the axis left sp and sn 4.3% apart,
because the pattern ABBAABBA puts A units beside both dummies and its mirror
maps A onto A. The pattern is now D ABBABAAB D, and both the source and the
drain buses twist at the axis, so every P/N pair matches within 1.02%.

7.3 A met3 crossing under the minimum width
-------------------------------------------

The first drp crossing at the axis was drawn 0.28 um wide, under met3's
0.3 um minimum, and both DRC decks flagged it. It is now 0.3 um.

7.4 Diode models that stall a floating zap
------------------------------------------

Both kit diode models divide their series resistance by the area, which
ngspice reads unscaled, so a pin-to-pin diode got an internal node of about
1e-10 ohm. A pin-to-pin zap with both rails floating then stalled in
"timestep too small" (ss_cold, 2 kV, 100 um2 diodes, stopped after 11 minutes
of CPU). Setting rs_int to 0 alone did not help, and gear integration helped
only some runs. The pd2nw diodes now take rs_int = 0, with their contacts
placed outside the cell, and each well's junction to the substrate takes
area = 1e-9 with its bottom capacitance moved into extra perimeter. Every zap
then runs with the normal integration. The model's high-injection knee then
limits the well junction's forward current, so the zaps take little credit
for a path whose substrate resistance no model holds.

7.5 Pin-to-pin diodes against the capacitance budget
----------------------------------------------------

The pin-to-pin diodes' contacts make their resistance times their
capacitance nearly fixed per um2 of anode. With 1.2 ohm straps at ss_hot,
6 um2 diodes gave 3.93 V pin-to-pin at 4 kV, 8 um2 gave 3.77 V, 12 um2 gave
3.53 V and 16 um2 gave 3.33 V, with 37, 47, 67 and 88 fF of differential
capacitance a side. The 3.6 V goal at 4 kV needs about 12 um2, which would
take most of the line's capacitance budget that the segments already use.
8 um2 was kept. Counting the n-well between the anodes and the taps (about
30 ohm) raises the 4 kV figure further, so the 4 kV pin-to-pin stretch rows
stay missed.

7.6 Clamp fingers far from a tap
--------------------------------

The first clamp drawing had 50 um fingers on one diffusion, which left n+
more than 15 um from a p+ tap, and Magic's latch-up rule gave 108 markers.
p+ tap columns now stand between groups of twenty fingers, and the cell grew
by 15 um.

7.7 Clamp port on the far side
------------------------------

The first clamp floorplan put vss on a bar at the far side of the cell from
the core, behind the VDD bar. The cell is now drawn transposed, so that both
rail strips reach the edge that faces the core. The strip resistance rose
from 6.1 to 10.1 mohm a side.

7.8 Ramp probe on a renumbered device
-------------------------------------

The ``ramp`` bench read the clamp's current from the schematic device, which
does not exist in an extraction, because signoff renumbers devices. It now
reads the current in the clamp's VDD strap ``Rcvdd``, which also holds the
decoupling gates' charging current, so the figure bounds the clamp device's
current from above (about 20 uA at the four corners, against 0.37 uA read
from the device before).

8. Drawn signal path, noise and model sets
==========================================

8.1 Limiter drawing refused by DRC
----------------------------------

The first limiter drawing failed seven rule families. NPC drawn for each
unit's gate bar left 0.09 um gaps (npc.2), and one NPC box now spans each
row. The pair's and the dummies' NSDM were 0.35 um apart (nsdm.1), and one
box now covers both. Gate contacts on the tail's outermost source stripes
fell outside the bar's li, and those stripes carry none now. Cut centres
snapped to the 5 nm grid grew some vias to 0.155 um, so the array's corner
is snapped instead. The tail-drain and cascode-source vias met on one track,
which is now 0.8 um wide with the two sets on opposite edges.

8.2 Limiter rails too thin
--------------------------

The first limiter drawing fed its three stages from a 0.6 um met1 VSS bar
(about 14.6 ohm end to end) and a 1.2 um met2 VDD bus (about 7.5 ohm), with
the ports at one end. The capacitance-only extraction cannot show this, and
the figure came from the script's own count. The rails are now 4 um of met2
and met3 (met1 too under VSS) with the ports in the middle, 0.15 and
0.19 ohm to the far stage.

8.3 Mirror units split for common centroid
------------------------------------------

Splitting the bias mirror's 4/0.5 um units into two 2 um fingers, so that
the diode and the switched unit could share a centroid, raised every tail by
6 to 8% at tt and 2 Gb/s and the loop's tail by 26% at ss_cold and 1 Gb/s
(``bias_tails``), because the narrow fingers' threshold is higher. The units
stay single 4 um fingers, placed symmetrically about the cascode-gate unit,
so the mirror row is symmetric but not common-centroid.

8.4 Labels on inner nets of the bias
------------------------------------

The first bias drawing labelled its inner dx and pg tracks, which Magic
turned into ports that the schematic does not have. Only ports carry labels
now, and ``tests/test_bias_layout.py`` holds the port set.

8.5 Bias drawing refused by DRC
-------------------------------

The 0.35 um Rvb leg's RPM was under the 1.27 um minimum, the NSDM between
the mirror units was 0.35 um apart against 0.38 um, and the upper
decoupling gate lay more than 15 um from a p+ tap. A wider RPM box, one NSDM
box over the mirror row and a p+ tie bar above the gate fixed all three.

8.6 CTLE switch ring through the well
-------------------------------------

The peaking switch's p+ ring and the SPEED inverter's taps met the tails'
ring only through the substrate, and LVS refused the cell. A met1 line down
the axis, over RS, now joins the rings.

8.7 One MIM for CS
------------------

A single CS MIM put its met3 bottom plate's capacitance to the substrate
(about 10 fF) on one source only, which unbalanced sp and sn. CS is now two
anti-parallel halves of 16.26 um, and sp and sn match within 1.2%.

8.8 Noise bench stalled in gmin stepping
----------------------------------------

The noise bench's operating point failed in gmin stepping at ff_cold,
1 Gb/s, which took most of that run's time before source stepping
succeeded. The deck sets ``gminsteps=0``, so the operating point goes to
source stepping at once, and the 30-seed run fell from 8.8 to 6.8 minutes
on two cores.

8.9 Figures lost between noise plots
------------------------------------

ngspice names a plot for each analysis, and the names shift, so figures
measured on the AC plots were lost once the integrated-noise plot was
current. The deck now carries them across as control variables.

8.10 Model record read the wrong log
------------------------------------

The first ``tools/speed_record.py`` read its figures from ``run.log``
alone, while the eye's figures are in the post script's ``post.log``. It
reads both now, and a test covers it.

8.11 Schematic faults out of reach once drawn
---------------------------------------------

``ctle_switch_on_speed`` and ``loop_gates_swapped`` patch the schematics of
the CTLE and the offset loop, which no bench simulates now that both are
extracted. Both stay listed as misses. ``ctle_switch_gate_open`` in
``signoff/ctle.toml`` and ``loop_gates_swapped_layout`` in the receiver's
and the loop's configurations plant slips in the drawings instead.
``benches/limiter_headroom.spice`` reads the limiter's devices by their
schematic names, so it runs with ``--schematic`` only, as ``make records``
and ``make crossings`` run it.

8.12 Peaking switch on one diffusion
------------------------------------

The CTLE's switch Mx was first drawn as source, drain and source on one
diffusion, which gave its two sides different junctions, and xp and xn
differed by 4%. It is now two mirrored single fingers, and they differ by
1.7%.

8.13 Gate-drive line beside one extension node
----------------------------------------------

A met2 run of the shunt legs' gate drive lay beside the xn bar and added
0.54 fF to xn alone. It now runs on met3, midway between the xn bar and the
load heads.

8.14 Serpentine heads short of their jumpers
--------------------------------------------

In the first CTLE drawing the long legs' top heads stopped 0.02 um short of
their met1 jumpers, so the legs were open, and LVS found them so. The heads
now overlap the jumpers.

8.15 Loop filter gates far from a tap
-------------------------------------

The offset loop's filter capacitors were first drawn in 33 um rows, which
left n+ more than 15 um from a p+ tap (LU.2). Each row now has a p+ tap
column between its two halves.

9. Power-down, loop gain and CI cost
====================================

9.1 Comparisons read as redirection
-----------------------------------

``let idle = time < before`` failed in the wake bench, because ngspice's
control language takes ``<`` and ``>`` on a command line as redirection. The
bench uses ``lt`` and ``gt``.

9.2 Parameters out of reach of the control block
------------------------------------------------

The wake stimulus's ``.param prbs7_2g_wake_start`` could not be read inside
``.control``, and the stop time came out invalid. It is passed in with
``.csparam burst``.

9.3 Breakpoints to force a fine step
------------------------------------

A dummy source with a corner every 5 ps was tried to hold the burst at the
eye bench's step. ngspice restarts at a tenth of the breakpoint spacing
there, so the run took about 1 ps steps (88,554 points in 100 ns). The burst
is stepped by the stimulus's own edges instead, and the eye2g deck run that
way gave 999.6 mV and no error at tt, against 999.8 mV with 5 ps steps.

9.4 Model sets without the new parameters
-----------------------------------------

Adding ``pd_threshold`` and ``output_park`` to the fit made the model bench
fail at every corner against the committed sets, which lacked them.
``make model-sets`` wrote them again, and again after the loop changed.

9.5 Mismatch draws follow the instance order
--------------------------------------------

Six more devices in the bias moved the psr seeds' output offsets by up to
1.7 mV, and the worst seed at ss_cold and 2 Gb/s from -37.92 to -37.40 dB.
Mismatch is drawn per instance from one seeded stream, so every device
added ahead of another changes the later draws. The nominal figures did not
move. A schematic run with the new devices placed last gave -38.49 dB
against -38.40 dB before.

9.6 Planted power-down fault not caught
---------------------------------------

The fault was to leave one tail without its power-down gate. Every tail is
mirrored from IREF, which the host stops in power-down, and the IREF pin's
own pull-down holds VBN at VSS through RVB, so no single missing gate moves
the power-down current. The VBN pull-down drawn onto the PDB track gave
0.046 uA at tt, against 0.045 uA without the slip (``powerdown``,
extracted bias). A pull-up on the VBC mirror's gate left out gave the same
(schematic). The slip is caught by the bias's LVS and stays a listed miss
of ``pd_current``.

9.7 CI over its budget
----------------------

A clean-clone CI of commit 73a55bc took 38.7 minutes and 204.7 CPU-minutes
on 8 cores, run beside two other workers, against 25 minutes and 150
CPU-minutes. The offset bench swept 501 DC points a seed (about a third of
the CPU time), the eye and ring benches stepped at 5 ps whatever the edges,
and psr and noise each found the same 240 operating points. The offset
bench now closes in on the crossing in three sweeps, at first of 93 points
in all, which gave the same figure to five digits at tt (seeds 1 and 2), and
now of 45 (section 9.8). The eye
benches step at 20 ps, five steps to a 100 ps edge (999.78 against 999.79 mV
at tt, 833.7 against 833.9 mV at ff_cold), and the ring bench at 10 ps
(6.742 against 6.733% at ss_hot, 1 Gb/s). One psr deck now settles each seed
once for the ripple, the gain and the noise, and gave every figure of both
decks to five digits on two seeds at ss_hot.

9.8 Newton failures around the integrator
-----------------------------------------

On the first Miller loop every DC point of the offset bench fell into gmin
stepping at three points in four, and its CI share grew from 62 to 66
minutes although it took a fifth of the points. The integrator's 1 Gb/s
tail unit was switched at its drain, so at 2 Gb/s the idle unit sat at zero
drain voltage. The switch now sits at the unit's source, which took the
bench from 455 to 155 s a run at tt on the schematic loop. On the extracted
loop the sweep still falls into gmin stepping at about half its points, for
a reason not yet found. The transient, zap and offset decks also use KLU,
which gave the same eye2g and hbm figures at tt in about a quarter less
time, and the offset bench took 25 s a seed in CI (commit 4035960). The psr deck keeps the sparse solver,
which `.noise` needs.

9.9 Miller capacitor depleted by the divider
--------------------------------------------

With the old 18% divider kept ahead of the integrator, fp sat within 0.02 V
of gn, where a 160/8 um pfet gives only 4 to 6 pF instead of 9 pF. The
divider was removed, so fp sits at the output common mode, 0.22 to 0.44 V
above gn, and the pfet stays in accumulation (schematic loop).

9.10 Supply ripple through the integrator's loads
-------------------------------------------------

The integrator's loads tie gn and gp to VDD, and psr reached -29.2 dB at
ss_cold and 2 Gb/s (schematic loop, 30 seeds). An 80/8 um nfet capacitor
from each of gn and gp to VSS brought it to -38.4 dB.

9.11 Miller feedforward
-----------------------

Above gm/Cm, about 3 MHz, the Miller path fed forward and the loop turned
positive. The closed loop rose 0.9 dB above the open chain between 1 and
10 MHz, and ``model_peak_2g`` grew to 0.48 dB at ss_cold. A 5 um
res_high_po (about 5 kohm, at least 1/gm at every corner) in series with
each Miller capacitor removed the rise (0.115 dB), and the phase margin went
from 84 to 91.5 deg.


10. Offset trim and calibration logic
=====================================

10.1 Fingered DAC bits
----------------------

The first DAC drew each bit as one device of many fingers, and its steps at
the carries were up to 15% off. In the kit's model a device's current per
finger depends on how many fingers it has. Every unit is now an instance of
its own, and so is every finger of the DAC's local diode (``trim`` bench,
schematic DAC).

10.2 DAC current that moved with the mode
-----------------------------------------

The DAC's local diode is fed from IREF through a pfet mirror, whose output
sits far from its diode at one mode and near it at the other. With short
devices the current moved by up to 10% between modes at ss_cold. The mirror
devices are now 32/2 um at a low overdrive.

10.3 Step and range over the corners
------------------------------------

A DAC fed from IREF alone gives a step of dI x RS / 2, and RS moves by 1.38
times over the corners (0.93 mV at ss_hot, 0.67 mV at ff_cold), so no size
met both the 1 mV step and the 43.3 mV range (the worst ff_cold seed gave
40.3 mV). A share of the diode current now comes from VDD through poly,
which is high with RS at the slow corners and low at the fast one, and the
spread fell to about 1.14 times. The first cut-off for that share, an nfet
at the gate end, starved the leg at ss_cold (0.69 mV step). The cut-offs are
now pfets at VDD, which is also why the cell takes PDB.

10.4 Trimmed codes let VDD ripple in
------------------------------------

The bit drivers first ran from VDD. A switch's gate sets its tail's voltage,
and each unit's finite output resistance turned VDD ripple there into a
differential current once the code moved from its middle. At tt, 2 Gb/s and
seed 1 the psr figure went from -46.9 dB at code 63 to -35.4 dB at the
searched code 80. The drivers now run from a rail filtered by 10 kohm and an
nfet capacitor, which gave -42.1 dB at code 80 (``psr``, every drawn block
extracted, DAC schematic).

10.5 Code pins tied through 1 Tohm
----------------------------------

Code pins tied to their rails through 1 kohm and 1 Tohm stalled the power
transient at tt and 1 Gb/s (timestep too small). The far side is now 1 Gohm
in the hbm deck, and the other decks drive the pins from a code source
through 1 kohm.

10.6 Comparator hysteresis
--------------------------

The SR latch's NAND gates load the StrongARM's outputs by a capacitance that
follows the decision they hold, and the comparator showed 26 mV of
hysteresis. Two inverters on each latch output now sit between them.

10.7 Offset left by chopping
----------------------------

The falling tail kicks the input gates, and the swap gates' mismatched
resistance turns that kick into an offset that changes with SWAP, so
chopping left 2.7 mV sigma at tt. A weak 0.42/2 um pfet in the tail's STROBE
buffer now slows the tail's edge, and the residue is 0.17 to 0.84 mV sigma
over the corners. The slowest decision at 1 mV beyond the flip takes 4.19 ns
(ss_hot, 1 Gb/s, worst seed), inside half a 50 MHz cycle
(``cal_comparator``, schematic).

10.8 Bench artefacts of the comparator
--------------------------------------

A perfectly balanced latch in a run without noise never resolves, so the
bisection's span is offset by 0.05 mV. The resolution time is taken 1 mV
beyond the flip, because one ss_cold seed came close to metastable at the
last bisection step. The SR latch's operating point is metastable, and its
static current is not reported.

10.9 HOLD switch turned VDD ripple into the loop
------------------------------------------------

The first HOLD switch and its inverter were drawn to one side of the loop,
and HOLDB and the n-well coupled into fn and not fp. The nominal psr figure
rose from -85 to -47 dB at tt and 2 Gb/s, and the worst seed from -41.9 to
-39.0 dB. The switch now sits in a mirrored row between the integrator and
the Miller capacitors, with the inverter split either side, and the
extraction gives fp and fn 0.647 and 0.651 fF to HOLDB and equal
capacitance to VDD.

10.10 Comparator decisions at coarse steps
------------------------------------------

A transient of the whole receiver at up to 5 ns a step decided a 43 mV
input the wrong way, because the latch regenerates within a step. The wake
bench makes every clock and logic edge a breakpoint, where ngspice restarts
from a small step, and its searches end within a step of the linear DAC's
crossing.

10.11 d_cosim after an operating point
--------------------------------------

The wake bench first found its reference code by operating points ahead of
the transient. Icarus cannot be started a second time in one ngspice run,
so d_cosim saw no ports in the transient (mismatched XSPICE/co-simulator
counts, 4/0 and 11/0) and the logic never ran. The bench now runs the
transient alone and takes the reference from the trials that the logic
itself strobes.

10.12 Reset in the logic benches
--------------------------------

The asynchronous reset acts on a PD edge, so PD that starts at 1 in
simulation left every flop unknown. The benches start PD unknown and then
raise it. Icarus's ``$isunknown`` gave a false 1 on a concatenation of known
bits, and the reset test uses a reduction XOR instead. The routed netlist's
cell models need about 10 ns after a PD or SPEED edge at unit delay, which
the benches take as a setting.

10.13 Logic power from the timing tool
--------------------------------------

OpenROAD's power report carried the clock's activity through the clock gate
with PD forced high and gave 105 uW. The activities now come from the routed
netlist simulated with PD high, which gives 3.663 uW at 50 MHz with the
clock net's own charge included.

10.14 The flow four times at once
---------------------------------

signoff ran the flow bench at all four corners at once, and the four flows
collided in one folder. ``make flow`` now places and routes the logic once
ahead of the checks, and the bench reads that build.

10.15 Comparator latch balanced at the operating point
------------------------------------------------------

With no noise, the operating point can leave the comparator's SR latch
balanced between its states, where it drew 50 uA at tt and 97 uA at ff_cold
in the powerdown bench (CI run of commit aa6fad2). The nominal decks now
set CMP low for the transients' first point and hint it to the operating
points (``benches/comparator_rest.spice``), which gave 2.04 to 2.38 uA over
the corners with the logic's 2.035 uA included.

10.16 Timestep too small after the trim
---------------------------------------

With the trim in the netlist, the power bench at tt and the ring bench at
1 Gb/s stopped at 66 ns and 50 ns, with the timestep too small at the clamp's
VSS node, at up to 10 ps a step. Removing the DAC, the comparator, the HOLD
switch or the DAC's filtered rail one at a time did not cure it. At up to
20 ps a step both run, and the ring's overshoot agrees with 5 ps steps
within 0.003 points (ss_hot, 1 Gb/s).

10.17 The search's operating points in CI
-----------------------------------------

Each operating point of the psr deck goes through source stepping and costs
1 to 3 s, and the first search of two operating points and two checks made
the deck's 248 runs take 115 minutes of CI's summed run time, against 45
before (CI run of commit aa6fad2, stopped before its faults). A DC sweep over the codes, which starts
each point from the last, cost as much, because a step in the code flips
several bits at once, and fewer source steps moved the operating point.
The search now checks one code and takes its neighbours from the measured
slope, the trim bench runs six codes, the two eye benches step at up to
40 ps, and the ring and power benches at up to 20 ps.

10.18 Held latch in an unpowered start
--------------------------------------

The comparator's latch state, set for the first point of every nominal
deck, also reached the ramp bench, whose supply starts at 0 V. The held
node discharged into the rails at the first step, and the clamp's strap
carried 1.05 mA at 50 ps at ff_cold, against the 1 mA row (CI run of commit
5544007). The ramp bench now leaves the state out, and gives 17.8 to
21.7 uA over the corners, with the clamp's gate at most 0.21 V.
