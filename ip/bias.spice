* ==============================================================================
* bias.spice    tail-current mirror and SPEED decode
* ==============================================================================

.subckt bias iref speed pd speedb pdb vbn vbc vdd vss

* ------------------------------------------------------------------------------
* SPEED inverter
* ------------------------------------------------------------------------------

* small, a static mode input
XMsp  speedb  speed  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.68  as=0.68  pd=4.68  ps=4.68
XMsn  speedb  speed  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* ------------------------------------------------------------------------------
* PD inverter
* ------------------------------------------------------------------------------

* PDB also leaves the cell for the offset loop
XMpp  pdb  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.68  as=0.68  pd=4.68  ps=4.68
XMpn  pdb  pd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* ------------------------------------------------------------------------------
* IREF diode, doubled at 1 Gb/s
* ------------------------------------------------------------------------------

* Mirror unit. Every tail is a whole number of these 4/0.5 devices.
XMd1  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.36  as=1.36  pd=8.68  ps=8.68

* second unit switched in by SPEEDB, so every tail halves
XMd2  dx    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.36  as=1.36  pd=8.68  ps=8.68
* full VDD of gate drive keeps its drop small beside the diode's VGS
XMsw  iref  speedb  dx  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15
+     ad=1.36  as=1.36  pd=8.68  ps=8.68

* long and narrow, filters the mirror gate with the VBN decoupling
XRvb  iref  vbn  vss  sky130_fd_pr__res_high_po  w=0.35  l=20

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* one unit copies IREF, so VBC follows SPEED with the tails
XMc1  pg    iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.36  as=1.36  pd=8.68  ps=8.68
XMp1  pg    pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.36  as=1.36  pd=8.68  ps=8.68
XMp2  vbc   pg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.5
+     ad=1.36  as=1.36  pd=8.68  ps=8.68

* Long and narrow, and set to split the stack between tails and cascodes. The
* CTLE tail's drain sits at 0.32 V at tt and 0.23 V at ss_cold (ctle_ac,
* schematic). Every limiter tail keeps at least 46 mV above VDSAT at ss_cold
* and 1 Gb/s, and every limiter cascode 23 mV at ss_hot and 2 Gb/s, with the
* trim DAC's common-mode current (limiter_headroom, schematic).
XMc2  vbc   vbc   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=1.31
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* The host stops IREF while PD is high, and the pin is then held at VSS.
XMoi  iref  pd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* Every tail and cascode gate goes to VSS, so every tail is off.
XMon  vbn   pd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68
XMoc  vbc   pd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* The pfet mirror's gate goes to VDD. Left to its own diode it would rest a
* subthreshold VGS below VDD and feed XMoc.
XMop  pg    pdb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.34  as=0.34  pd=2.68  ps=2.68

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Large on purpose. VBC must be a firm AC ground, because the cascodes'
* gate coupling lowers every tail's impedance at 100 MHz.
XMdn  vss  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=6.8  as=10.2  pd=41.36  ps=62.04
XMdc  vss  vbc  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=6.8  as=10.2  pd=41.36  ps=62.04

.ends bias
