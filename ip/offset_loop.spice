* ==============================================================================
* offset_loop.spice    offset-cancellation loop, filter and auxiliary pair
* ==============================================================================

.subckt offset_loop outp outn sp sn vbn speedb vss

* ------------------------------------------------------------------------------
* Output low-pass, the loop's dominant pole
* ------------------------------------------------------------------------------

* The divider drops the pair's gates 18% below the output common mode. The
* pair's drains sit on SP and SN, near 0.7 V at the slow corners, and without
* the drop they come within 60 mV of VDSAT, where the pair's drain conductance
* turns SP ripple into differential current.
XRfp  outp  fp   vss  sky130_fd_pr__res_high_po  w=0.35  l=500
XRfn  outn  fn   vss  sky130_fd_pr__res_high_po  w=0.35  l=500
XRdp  fp    vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=2300
XRdn  fn    vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=2300

* 410 kohm and about 11 pF a side with the pair's gate. The loop bench reads
* at least 3.9 us at ff_cold, where res_high_po is low (schematic). The caps
* return to VSS, so the gates hold still while VDD ripples.
XMcp  vss  fp  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=8  nf=16
+     ad=24  as=48  pd=164.8  ps=329.6
XMcn  vss  fn  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=8  nf=16
+     ad=24  as=48  pd=164.8  ps=329.6

* ------------------------------------------------------------------------------
* Auxiliary pair
* ------------------------------------------------------------------------------

* The filtered positive output sinks current from the negative CTLE source,
* which pulls DRN and then the output down, so the loop is negative.
* Near weak inversion, so gm follows the tail: 1.4 mS from 75 uA a side at
* half the present tail (tt, 2 Gb/s, schematic). Each unit of two fingers has
* its own two source stripes, so the sources carry twice the drains' area.
XMap  sn  fp  as  vss  sky130_fd_pr__nfet_01v8  w=120  l=1.5  nf=12
+     ad=18  as=36  pd=123.6  ps=247.2
XMan  sp  fn  as  vss  sky130_fd_pr__nfet_01v8  w=120  l=1.5  nf=12
+     ad=18  as=36  pd=123.6  ps=247.2

* ------------------------------------------------------------------------------
* Tail, 300 uA at 2 Gb/s and 600 uA at 1 Gb/s
* ------------------------------------------------------------------------------

* Six bias units at 2 Gb/s and twenty-four at 1 Gb/s, where each unit carries
* half. The chain's gain falls by about five at 1 Gb/s, and the doubled tail
* keeps the loop gain within about 2 dB of the 2 Gb/s figure. Half these
* tails left no loop gain at ff, 105 C and 1.62 V, where the chain's gain is
* lowest and the pair's gm per amp falls with temperature.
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
