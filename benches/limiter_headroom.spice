limiter_headroom: tail and cascode headroom of each limiter stage
* ==============================================================================
* limiter_headroom.spice    limiter tail headroom at the operating point
* ==============================================================================

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.param speed=1

* supply, mode and reference
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* idle input at the source's common mode
Rsp   vdd    padp   50
Rsn   vdd    padn   50

Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

* VDS less VDSAT of every cascode and tail, balanced input
.control
op
let cascode1 = 1000 * (v(xdut.xlim.xs1.s) - v(xdut.xlim.xs1.t) - @m.xdut.xlim.xs1.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let tail1    = 1000 * (v(xdut.xlim.xs1.t) - @m.xdut.xlim.xs1.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let current1 = 1000 * @m.xdut.xlim.xs1.xmt.msky130_fd_pr__nfet_01v8[id]
echo "stage1_cascode_head_mv = $&cascode1"
echo "stage1_tail_head_mv = $&tail1"
echo "stage1_tail_ma = $&current1"
let cascode2 = 1000 * (v(xdut.xlim.xs2.s) - v(xdut.xlim.xs2.t) - @m.xdut.xlim.xs2.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let tail2    = 1000 * (v(xdut.xlim.xs2.t) - @m.xdut.xlim.xs2.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let current2 = 1000 * @m.xdut.xlim.xs2.xmt.msky130_fd_pr__nfet_01v8[id]
echo "stage2_cascode_head_mv = $&cascode2"
echo "stage2_tail_head_mv = $&tail2"
echo "stage2_tail_ma = $&current2"
let cascode3 = 1000 * (v(xdut.xlim.xs3.s) - v(xdut.xlim.xs3.t) - @m.xdut.xlim.xs3.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let tail3    = 1000 * (v(xdut.xlim.xs3.t) - @m.xdut.xlim.xs3.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let current3 = 1000 * @m.xdut.xlim.xs3.xmt.msky130_fd_pr__nfet_01v8[id]
echo "stage3_cascode_head_mv = $&cascode3"
echo "stage3_tail_head_mv = $&tail3"
echo "stage3_tail_ma = $&current3"
.endc
.end
