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
