eye1g: PRBS7 at 1 Gb/s through the 6 dB channel, low-power mode
* ==============================================================================
* eye1g.spice    1 Gb/s PRBS7 eye, low-power mode
* ==============================================================================

* KLU rather than the default sparse solver, because the offset loop's
* integrator costs the sparse solver many Newton failures (eye2g and hbm at
* tt: the same figures in about a quarter less time)
.option klu

.include ip/raimatch.spice
.include benches/trim_code.spice
.include benches/comparator_rest.spice
.include benches/channel.spice
.include build/prbs/prbs7_1g.spice
.param speed=0

* supply, mode and reference
* SPEED is tied to a rail through 1 kohm. A voltage source there carries only
* gate current, which rang at the pA level and stalled the time step.
Vdd   vdd    0      {vdd}
Rsph  vdd    speed  {speed > 0.5 ? 1k : 1t}
Rspl  speed  0      {speed > 0.5 ? 1t : 1k}
Rpd   pd     0      1k
Iref  vdd    iref   50u

* source, channel and receiver
Xsrc  txp  txn  vdd  prbs7_1g
Xch   txp  txn  padp  padn  0  channel
Xdut  padp  padn  outp  outn  speed  pd  iref  code0  code1  code2  code3  code4  code5  code6  hold  strobe  swap  cmp  vdd  0  raimatch
Cop   outp  0  30f
Con   outn  0  30f

.save v(outp) v(outn)

* The record runs eight unit intervals past the last bit for the latency search.
* Every source edge is a breakpoint, where ngspice restarts from a small step,
* so the 1 ns bits run at up to 40 ps a step.  At ff_cold that gave 385.17 mV
* against 385.18 mV at 20 ps.
.control
tran 40p 389n 0 40p
let diff = v(outp) - v(outn)
wrdata eye.txt diff
.endc
.end
