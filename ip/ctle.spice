* ==============================================================================
* ctle.spice    source-degenerated CTLE, loads and tails
* ==============================================================================

.subckt ctle drp drn sp sn vbn vbc speedb vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Near 250 ohm at tt, sized for the slow corners where res_high_po is 12 to
* 15% high. The pair keeps 0.25 V above VDSAT at ss_hot and 0.38 V at ss_cold
* with 1.62 V (ctle_ac, schematic).
XRlp  vdd  drp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRln  vdd  drn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------

* RS and CS set 6.1 dB of peaking at 1 GHz (ctle_ac, tt, schematic)
XRs   sp   sn   vss  sky130_fd_pr__res_high_po  w=5.73  l=4.9
XCs1  sp   sn   sky130_fd_pr__cap_mim_m3_1  w=24  l=24

* ------------------------------------------------------------------------------
* Peaking extension for 1 Gb/s
* ------------------------------------------------------------------------------

* The switch joins the two inner plates, so it adds differential capacitance.
* A switch from a shared midpoint to VSS would move only the common mode.
* Sized for 3.6 dB at 500 MHz with half the tail current (ctle_ac, tt,
* schematic).
XCxp  sp   xp   sky130_fd_pr__cap_mim_m3_1  w=12  l=12
XCxn  sn   xn   sky130_fd_pr__cap_mim_m3_1  w=12  l=12

* on-resistance small beside the series plates' reactance at 500 MHz
XMx   xp   speedb  xn  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.15  nf=2
+     ad=1.16  as=2.32  pd=8.58  ps=17.16

* Long legs hold the inner plates at VSS for a full VDD of gate drive. The
* tails see them through the plates, so they must stay high at 100 MHz.
XRxp  xp   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=220
XRxn  xn   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=220

* ------------------------------------------------------------------------------
* Cascoded tails, 1.5 mA each at 2 Gb/s
* ------------------------------------------------------------------------------

* Cascode at L=0.25, which gives more output resistance than minimum length.
* Tail of 30 mirror units.
XMcp  sp   vbc  tp   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.25  nf=8
+     ad=5.8  as=7.25  pd=42.32  ps=52.9
XMtp  tp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=17.4  as=20.3  pd=123.5  ps=144.1
XMcn  sn   vbc  tn   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.25  nf=8
+     ad=5.8  as=7.25  pd=42.32  ps=52.9
XMtn  tn   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5  nf=12
+     ad=17.4  as=20.3  pd=123.5  ps=144.1

.ends ctle
