margin1g: PRBS7 at 1 Gb/s through a scaled channel with a scaled launch, low-power mode
* ==============================================================================
* margin1g.spice    1 Gb/s eye margins, CTLE and limiter outputs
* ==============================================================================

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.include build/margin/channel_scaled.spice
.include build/prbs/prbs7_1g.spice
.param speed=0
.param loss_scale=1
.param swing=0.4

* supply, mode and reference
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* launch
* The PRBS source is left open, so txp and txn carry its 400 mV open-circuit
* wave, which the E sources scale to swing behind their own 50 ohm.
Xsrc  txp  txn  vdd  prbs7_1g
Elp   lp   vdd  txp  vdd  {swing / 0.4}
Eln   ln   vdd  txn  vdd  {swing / 0.4}
Rlp   lp   chp  50
Rln   ln   chn  50

* channel and receiver
Xch   chp  chn  padp  padn  0  channel
Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn) v(xdut.drp) v(xdut.drn)

* The CTLE inverts and the limiter takes drn as its plus input, so the CTLE
* record is drn - drp, in the data's own sense.
.control
tran 10p 389n 0 10p
let diff = v(outp) - v(outn)
let ctle = v(xdut.drn) - v(xdut.drp)
wrdata eye.txt diff
wrdata eye_ctle.txt ctle
.endc
.end
