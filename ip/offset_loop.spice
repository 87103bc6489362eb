* ==============================================================================
* offset_loop.spice    offset-cancellation loop, Miller integrator and auxiliary pair
* ==============================================================================

.subckt offset_loop outp outn sp sn vbn speedb pdb hold vdd vss

* ------------------------------------------------------------------------------
* Filter resistors
* ------------------------------------------------------------------------------

* About 500 kohm a side at tt. They carry no DC current, so the integrator's
* gates sit at the output common mode and nothing is left to switch off in
* power-down (pdb has no load inside the cell).
XRfp  outp  fp   vss  sky130_fd_pr__res_high_po  w=0.35  l=500
XRfn  outn  fn   vss  sky130_fd_pr__res_high_po  w=0.35  l=500

* ------------------------------------------------------------------------------
* Hold switch
* ------------------------------------------------------------------------------

* HOLD high shorts fp to fn, so the integrator sees no error while the trim
* is searched and the loop keeps its state. fp and fn sit near the output
* common mode, 0.1 to 0.3 V below VDD, where the pfet carries the switch.
* Each side is two fingers in series, and the inverter is split in two
* halves either side of it, so that the drawn row mirrors fp onto fn. HOLDB
* and the n-well follow VDD while the loop runs, and any share of them that
* fn sees and fp does not turns VDD ripple into an output offset: a first
* drawing with the inverter on one side took psr from -85 to -47 dB at tt
* (no mismatch).
XMhn1 fp     hold   hn   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15
+     ad=0.6  as=0.3  pd=4.6  ps=2.3
XMhn2 hn     hold   fn   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15
+     ad=0.3  as=0.6  pd=2.3  ps=4.6
XMhp1 fp     holdb  hp   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.6  as=0.3  pd=4.6  ps=2.3
XMhp2 hp     holdb  fn   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.3  as=0.6  pd=2.3  ps=4.6

* HOLD complement, in two halves
XMin1 holdb  hold   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2
+     ad=0.6  as=1.2  pd=4.6  ps=9.2
XMin2 holdb  hold   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2
+     ad=0.6  as=1.2  pd=4.6  ps=9.2
XMip1 holdb  hold   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  nf=2
+     ad=0.6  as=1.2  pd=4.6  ps=9.2
XMip2 holdb  hold   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  nf=2
+     ad=0.6  as=1.2  pd=4.6  ps=9.2

* ------------------------------------------------------------------------------
* Integrator stage
* ------------------------------------------------------------------------------

* Inverting pair with 20 kohm loads, a gain of about 5 in strong inversion.
* The loads drop about 0.5 V below VDD, which leaves the auxiliary pair
* 0.39 V from drain to source at ss_cold and 2 Gb/s.
XMgp  gn  fp  ts  vss  sky130_fd_pr__nfet_01v8  w=16  l=2.5  nf=4
+     ad=2.4  as=4.8  pd=17.2  ps=34.4
XMgn  gp  fn  ts  vss  sky130_fd_pr__nfet_01v8  w=16  l=2.5  nf=4
+     ad=2.4  as=4.8  pd=17.2  ps=34.4
XRlp  vdd  gn  vss  sky130_fd_pr__res_high_po  w=0.35  l=20
XRln  vdd  gp  vss  sky130_fd_pr__res_high_po  w=0.35  l=20

* Miller capacitors, about 9 pF a side in accumulation
* Keep the gate on the filter side, because fp sits 0.22 to 0.44 V above gn at
* every corner and so holds the n-well in accumulation. Turned round, the
* capacitor would be depleted and fall below half its value.
XMcp  gn  fc  gn  gn  sky130_fd_pr__pfet_01v8  w=160  l=8  nf=16
+     ad=24  as=48  pd=164.8  ps=329.6
XMcn  gp  fd  gp  gp  sky130_fd_pr__pfet_01v8  w=160  l=8  nf=16
+     ad=24  as=48  pd=164.8  ps=329.6

* Rz, about 5 kohm, at least 1/gm of the pair at every corner
* Without it the Miller path feeds forward above gm/Cm (about 3 MHz), the
* loop turns positive there, and the closed loop rose by 0.9 dB between 1 and
* 10 MHz (model bench, ss_cold, 2 Gb/s).
XRzp  fp  fc  vss  sky130_fd_pr__res_high_po  w=0.35  l=5
XRzn  fn  fd  vss  sky130_fd_pr__res_high_po  w=0.35  l=5

* Shunt capacitors, about 5 pF a side. They hold gn and gp still against VDD
* ripple through the loads. Without them psr reached -29.2 dB at ss_cold and
* 2 Gb/s (schematic loop).
XMbp  vss  gn  vss  vss  sky130_fd_pr__nfet_01v8  w=80  l=8  nf=8
+     ad=12  as=15  pd=82.4  ps=103
XMbn  vss  gp  vss  vss  sky130_fd_pr__nfet_01v8  w=80  l=8  nf=8
+     ad=12  as=15  pd=82.4  ps=103

* stage tail, 50 uA at both speeds
XMst1 ts  tg  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.2  as=1.2  pd=8.6  ps=8.6
XMst2 ts  tg  tz  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.2  as=1.2  pd=8.6  ps=8.6
XMss  tz  speedb  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.15  nf=2
+     ad=1.2  as=2.4  pd=8.6  ps=17.2

* ------------------------------------------------------------------------------
* Auxiliary pair
* ------------------------------------------------------------------------------

* The stage inverts, so each side's gate is taken from the other side's drain:
* a rising outp lifts gp and sinks more current from SN, which pulls DRN and
* then the output down. Each unit of two fingers has its own two source
* stripes, so the sources carry twice the drains' area.
XMap  sn  gp  as  vss  sky130_fd_pr__nfet_01v8  w=120  l=1.5  nf=12
+     ad=18  as=36  pd=123.6  ps=247.2
XMan  sp  gn  as  vss  sky130_fd_pr__nfet_01v8  w=120  l=1.5  nf=12
+     ad=18  as=36  pd=123.6  ps=247.2

* ------------------------------------------------------------------------------
* Tail, 300 uA at 2 Gb/s and 600 uA at 1 Gb/s
* ------------------------------------------------------------------------------

* Six bias units at 2 Gb/s and twenty-four at 1 Gb/s, where each unit carries
* half. The tail sets the range of offset that the loop can take out.
XRt   vbn  tg   vss  sky130_fd_pr__res_high_po  w=0.35  l=100
XMct  vss  tg   vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=8  nf=2
+     ad=2.9  as=5.8  pd=20.58  ps=41.16
XMt1  as   tg   vss  vss  sky130_fd_pr__nfet_01v8  w=24  l=0.5  nf=4
+     ad=3.6  as=5.4  pd=25.2  ps=37.8
XMt2  tx   tg   vss  vss  sky130_fd_pr__nfet_01v8  w=72  l=0.5  nf=12
+     ad=10.8  as=12.6  pd=75.6  ps=88.2
XMs   as   speedb  tx  vss  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=8
+     ad=7.2  as=9  pd=50.4  ps=63

.ends offset_loop
