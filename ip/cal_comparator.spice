* ==============================================================================
* cal_comparator.spice    clocked calibration comparator with input swap
* ==============================================================================

.subckt cal_comparator inp inn strobe swap cmp vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

* SWAP complement
XMsw1n swapb    swap     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMsw1p swapb    swap     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28

* STROBE, buffered twice
* The second inverter's pfet is weak on purpose. It turns the latch's tail on
* over a few nanoseconds, so the kick that the falling tail couples into the
* input gates stays small, and the swap gates' mismatch cannot turn it into
* an offset that chopping leaves behind. With a 3/0.15 um pfet that residue
* was 2.7 mV sigma at tt, and with 0.42/1 um it was still 1.57 mV at ss_cold.
XMst1n strobeb  strobe   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMst1p strobeb  strobe   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMst2n clk      strobeb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMst2p clk      strobeb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2
+      ad=0.126  as=0.126  pd=1.44  ps=1.44

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

* The limiter output sits 0.1 to 0.3 V below VDD, where only the pfet of each
* gate conducts, so the pfets carry the width.
XMs1n  inp  swapb  ga  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMs1p  inp  swap   ga  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15
+      ad=0.6    as=0.6    pd=4.6   ps=4.6
XMs2n  inn  swapb  gb  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMs2p  inn  swap   gb  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15
+      ad=0.6    as=0.6    pd=4.6   ps=4.6
XMs3n  inn  swap   ga  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMs3p  inn  swapb  ga  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15
+      ad=0.6    as=0.6    pd=4.6   ps=4.6
XMs4n  inp  swap   gb  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMs4p  inp  swapb  gb  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15
+      ad=0.6    as=0.6    pd=4.6   ps=4.6

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* input pair and tail
XMi1   da    ga    tail  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5
+      ad=1.2    as=1.2    pd=8.6   ps=8.6
XMi2   db    gb    tail  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5
+      ad=1.2    as=1.2    pd=8.6   ps=8.6
XMt    tail  clk   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15
+      ad=1.2    as=1.2    pd=8.6   ps=8.6

* cross-coupled inverters, outa falls when ga is above gb
XMln1  outa  outb  da    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3
+      ad=1.2    as=1.2    pd=8.6   ps=8.6
XMln2  outb  outa  db    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.3
+      ad=1.2    as=1.2    pd=8.6   ps=8.6
XMlp1  outa  outb  vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.3
+      ad=0.6    as=0.6    pd=4.6   ps=4.6
XMlp2  outb  outa  vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.3
+      ad=0.6    as=0.6    pd=4.6   ps=4.6

* reset to VDD while STROBE is low
XMr1   outa  clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMr2   outb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMr3   da    clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMr4   db    clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* buffers on the latch outputs
* The NAND gates' input capacitance follows the held decision, which gave
* 26 mV of hysteresis when they loaded outa and outb directly. The first
* inverter's output is low in every reset, so its load is the same on both
* sides whatever cmp holds.
XMba1n ia    outa  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMba1p ia    outa  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMbb1n ib    outb  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMbb1p ib    outb  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMba2n sa    ia    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMba2p sa    ia    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMbb2n sb    ib    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+      ad=0.126  as=0.126  pd=1.44  ps=1.44
XMbb2p sb    ib    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28

* NAND pair, q = nand(sa, qb) and qb = nand(sb, q), both inputs high in reset
XMa1n  q     sa    na    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMa2n  na    qb    vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMa1p  q     sa    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMa2p  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMb1n  qb    sb    nb    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMb2n  nb    q     vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMb1p  qb    sb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMb2p  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28

* cmp follows q
XMon   cmp   qb    vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15
+      ad=0.252  as=0.252  pd=2.28  ps=2.28
XMop   cmp   qb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15
+      ad=0.504  as=0.504  pd=4.56  ps=4.56

.ends cal_comparator
