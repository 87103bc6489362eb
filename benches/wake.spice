wake: PD falling with the input idle, then PRBS7 at 2 Gb/s through the channel
* ==============================================================================
* wake.spice    wake-up from power-down to error-free data
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/channel.spice
.include build/prbs/prbs7_2g_wake.spice
.param speed=1

* Input-referred offset applied at the pads, about three sigma of the
* untrimmed receiver's, so that the offset loop must build its state from zero.
.param offset_mv=23

* ------------------------------------------------------------------------------
* Supply, mode, PD and reference
* ------------------------------------------------------------------------------

* PD falls at t = 0, so the operating point is the powered-down receiver. The
* host starts IREF on the same edge.
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Vpd   pdsrc  0      pwl(0 {vdd} 1n 0)
Rpd   pdsrc  pd     1k
Iref  vdd    iref   pwl(0 0 1n 50u)

* ------------------------------------------------------------------------------
* Source, channel, offset and receiver
* ------------------------------------------------------------------------------

Xsrc  txp  txn  vdd  prbs7_2g_wake
Xch   txp  txn  chp  chn  0  channel
Voffp chp  padp  {offset_mv * 0.5m}
Voffn chn  padn  {-offset_mv * 0.5m}
Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn) v(xdut.vbn) v(xdut.vbc) v(xdut.sp) v(xdut.sn)

* ------------------------------------------------------------------------------
* Idle stretch, then the burst
* ------------------------------------------------------------------------------

* The idle stretch runs at up to 20 ns a step. Every edge of the burst is a
* breakpoint of the source, and ngspice restarts from a tenth of the edge
* there, so the burst's steps follow the data. The eye2g deck with the same
* 20 ns limit gave 999.6 mV and no error at tt, against 999.8 mV with its own
* 5 ps steps.
.csparam burst = {prbs7_2g_wake_start}
.control
let stop = burst + 135 * 500p
tran 100p $&stop 0 20n
let diff = v(outp) - v(outn)
wrdata eye.txt diff

* settling
* Each node is settled from the last time that it stood further than its
* tolerance from its value just before the burst, 0 if never.  The receiver
* has woken once the last of them has settled, because from then on it is in
* the state in which the burst is received.
let before = burst - 2n
meas tran vbn_end  find v(xdut.vbn) at=$&before
meas tran vbc_end  find v(xdut.vbc) at=$&before
meas tran diff_end find diff at=$&before
let scm = (v(xdut.sp) + v(xdut.sn)) / 2
meas tran scm_end  find scm at=$&before
let idle = time lt before
let vbn_us  = 1e6 * vecmax(time * idle * (abs(v(xdut.vbn) - vbn_end) gt 1m))
let vbc_us  = 1e6 * vecmax(time * idle * (abs(v(xdut.vbc) - vbc_end) gt 1m))
let out_us  = 1e6 * vecmax(time * idle * (abs(diff - diff_end) gt 5m))
let scm_us  = 1e6 * vecmax(time * idle * (abs(scm - scm_end) gt 1m))
let settle = vector(4)
let settle[0] = vbn_us
let settle[1] = vbc_us
let settle[2] = out_us
let settle[3] = scm_us
let wake = vecmax(settle)
let margin = burst * 1e6 - wake
let offset = diff_end * 1e3
echo "vbn_settle_us = $&vbn_us"
echo "vbc_settle_us = $&vbc_us"
echo "out_settle_us = $&out_us"
echo "source_cm_settle_us = $&scm_us"
echo "wake_us = $&wake"
echo "settle_margin_us = $&margin"
echo "out_offset_mv = $&offset"
.endc
.end
