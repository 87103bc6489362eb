* ==============================================================================
* bias.spice    tail-current mirror and SPEED decode
* ==============================================================================

.subckt bias iref speed speedb vbn vbc vdd vss

* ------------------------------------------------------------------------------
* SPEED inverter
* ------------------------------------------------------------------------------

* small, a static mode input
XMsp  speedb  speed  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMsn  speedb  speed  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* IREF diode, doubled at 1 Gb/s
* ------------------------------------------------------------------------------

* Mirror unit. Every tail is a whole number of these 4/0.5 devices.
XMd1  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* second unit switched in by SPEEDB, so every tail halves
XMd2  dx    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
* full VDD of gate drive keeps its drop small beside the diode's VGS
XMsw  iref  speedb  dx  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* long and narrow, filters the mirror gate with the VBN decoupling
XRvb  iref  vbn  vss  sky130_fd_pr__res_high_po  w=0.35  l=20

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* one unit copies IREF, so VBC follows SPEED with the tails
XMc1  pg    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMp1  pg    pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMp2  vbc   pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* Long and narrow, and set to split the stack between tails and cascodes. The
* CTLE tail's drain sits at 0.32 V at tt and 0.23 V at ss_cold (ctle_ac,
* schematic). Every limiter tail keeps at least 50 mV above VDSAT at ss_cold
* and 1 Gb/s, and every limiter cascode 53 mV at ss_hot and 2 Gb/s
* (limiter_headroom, schematic).
XMc2  vbc   vbc   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=1.31
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Large on purpose. VBC must be a firm AC ground, because the cascodes'
* gate coupling lowers every tail's impedance at 100 MHz.
XMdn  vss  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74
XMdc  vss  vbc  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74

.ends bias
