* ==============================================================================
* ctle.spice    source-degenerated CTLE, loads and tails
* ==============================================================================

.subckt ctle drp drn sp sn vbn vbc speedb vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Near 250 ohm at tt, sized for the slow corners where res_high_po is 12 to
* 15% high. The full load is used at 1 Gb/s, where the limiter needs the DC
* gain to clip the peaking and half the tail current keeps the drop small.
XRlp  vdd  drp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRln  vdd  drn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* 2 Gb/s shunt legs
* They lift the first limiter stage's input common mode, which leaves its
* cascode 23 mV above VDSAT at ss_hot with the offset loop's 75 uA and the
* trim DAC's common-mode current in the loads (limiter_headroom, schematic,
* make records), and the pair 0.42 V at ss_hot and
* 0.54 V at ss_cold (ctle_ac, schematic, without the loop). Keep each
* switch in series with its long leg, because VDD ripple moves the switch's
* on-resistance and the load must not follow it.
XRhp  hp   drp  vss  sky130_fd_pr__res_high_po  w=5.73  l=4.3
XRhn  hn   drn  vss  sky130_fd_pr__res_high_po  w=5.73  l=4.3
XMhp  hp   hg   vdd  vdd  sky130_fd_pr__pfet_01v8  w=80  l=0.15  nf=8
+     ad=11.6  as=14.5  pd=82.32  ps=102.9
XMhn  hn   hg   vdd  vdd  sky130_fd_pr__pfet_01v8  w=80  l=0.15  nf=8
+     ad=11.6  as=14.5  pd=82.32  ps=102.9

* shunt-leg gate drive
* At 2 Gb/s the gate is held low through 200 kohm and tied to VDD by 2 pF of
* gate, so at 100 MHz it follows VDD and the legs' source-gate voltage does
* not carry the ripple. At 1 Gb/s the pull-up turns the legs off.
* SPEED is made again here from SPEEDB, because the pull-down needs it.
XMsp  spd  speedb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMsn  spd  speedb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMgu  hg   spd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMgd  gl   spd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XRg   hg   gl   vss  sky130_fd_pr__res_high_po  w=0.35  l=200
XMgc  vdd  hg   vdd  vdd  sky130_fd_pr__pfet_01v8  w=20  l=12  nf=2
+     ad=2.9  as=5.8  pd=20.58  ps=41.16

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------

* RS and CS set 6.2 dB of peaking at 1 GHz (ctle_ac, tt, schematic)
* CS is two halves, each with its top plate on the other source, so that the
* bottom plate's load to the substrate falls equally on sp and sn.
XRs   sp   sn   vss  sky130_fd_pr__res_high_po  w=5.73  l=4.9
XCs1  sp   sn   sky130_fd_pr__cap_mim_m3_1  w=16.26  l=16.26
XCs2  sn   sp   sky130_fd_pr__cap_mim_m3_1  w=16.26  l=16.26

* ------------------------------------------------------------------------------
* Peaking extension for 1 Gb/s
* ------------------------------------------------------------------------------

* The switch joins the two inner plates, so it adds differential capacitance.
* A switch from a shared midpoint to VSS would move only the common mode.
* Sized for 3.4 dB at 500 MHz with half the tail current (ctle_ac, tt,
* schematic).
XCxp  sp   xp   sky130_fd_pr__cap_mim_m3_1  w=13  l=13
XCxn  sn   xn   sky130_fd_pr__cap_mim_m3_1  w=13  l=13

* on-resistance small beside the series plates' reactance at 500 MHz
* Drawn as two single fingers, mirrored, so each side has two end stripes.
XMx   xp   speedb  xn  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.15  nf=2
+     ad=2.4  as=2.4  pd=17.2  ps=17.2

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
